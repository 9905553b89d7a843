* buffer drive, duty cycle and current
.param fosc=450e6 amp=50m vcm=1.1 ctank=0.4p rtank=4k
.param ltank={1/((2*3.14159265*fosc)**2*(ctank+30f))}
.param ten=2n
.csparam vsupply={vdd} en_edge={ten+50p}

* SUPPLIES AND ENABLE
Vdd vdd 0 {vdd}
Vff vddff 0 {vdd}
Ven enin 0 pwl(0 0 {ten} 0 {ten+100p} {vdd})
Ren enin en 1k
Vcm cm 0 {vcm}

* TANK DRIVE
* Each side is a 4 kOhm source into 0.4 pF and an inductor tuned with the buffer's load, so the
* tank node carries nearly the source amplitude less what the buffer's own loss takes.
Vsp sp 0 sin({vcm} {amp} {fosc} 0 0 0)
Vsn sn 0 sin({vcm} {amp} {fosc} 0 0 180)
Rtp sp tp {rtank}
Ctp tp 0 {ctank}
Ltp tp cm {ltank}
Rtn sn tn {rtank}
Ctn tn 0 {ctank}
Ltn tn cm {ltank}

* BUFFER AND DIVIDER LOADS
Xbuf vdd 0 en tp tn outp outn vco_buffer
Xffp outp dp 0 0 vddff vddff qp dp sky130_fd_sc_hd__dfxbp_1
Xffn outn dn 0 0 vddff vddff qn dn sky130_fd_sc_hd__dfxbp_1

.control
set num_threads=1
save v(outp) v(outn) v(tp) i(vdd) v(xbuf.xbiasp.in)

* SETTLING AND DISABLED STATE
* Settling is taken to 1 mV on the gate node with the tank quiet. At a 50 mV drive, 1 mV of bias
* error there still moves the duty cycle by about 1.5%.
alterparam amp=0
reset
tran 5p 40n
let vfinal = -1
let tsettle = -1
let ioff = 1
let offp = 10
let offn = 10
meas tran vfinal avg v(xbuf.xbiasp.in) from=35n to=40n > /dev/null
let err = abs(v(xbuf.xbiasp.in) - vfinal)
meas tran tsettle when err=1m cross=last > /dev/null
meas tran ioff avg i(vdd) from=0.5n to=1.5n > /dev/null
meas tran offp max v(outp) from=0.5n to=1.5n > /dev/null
meas tran offn max v(outn) from=0.5n to=1.5n > /dev/null
if vfinal < 0 or tsettle < 0 or ioff > 0 or offp > 5 or offn > 5
  echo "error: settling or disabled state not measured"
  quit 1
end
let settle_ns = (tsettle - en_edge)*1e9
let ioff_ua = -ioff*1e6
echo "settle_ns = $&settle_ns"
let out_off_mv = 1e3*offp
if offn > offp
  let out_off_mv = 1e3*offn
end
echo "idd_off_ua = $&ioff_ua"
echo "out_off_mv = $&out_off_mv"

* DUTY CYCLE, SWING AND CURRENT
* Vectors made in one plot are not seen from the next, so the drive table is kept in the const plot.
setplot const
compose fset values 450e6 340e6 620e6 340e6 620e6
compose aset values 50m 50m 50m 150m 150m
let vh = vsupply/2
foreach k 0 1 2 3 4
  let fk = fset[$k]
  let ak = aset[$k]
  alterparam fosc = $&fk
  alterparam amp = $&ak
  reset
  let period = 1/fk
  let tstop = 40n + 13*period
  let t0 = tstop - 12*period
  tran 2p $&tstop 0 5p
  let fmhz = fk/1e6
  let amv = ak*1e3
  echo "drive: $&fmhz MHz, $&amv mV"

  * ten whole cycles of each output
  let hi = 10
  let lo = -10
  foreach out outp outn
    let duty = 0
    let j = 1
    while j <= 10
      let tr = -1
      let tf = -1
      let tn = -1
      let vmax = -10
      let vmin = 10
      meas tran tr when v($out)=vh rise=$&j from=$&t0 > /dev/null
      meas tran tf when v($out)=vh fall=1 from=$&tr > /dev/null
      meas tran tn when v($out)=vh rise=1 from=$&tf > /dev/null
      meas tran vmax max v($out) from=$&tr to=$&tf > /dev/null
      meas tran vmin min v($out) from=$&tf to=$&tn > /dev/null
      if tr < 0 or tf < 0 or tn < 0 or vmax < -5 or vmin > 5
        echo "error: edge or level not found on $out"
        quit 1
      end
      if j = 1
        let tstart = tr
      end
      let duty = duty + (tf - tr)/(tn - tr)
      if vmax < hi
        let hi = vmax
      end
      if vmin > lo
        let lo = vmin
      end
      let j = j + 1
    end
    let duty_pct = 10*duty
    if $out eq outp
      echo "duty_p_pct = $&duty_pct"
      let tfirst = tstart
      let tlast = tr
    else
      echo "duty_n_pct = $&duty_pct"
    end
  end
  let swing = 100*(hi - lo)/vsupply
  echo "swing_pct = $&swing"

  * tank amplitude and current
  let tankpp = -1
  meas tran tankpp pp v(tp) from=$&t0 to=$&tstop > /dev/null
  let tank_mv = tankpp*500
  echo "tank_mv = $&tank_mv"
  if $k = 0
    let idd = 1
    meas tran idd avg i(vdd) from=$&tfirst to=$&tlast > /dev/null
    if tankpp < 0 or idd > 0
      echo "error: tank swing or current not measured"
      quit 1
    end
    let idd_ma = -idd*1e3
    echo "idd_buffer_ma = $&idd_ma"
  end
end
.endc
.end
