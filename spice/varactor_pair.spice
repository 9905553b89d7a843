.subckt varactor_pair vdd vss vbvar vfine park tp tn

* GATE BIAS TAPS
* vbvar near 1.2 V; the taps step about 0.35 V, near the width of one varactor's C-V step
XRs1 vbvar tap1 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRs2 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRs3 tap2 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=40
XRs4 tap3 vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* PARK SWITCH
* band2 parks section d at vss, in depletion, where its C-V is flat over the whole fine range
XIp parkn park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn parkn park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTn tap3 parkn biasd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTp tap3 park biasd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTd biasd park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TP SIDE
* MIM top plate on the tank, bottom plate (the one with substrate parasitics) on the varactor
XCpa tp gpa sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCpb tp gpb sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCpc tp gpc sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCpd tp gpd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XVpa gpa vfine vss sky130_fd_pr__cap_var_lvt w=11 l=0.5
XVpb gpb vfine vss sky130_fd_pr__cap_var_lvt w=11 l=0.5
XVpc gpc vfine vss sky130_fd_pr__cap_var_lvt w=11 l=0.5
XVpd gpd vfine vss sky130_fd_pr__cap_var_lvt w=5.5 l=0.5
* 100 kOhm keeps each bias path's loss near 5 uS
XRpa vbvar gpa vss sky130_fd_pr__res_high_po w=0.35 l=107
XRpb tap1 gpb vss sky130_fd_pr__res_high_po w=0.35 l=107
XRpc tap2 gpc vss sky130_fd_pr__res_high_po w=0.35 l=107
XRpd biasd gpd vss sky130_fd_pr__res_high_po w=0.35 l=107

* TN SIDE
XCna tn gna sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCnb tn gnb sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCnc tn gnc sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCnd tn gnd sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XVna gna vfine vss sky130_fd_pr__cap_var_lvt w=11 l=0.5
XVnb gnb vfine vss sky130_fd_pr__cap_var_lvt w=11 l=0.5
XVnc gnc vfine vss sky130_fd_pr__cap_var_lvt w=11 l=0.5
XVnd gnd vfine vss sky130_fd_pr__cap_var_lvt w=5.5 l=0.5
XRna vbvar gna vss sky130_fd_pr__res_high_po w=0.35 l=107
XRnb tap1 gnb vss sky130_fd_pr__res_high_po w=0.35 l=107
XRnc tap2 gnc vss sky130_fd_pr__res_high_po w=0.35 l=107
XRnd biasd gnd vss sky130_fd_pr__res_high_po w=0.35 l=107

.ends varactor_pair
