* tuning: every band, vfine stepped 0.3 to 1.5 V, each level held until it settles
.include spice/vco.spice
.include benches/fixture.spice
.include benches/replicas.spice

.csparam supply={vdd}
* CONTROLS
* en high from the start so the operating point holds the bias; band pins set per run
Ven ens 0 {vdd}
Ren ens en 1k
Vb0 b0s 0 0
Rb0 b0s band0 1k
Vb1 b1s 0 0
Rb1 b1s band1 1k
Vb2 b2s 0 0
Rb2 b2s band2 1k
* levels 0.3 0.6 0.8 1.0 1.2 1.5 V with 0.5 ns ramps through 1 kOhm. The first holds 120 ns for the
* start-up (100 ns left bands 6 and 7 drifting 0.05% at ff, 70 C, 1.62 V), 0.6 V and 0.8 V hold
* 60 ns and the rest 45 ns. A step pushes the varactors' charge into the tap network, whose
* slowest mode is about 7 ns, and the steps to 0.6 and 0.8 V land where the gain is highest; at
* 45 ns the 0.8 V level of bands 0 to 3 still drifted 0.05 to 0.07% over its last 10 ns at ff,
* 70 C, 1.98 V with high poly. The bench reads the last 15 ns of each level
Vf vfs 0 pwl(0 0.3 120n 0.3 120.5n 0.6 180n 0.6 180.5n 0.8 240n 0.8 240.5n 1.0 285n 1.0 285.5n 1.2 330n 1.2 330.5n 1.5 375n 1.5)
Rf vfs vfine 1k

* KICK
* 1 ns, 20 uA differential pulse in place of a small initial condition
Ikick xdut.tp xdut.tn pulse(0 20u 0.2n 0.1n 0.1n 1n 1)

* SMALL-SIGNAL PROBE
Iprobe xdut.tp xdut.tn dc 0 ac 1


.control
set wr_singlescale
set wr_vecnames
setplot const
compose bit0 values 0 1 0 1 0 1 0 1
compose bit1 values 0 0 1 1 0 0 1 1
compose bit2 values 0 0 0 0 1 1 1 1

* Small-signal runs keep ngspice's transient fallback off, so an operating point that does not
* converge stops the run; keepopinfo saves the point the .ac analysis solved for the check in post.
option keepopinfo
* The first solve of a run also orders the matrix, and weakly held nodes (an off tail group, the
* divider's latch) can settle apart from every later solve, so that one is done and dropped.
optran 0 1 1 0 0 0
op
destroy all

foreach code 0 1 2 3 4 5 6 7
  setplot const
  let v0 = bit0[$code]*supply
  let v1 = bit1[$code]*supply
  let v2 = bit2[$code]*supply
  alter vb0 dc = $&v0
  alter vb1 dc = $&v1
  alter vb2 dc = $&v2
  optran 0 1 1 0 0 0

  * OPERATING POINT
  * Headroom of the ladder sinks and the tail, and the pair gm
  save all
  op
  wrdata opall_{$code}.txt all
  * the ladder sinks are stacks, whose top device is the one that leaves saturation
  let ra = v(xdut.xladder.ra) - v(xdut.xladder.sa1)
  let rb = v(xdut.xladder.rb) - v(xdut.xladder.sb1)
  let sat_sa = @m.xdut.xladder.xmsa1.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_sb = @m.xdut.xladder.xmsb1.msky130_fd_pr__nfet_01v8[vdsat]
  * inner nets of the drawn core are named as Magic flattens them
  let s7 = v(xdut.xcore.xneg_s7)
  let sat_t = @m.xrept.msky130_fd_pr__nfet_01v8[vdsat]
  let gm7 = @m.xrep7.msky130_fd_pr__nfet_01v8_lvt[gm]
  * the varactor bias source, whose drain is the top of the tap stack
  let drv = supply - v(xdut.vbvar)
  let sat_v = @m.xdut.xbias.xmpv.msky130_fd_pr__pfet_01v8[vdsat]
  wrdata op_{$code}.txt ra rb sat_sa sat_sb s7 sat_t gm7 drv sat_v

  * TANK RESPONSE
  ac dec 100 100meg 2g
  let zr = real(v(xdut.tn) - v(xdut.tp))
  let zi = imag(v(xdut.tn) - v(xdut.tp))
  wrdata ac_{$code}.txt zr zi
  setplot previous
  wrdata acop_{$code}.txt all

  * FINE SWEEP
  * the fallback is back on for the transient, whose start needs no exact operating point
  optran 0 1 1 100n 10u 0
  * The replicas are grounded for the transient and restored for the next operating point. A
  * replica source's branch current carries the tracked node's rounding noise times C/dt, which
  * fails the 1 pA current check once the step is cut at a breakpoint, and the step then ran down
  * to its minimum.
  alter erepd gain = 0
  alter ereps gain = 0
  alter erepg gain = 0
  delete all
  save v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(xdut.xcore.xind_gp) v(vfine) i(vdd)
  * at most 60 ps a step, 28 a period of the top band
  tran 60p 375n
  wrdata tuning_{$code}.txt v(outp) v(outn) v(xdut.tp) v(xdut.tn) v(xdut.xcore.xind_gp) v(vfine) i(vdd)
  destroy all
  alter erepd gain = 1
  alter ereps gain = 1
  alter erepg gain = 1
end
.endc
.end
