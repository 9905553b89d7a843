* core_margin: pair's small-signal margin over the tank loss, bands 0 and 7 at vfine 0.9 V
.include spice/vco.spice
.include benches/fixture.spice
.include benches/replicas.spice

.csparam supply={vdd}
* CONTROLS
Ven ens 0 {vdd}
Ren ens en 1k
Vb0 b0s 0 0
Rb0 b0s band0 1k
Vb1 b1s 0 0
Rb1 b1s band1 1k
Vb2 b2s 0 0
Rb2 b2s band2 1k
Vf vfs 0 0.9
Rf vfs vfine 1k

* SMALL-SIGNAL PROBE
Iprobe xdut.tp xdut.tn dc 0 ac 1


.control
set wr_singlescale
set wr_vecnames
setplot const
compose levels values 0 1

* Small-signal runs keep ngspice's transient fallback off, so an operating point that does not
* converge stops the run; keepopinfo saves the point the .ac analysis solved for the check in post.
option keepopinfo
* The first solve of a run also orders the matrix, and weakly held nodes (an off tail group, the
* divider's latch) can settle apart from every later solve, so that one is done and dropped.
optran 0 1 1 0 0 0
op
destroy all

foreach run 0 1
  setplot const
  let level = supply*levels[$run]
  alter vb0 dc = $&level
  alter vb1 dc = $&level
  alter vb2 dc = $&level

  * OPERATING POINT
  save all
  op
  wrdata core_opall_{$run}.txt all
  let gm7 = @m.xrep7.msky130_fd_pr__nfet_01v8_lvt[gm]
  wrdata core_op_{$run}.txt gm7

  * TANK RESPONSE
  ac dec 100 100meg 2g
  let zr = real(v(xdut.tn) - v(xdut.tp))
  let zi = imag(v(xdut.tn) - v(xdut.tp))
  wrdata core_ac_{$run}.txt zr zi
  setplot previous
  wrdata core_acop_{$run}.txt all
  destroy all
end
.endc
.end
