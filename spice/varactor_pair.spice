.subckt varactor_pair vdd vss vbvar vfine park tp tn

* GATE BIAS TAPS
* Each section's C-V step falls at vfine = tap - 0.27 V (0.36 V at ss_cold, 0.13 V at ff_hot).
* 10 uA from the bias block puts the taps near 1.29, 1.0, 0.72 and 0.44 V, 0.28 V apart, so the
* summed C-V stays nearly straight over the fine range. Section e sits on vdd, whose step reaches
* the top of the fine range at ss_cold, where the string would leave its current source no headroom.
XRs1 vbvar tap1 vss sky130_fd_pr__res_high_po w=0.35 l=37
XRs2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=37
XRs3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=37
XRs4 tap3 vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* PARK SWITCH
* band2 parks section d, whose step sits at the bottom of the fine range, at vss, in depletion, where its C-V is flat over the whole fine range
XIp parkn park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn parkn park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTn tap3 parkn biasc vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp tap3 park biasc vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTd biasc park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TP SIDE
* MIM top plate on the tank, bottom plate (the one with substrate parasitics) on the varactor
XCpa tp gpa sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCpb tp gpb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCpc tp gpc sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCpd tp gpd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCpe tp gpe sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XVpa gpa vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XVpb gpb vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XVpc gpc vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XVpd gpd vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XVpe gpe vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
* 100 kOhm keeps each bias path's loss near 5 uS
XRpa vbvar gpa vss sky130_fd_pr__res_high_po w=0.35 l=107
XRpb tap1 gpb vss sky130_fd_pr__res_high_po w=0.35 l=107
XRpc tap2 gpc vss sky130_fd_pr__res_high_po w=0.35 l=107
XRpd biasc gpd vss sky130_fd_pr__res_high_po w=0.35 l=107
XRpe vdd gpe vss sky130_fd_pr__res_high_po w=0.35 l=107

* TN SIDE
XCna tn gna sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCnb tn gnb sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCnc tn gnc sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCnd tn gnd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XCne tn gne sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XVna gna vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XVnb gnb vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XVnc gnc vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XVnd gnd vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XVne gne vfine vss sky130_fd_pr__cap_var_lvt w=20 l=0.5
XRna vbvar gna vss sky130_fd_pr__res_high_po w=0.35 l=107
XRnb tap1 gnb vss sky130_fd_pr__res_high_po w=0.35 l=107
XRnc tap2 gnc vss sky130_fd_pr__res_high_po w=0.35 l=107
XRnd biasc gnd vss sky130_fd_pr__res_high_po w=0.35 l=107
XRne vdd gne vss sky130_fd_pr__res_high_po w=0.35 l=107

.ends varactor_pair
