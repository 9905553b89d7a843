.subckt varactor_sections tanka tankb tankc tankd tanke gatea gateb gatec gated gatee biasa biasb biasc biasd biase vfine vss

* Each section has its own tank pin, which varactor_pair ties to tp or tn, so that the phase noise
* bench can drive its copies of these same devices one at a time.

* MIM CAPS
* Top plate on the tank, bottom plate (the one with substrate parasitics) on the varactor. Each
* section steps near vfine = tap - 0.25 V, so a and b make the centre gain and c and d the low
* end of the fine range: c and d take 6.5 um MIMs for the range that the low-poly, low-cap
* corners need, a and b keep 5.5 um, and e 5 um, which holds band 3 at ff_cold under 70 MHz/V.
XCa tanka gatea sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCb tankb gateb sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
XCc tankc gatec sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCd tankd gated sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5
XCe tanke gatee sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* VARACTORS
XVa gatea vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XVb gateb vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XVc gatec vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XVd gated vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XVe gatee vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5

* GATE RESISTORS
* 18 kOhm keeps each gate's own time constant near 2.5 ns and its loss across the MIM under 40 uS
XRa biasa gatea vss sky130_fd_pr__res_high_po w=0.35 l=16.5
XRb biasb gateb vss sky130_fd_pr__res_high_po w=0.35 l=16.5
XRc biasc gatec vss sky130_fd_pr__res_high_po w=0.35 l=16.5
XRd biasd gated vss sky130_fd_pr__res_high_po w=0.35 l=16.5
XRe biase gatee vss sky130_fd_pr__res_high_po w=0.35 l=16.5

.ends varactor_sections
