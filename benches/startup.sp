* startup: bands 0 and 7 at the vfine extremes, from enable, seeded noise kick
.include spice/vco.spice
.include benches/fixture.spice

.csparam supply={vdd}
* CONTROLS
* en rises at 20.05 ns with a 200 ps edge, off the noise source's 0.2 ns grid, since a noise step
* and the edge at one instant collapsed the time step; the operating point is solved with en low
Ven ens 0 pwl(0 0 20.05n 0 20.25n {vdd})
Ren ens en 1k
Vb0 b0s 0 0
Rb0 b0s band0 1k
Vb1 b1s 0 0
Rb1 b1s band1 1k
Vb2 b2s 0 0
Rb2 b2s band2 1k
Vf vfs 0 0.3
Rf vfs vfine 1k

* START-UP NOISE
* Seeded gaussian current across the tank, 0.7 uA rms at 0.2 ns steps (2.5 GHz, over five times
* the highest band), sized from the phase_noise bench's .noise run (14 pA per root Hz at tt). It
* stops at 200 ns, over twice the slowest start, so that the settled amplitude is read without it
* and the noise steps do not set the time step for the rest of the run.
Vnoise noise 0 dc 0 trrandom(2 0.2n 0 0.7u 0)
Vwindow window 0 pwl(0 1 200.05n 1 200.15n 0)
Bkick xdut.tp xdut.tn i=v(noise)*v(window)


.control
set wr_singlescale
set wr_vecnames
setplot const
compose bits values 0 1
compose fines values 0.3 1.5

foreach run 0 1
  setplot const
  let level = bits[$run]*supply
  let fine = fines[$run]
  alter vb0 dc = $&level
  alter vb1 dc = $&level
  alter vb2 dc = $&level
  alter vf dc = $&fine
  save v(outp) v(outn) v(xdut.tp) v(xdut.tn)
  tran 60p 400n
  wrdata startup_{$run}.txt v(outp) v(outn) v(xdut.tp) v(xdut.tn)
  destroy all
end
.endc
.end
