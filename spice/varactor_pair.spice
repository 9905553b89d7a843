.subckt varactor_pair vdd vss vbvar vfine park tp tn

* GATE BIAS TAPS
* The taps hang on a stack of two diodes, XMv1 over XMv2, fed with about 70 uA from the bias
* block, so they are sums and ratios of two V_GS (sections a, b, e, c and d at 1.26, 1.05, 0.95,
* 0.84 and 0.64 V at tt) and follow neither the supply nor the poly sheet. A vfine step pushes
* the varactors' charge into every gate at once, and the stack's few kOhm times all ten gates is
* the network's slowest mode (about 7 ns); a single V_GS multiplier holds the taps stiffer but
* rang for 50 ns on that charge.
XMv1 vbvar vbvar tapd vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMv2 tapd tapd vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XRs1 vbvar tapb vss sky130_fd_pr__res_high_po w=0.35 l=5.5
XRs2 tapb tape vss sky130_fd_pr__res_high_po w=0.35 l=2.25
XRs3 tape tapc vss sky130_fd_pr__res_high_po w=0.35 l=2.25
XRs4 tapc tapd vss sky130_fd_pr__res_high_po w=0.35 l=5.5
XRs5 tapd vss vss sky130_fd_pr__res_high_po w=0.35 l=17.4

* PARK SWITCH
* Section e steps between b and c in the lower bands, where the fractional gain is lowest, and
* band2 parks it at vss, in depletion, where its C-V is flat over the whole fine range. The gate
* is wide, since its on-resistance at 0.95 V adds to the section's settling.
XIp parkn park vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn parkn park vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTn tape parkn biase vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTp tape park biase vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTd biase park vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECTIONS
* Gates a to e on vbvar, tapb, tapc, tapd and the park switch's output, on both sides
Xsidep tp tp tp tp tp gatepa gatepb gatepc gatepd gatepe vbvar tapb tapc tapd biase vfine vss varactor_sections
Xsiden tn tn tn tn tn gatena gatenb gatenc gatend gatene vbvar tapb tapc tapd biase vfine vss varactor_sections

.ends varactor_pair
