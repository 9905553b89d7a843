* mismatch: band 4 at 0.9 V for frequency, band 7 at 1.5 V for duty cycle
.include spice/vco.spice

* SUPPLIES
.csparam supply={vdd}
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* CONTROLS
Ven ens 0 {vdd}
Ren ens en 1k
Vb0 b0s 0 0
Rb0 b0s band0 1k
Vb1 b1s 0 0
Rb1 b1s band1 1k
Vb2 b2s 0 {vdd}
Rb2 b2s band2 1k
Vf vfs 0 0.9
Rf vfs vfine 1k

* REFERENCE
* 20 uA out of a PMOS mirror, the source an on-chip reference would be, with 10 MOhm and
* 1 pF of wiring and leakage; its compliance ends at vdd while en is low
Iset pref 0 20u
Xsrc_d pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsrc iref pref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rrefs iref 0 10meg
Crefs iref 0 1p

* KICK
Ikick xdut.tp xdut.tn pulse(0 20u 0.2n 0.1n 0.1n 1n 1)

Xdut vdd 0 en band0 band1 band2 vfine iref outp outn vco
Xdivp outp dp 0 0 vdiv vdiv qp dp sky130_fd_sc_hd__dfxbp_1
Xdivn outn dn 0 0 vdiv vdiv qn dn sky130_fd_sc_hd__dfxbp_1

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.tp) v(xdut.tn)
tran 20p 120n
wrdata mismatch_band4.txt v(outp) v(outn) v(xdut.tp) v(xdut.tn)
destroy all

* BAND 7 AT 1.5 V
setplot const
let high = supply
alter vb0 dc = $&high
alter vb1 dc = $&high
alter vf dc = 1.5
save v(outp) v(outn)
tran 20p 120n
wrdata mismatch_band7.txt v(outp) v(outn)
.endc
.end
