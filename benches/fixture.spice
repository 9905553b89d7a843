* SUPPLIES
* The divider flip-flops sit on their own supply so that idd is the IP alone
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* REFERENCE
* 20 uA out of a PMOS mirror, the source an on-chip reference would be, with 10 MOhm and 1 pF of
* wiring and leakage. Its compliance ends at vdd while en is low.
Iset pref 0 20u
Xsrc_d pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Xsrc iref pref vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
Rrefs iref 0 10meg
Crefs iref 0 1p

* VCO AND ITS DIVIDE-BY-TWO LOADS
Xdut vdd 0 en band0 band1 band2 vfine iref outp outn vco
Xdivp outp dp 0 0 vdiv vdiv qp dp sky130_fd_sc_hd__dfxbp_1
Xdivn outn dn 0 0 vdiv vdiv qn dn sky130_fd_sc_hd__dfxbp_1
