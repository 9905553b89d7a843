.subckt varactor_pair vss vbvar vfine tp tn

* GATE BIAS TAPS
* 10 uA from the bias block sets vbvar near 1.2 V. The taps step about 0.4 V, near the width of
* one varactor's C-V step, so the summed C-V stays nearly straight over most of 0.3 to 1.5 V.
XRtop vbvar tapm vss sky130_fd_pr__res_high_po w=0.35 l=46.4
XRmid tapm tapl vss sky130_fd_pr__res_high_po w=0.35 l=46.4
XRbot tapl vss vss sky130_fd_pr__res_high_po w=0.35 l=52.9

* TP SIDE
* MIM top plate on the tank, bottom plate (the one with substrate parasitics) on the varactor
XCpa tp gpa sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCpb tp gpb sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCpc tp gpc sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XVpa gpa vfine vss sky130_fd_pr__cap_var_lvt w=11 l=0.5
XVpb gpb vfine vss sky130_fd_pr__cap_var_lvt w=11 l=0.5
XVpc gpc vfine vss sky130_fd_pr__cap_var_lvt w=11 l=0.5
* 100 kOhm keeps each bias path's loss near 5 uS
XRpa vbvar gpa vss sky130_fd_pr__res_high_po w=0.35 l=107
XRpb tapm gpb vss sky130_fd_pr__res_high_po w=0.35 l=107
XRpc tapl gpc vss sky130_fd_pr__res_high_po w=0.35 l=107

* TN SIDE
XCna tn gna sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCnb tn gnb sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCnc tn gnc sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XVna gna vfine vss sky130_fd_pr__cap_var_lvt w=11 l=0.5
XVnb gnb vfine vss sky130_fd_pr__cap_var_lvt w=11 l=0.5
XVnc gnc vfine vss sky130_fd_pr__cap_var_lvt w=11 l=0.5
XRna vbvar gna vss sky130_fd_pr__res_high_po w=0.35 l=107
XRnb tapm gnb vss sky130_fd_pr__res_high_po w=0.35 l=107
XRnc tapl gnc vss sky130_fd_pr__res_high_po w=0.35 l=107

.ends varactor_pair
