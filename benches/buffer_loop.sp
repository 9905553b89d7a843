* buffer self-bias loop stability
.param fosc=450e6 ctank=0.4p rtank=4k vcm=1.1
.param ltank={1/((2*3.14159265*fosc)**2*(ctank+20f))}
.csparam rtank_={rtank} ctank_={ctank} ltank_={ltank}

Vdd vdd 0 {vdd}
Vff vddff 0 {vdd}
Ven enin 0 {vdd}
Ren enin en 1k
Vcm cm 0 {vcm}

* TANK MODELS
Rtp cm tp {rtank}
Ctp tp 0 {ctank}
Ltp tp cm {ltank}
Rtn cm tn {rtank}
Ctn tn 0 {ctank}
Ltn tn cm {ltank}
Rtr cm tr {rtank}
Ctr tr 0 {ctank}
Ltr tr cm {ltank}

* CLOSED-LOOP REFERENCE
Itest 0 tp dc 0 ac 1
Xbuf vdd 0 en tp tn outp outn vco_buffer
Xffp outp dp 0 0 vddff vddff qp dp sky130_fd_sc_hd__dfxbp_1
Xffn outn dn 0 0 vddff vddff qn dn sky130_fd_sc_hd__dfxbp_1

* BROKEN LOOP
Xloop vdd 0 en tr a fb buffer_selfbias
Xshape vdd 0 en a x buffer_nand
Xout vdd 0 x o buffer_inverter
Xffo o d 0 0 vddff vddff q d sky130_fd_sc_hd__dfxbp_1
Lbreak a fb 1e6
Cinj inj fb 1
Vinj inj 0 dc 0 ac 1

.control
set num_threads=1
save v(a) v(fb) v(xloop.in) v(xbuf.ap) v(xbuf.xbiasp.in) v(tp)
op
print v(a) v(xloop.in) v(xbuf.ap) v(xbuf.xbiasp.in)
ac dec 50 1k 10g
let lg = -v(a)/v(fb)
let mag = db(lg)
let ph = 180/pi*cph(lg)
meas ac dc_gain_db find mag at=1e3
meas ac fu when mag=0 fall=1
meas ac phu find ph at=fu
let pm = 180 + phu
echo "phase_margin_deg = $&pm"
echo "loop_gain_db = $&dc_gain_db"
let fu_mhz = fu/1e6
echo "unity_gain_mhz = $&fu_mhz"

* TANK LOAD
let w = 2*pi*frequency
let ytank = 1/rtank_ + j(w*ctank_) + 1/j(w*ltank_)
let ybuf = 1/v(tp) - ytank
let cload = imag(ybuf)/w
let rload = 1/real(ybuf)
meas ac cload_450 find cload at=450e6
meas ac rload_450 find rload at=450e6
let cload_ff = cload_450*1e15
let rload_kohm = rload_450*1e-3
echo "tank_load_ff = $&cload_ff"
echo "tank_load_kohm = $&rload_kohm"
.endc
.end
