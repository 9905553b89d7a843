* mismatch: band 4 at 0.9 V for frequency, band 7 at 1.5 V for duty cycle
.include spice/vco.spice
.include benches/fixture.spice

.csparam supply={vdd}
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

* KICK
Ikick xdut.tp xdut.tn pulse(0 20u 0.2n 0.1n 0.1n 1n 1)


.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.tp) v(xdut.tn)
tran 40p 120n
wrdata mismatch_band4.txt v(outp) v(outn) v(xdut.tp) v(xdut.tn)
destroy all

* BAND 7 AT 1.5 V
setplot const
let high = supply
alter vb0 dc = $&high
alter vb1 dc = $&high
alter vf dc = 1.5
save v(outp) v(outn)
tran 40p 120n
wrdata mismatch_band7.txt v(outp) v(outn)
.endc
.end
