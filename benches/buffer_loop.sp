* buffer self-bias loop stability
.param fosc=450e6 ctank=0.4p rtank=4k vcm=1.1
.param ltank={1/((2*3.14159265*fosc)**2*(ctank+30f))}
.csparam rtank_ac={rtank} ctank_ac={ctank} ltank_ac={ltank} vsupply={vdd}

* SUPPLIES
* each buffer has its own enable resistor, so no test signal couples between them through en
Vdd vdd 0 {vdd}
Vff vddff 0 {vdd}
Ven enin 0 {vdd}
Ren enin en 1k
Renl enin enl 1k
Vcm cm 0 {vcm}

* TANK MODELS
* Each tank node is 4 kOhm, 0.4 pF and an inductor tuned with the buffer's load to 450 MHz, so it is close
* to AC ground over the loop's bandwidth, as in the core.
Rtp cm tp {rtank}
Ctp tp 0 {ctank}
Ltp tp cm {ltank}
Rtn cm tn {rtank}
Ctn tn 0 {ctank}
Ltn tn cm {ltank}
Rtr cm tr {rtank}
Ctr tr 0 {ctank}
Ltr tr cm {ltank}

* CLOSED-LOOP BUFFER
* Sets the reference bias for the broken loop and gives the load that the buffer puts on a tank node
Itest 0 tp dc 0 ac 1
Xbuf vdd 0 en tp tn outp outn vco_buffer
Xffp outp dp 0 0 vddff vddff qp dp sky130_fd_sc_hd__dfxbp_1
Xffn outn dn 0 0 vddff vddff qn dn sky130_fd_sc_hd__dfxbp_1

* BROKEN LOOP
* The loop is opened at the feedback resistor's far end. Lbreak closes it for DC, so the operating point is
* the self-biased one, and Cinj couples the test signal into fb at every analysed frequency. The stage's
* output resistance (about 12 kOhm at tt) is small against the 190 kOhm into the resistor, so the plain
* voltage ratio gives the loop gain to within about 0.5 dB.
Xloop vdd 0 enl tr a fb buffer_selfbias
Lbreak a fb 1e6
Cinj inj fb 1
Vinj inj 0 dc 0 ac 1

* next stage, as in the buffer less the keepers
Xshape vdd 0 enl a x buffer_nand
Cwx x 0 3f
Xout vdd 0 x o buffer_inverter
Cwo o 0 4f
Xffo o d 0 0 vddff vddff q d sky130_fd_sc_hd__dfxbp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* OPERATING POINT
* A failed operating point would hand the AC analysis a wrong bias, so the broken loop must sit at
* the closed loop's own trip point. The transient fallback stays off, and the point that .ac
* solved is saved for the check in post. The first solve of a run also orders the matrix, and a
* weakly held node (the flip-flops' latches) can settle apart from every later solve, so that one
* is done and dropped.
option keepopinfo
optran 0 1 1 0 0 0
op
destroy all
op
wrdata loop_opall.txt all
let vin_open = v(xloop.in)
let vin_closed = v(xbuf.xbiasp.in)
let bias_error_mv = 1e3*(vin_open - vin_closed)
let vrel = vin_closed/vsupply
let bias_mv = 1e3*vin_closed
echo "bias_mv = $&bias_mv"
echo "bias_error_mv = $&bias_error_mv"
if abs(bias_error_mv) > 2 or vrel < 0.35 or vrel > 0.65
  echo "error: self-bias point off"
  quit 1
end

* LOOP GAIN
ac dec 50 1k 10g
let lg = -v(a)/v(fb)
let lg_db = db(lg)
let lg_deg = 180/pi*cph(lg)
let f_unity = -1
meas ac gain_1k_db find lg_db at=1e3 > /dev/null
meas ac phase_1k find lg_deg at=1e3 > /dev/null
meas ac f_unity when lg_db=0 fall=1 > /dev/null
if f_unity < 0 or abs(phase_1k) > 5
  echo "error: no unity-gain crossing or wrong loop sign"
  quit 1
end
meas ac phase_unity find lg_deg at=f_unity > /dev/null
let pm = 180 + phase_unity
let fu_mhz = f_unity/1e6
echo "phase_margin_deg = $&pm"
echo "loop_gain_db = $&gain_1k_db"
echo "unity_gain_mhz = $&fu_mhz"

* TANK LOAD
* The buffer's admittance is what Itest sees at tp less the tank model's own.
let omega = 2*pi*frequency
let ytank = 1/rtank_ac + j(omega*ctank_ac) + 1/j(omega*ltank_ac)
let ybuf = 1/v(tp) - ytank
let cload = imag(ybuf)/omega
let rload = 1/real(ybuf)
meas ac cload_450 find cload at=450e6 > /dev/null
meas ac rload_450 find rload at=450e6 > /dev/null
let tank_load_ff = cload_450*1e15
let tank_load_kohm = rload_450*1e-3
echo "tank_load_ff = $&tank_load_ff"
echo "tank_load_kohm = $&tank_load_kohm"
setplot previous
wrdata loop_acop.txt all
.endc
.end
