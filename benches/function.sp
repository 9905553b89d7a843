* function: whole VCO from enable, band 4, vfine 0.9 V, divide-by-two load
.include spice/vco.spice
.include benches/fixture.spice

* CONTROLS
* en rises at 20.05 ns with a 200 ps edge, off the noise source's 0.2 ns grid, since a noise step
* and the edge at one instant collapsed the time step. Every pin is fed through 1 kOhm.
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

* START-UP NOISE
* Seeded gaussian current across the tank, 0.7 uA rms at 0.2 ns steps (2.5 GHz, over five times
* the highest band), sized from the phase_noise bench's .noise run (14 pA per root Hz at tt). It
* stops at 300 ns so that the settled amplitude is read without it.
Vnoise noise 0 dc 0 trrandom(2 0.2n 0 0.7u 0)
Vwindow window 0 pwl(0 1 300.05n 1 300.15n 0)
Bkick xdut.tp xdut.tn i=v(noise)*v(window)


.control
save v(outp) v(outn) v(qp) v(qn) i(vdd)
tran 60p 400n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(outp) v(outn) v(qp) v(qn) i(vdd)
.endc
.end
