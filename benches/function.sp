* function: whole VCO from enable, band 4, vfine 0.9 V, divide-by-two load
.include spice/vco.spice

* SUPPLIES
* The divider flip-flops sit on their own supply so that idd is the IP alone
Vdd vdd 0 {vdd}
Vdiv vdiv 0 {vdd}

* CONTROLS
* en rises at 20.05 ns with a 200 ps edge, off the noise source's 0.1 ns grid, since a noise step
* and the edge at one instant collapsed the time step through 1 kOhm; band pins and vfine through 1 kOhm
Ven ens 0 pwl(0 0 20.05n 0 20.25n {vdd})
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

* START-UP NOISE
* Seeded gaussian current across the tank, 0.9 uA rms at 0.1 ns steps (5 GHz), until 300 ns
* so that the settled amplitude is read without it; the phase_noise
* bench's .noise run gives 14 pA per root Hz across the tank at tt, about 1 uA over 5 GHz
Vnoise noise 0 dc 0 trrandom(2 0.1n 0 0.9u 0)
Vwindow window 0 pwl(0 1 300.05n 1 300.15n 0)
Bkick xdut.tp xdut.tn i=v(noise)*v(window)

Xdut vdd 0 en band0 band1 band2 vfine iref outp outn vco
Xdivp outp dp 0 0 vdiv vdiv qp dp sky130_fd_sc_hd__dfxbp_1
Xdivn outn dn 0 0 vdiv vdiv qn dn sky130_fd_sc_hd__dfxbp_1

.control
save v(outp) v(outn) v(qp) v(qn) i(vdd)
tran 20p 400n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(outp) v(outn) v(qp) v(qn) i(vdd)
.endc
.end
