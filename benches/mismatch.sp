* mismatch: band 4 at 0.9 V for frequency, band 7 at 1.5 V for duty cycle
.include spice/vco.spice
.include benches/fixture.spice

* CONTROLS
* One transient holds band 4 and then ramps to band 7 at 120 ns through the 1 kOhm resistors.
* A second operating point after the first transient, even one at band 4, failed source stepping
* in sample 12, and the transient fallback then overflowed the varactor model.
Ven ens 0 {vdd}
Ren ens en 1k
Vb0 b0s 0 pwl(0 0 120n 0 120.5n {vdd})
Rb0 b0s band0 1k
Vb1 b1s 0 pwl(0 0 120n 0 120.5n {vdd})
Rb1 b1s band1 1k
Vb2 b2s 0 {vdd}
Rb2 b2s band2 1k
Vf vfs 0 pwl(0 0.9 120n 0.9 120.5n 1.5)
Rf vfs vfine 1k

* KICK
Ikick xdut.tp xdut.tn pulse(0 20u 0.2n 0.1n 0.1n 1n 1)


.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.tp) v(xdut.tn)
tran 60p 300n
wrdata mismatch.txt v(outp) v(outn) v(xdut.tp) v(xdut.tn)
.endc
.end
