* phase_noise: Leeson estimate at band 4, vfine 0.9 V, from .ac tank Q and .noise of the IP, plus the varactor taps' FM noise
.include spice/vco.spice
.include benches/fixture.spice
.include benches/replicas.spice
.include spice/varactor_sections.spice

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

* PROBE AND KICK
* Iprobe is the .ac and .noise input across the tank; the kick starts the amplitude run
Iprobe xdut.tp xdut.tn dc 0 ac 1
Ikick xdut.tp xdut.tn pulse(0 20u 0.2n 0.1n 0.1n 1n 1)

* VARACTOR SECTION REPLICAS
* The extracted core's section capacitances can't be read by name, so the tp side's sections are
* copied here from the IP's own subcircuit, at the IP's DC voltages of tp, each gate node and vfine.
* The copies go through a 1e6 s filter, which keeps the probe's ac and the tank swing off the
* replicas, and each replica is excited alone by its own source, whose current gives its admittance.
.subckt dc_copy in out
Esense raw 0 in 0 1
Rhold raw held 1meg
Chold held 0 1
Edrive out 0 held 0 1
.ends dc_copy
Xcopytp xdut.tp reptp dc_copy
Xcopyvf vfine repvf dc_copy
Xcopya xdut.xcore.xvar_gatepa repbiasa dc_copy
Xcopyb xdut.xcore.xvar_gatepb repbiasb dc_copy
Xcopyc xdut.xcore.xvar_gatepc repbiasc dc_copy
Xcopyd xdut.xcore.xvar_gatepd repbiasd dc_copy
Xcopye xdut.xcore.xvar_gatepe repbiase dc_copy
Vrepa repmima reptp dc 0 ac 1
Vrepb repmimb reptp dc 0 ac 1
Vrepc repmimc reptp dc 0 ac 1
Vrepd repmimd reptp dc 0 ac 1
Vrepe repmime reptp dc 0 ac 1
Xrepsections repmima repmimb repmimc repmimd repmime repgatea repgateb repgatec repgated repgatee
+ repbiasa repbiasb repbiasc repbiasd repbiase repvf 0 varactor_sections


.control
set wr_singlescale
set wr_vecnames

* Small-signal runs keep ngspice's transient fallback off, so an operating point that does not
* converge stops the run; keepopinfo saves the points that .ac and .noise solved for the check in post.
option keepopinfo
* The first solve of a run also orders the matrix, and weakly held nodes (an off tail group, the
* divider's latch) can settle apart from every later solve, so that one is done and dropped.
optran 0 1 1 0 0 0
op
destroy all

* TANK RESPONSE
save all
op
wrdata pn_opall.txt all
let gm7 = @m.xrep7.msky130_fd_pr__nfet_01v8_lvt[gm]
wrdata pn_op.txt gm7
ac dec 200 100meg 2g
let zr = real(v(xdut.tn) - v(xdut.tp))
let zi = imag(v(xdut.tn) - v(xdut.tp))
wrdata pn_ac.txt zr zi
foreach k a b c d e
  let rep_yr = real(-i(vrep{$k}))
  let rep_yi = imag(-i(vrep{$k}))
  let rep_gr = real(v(repgate{$k}))
  let rep_gi = imag(v(repgate{$k}))
  let tp_gr = real(v(xdut.xcore.xvar_gatep{$k}) / v(xdut.tp))
  let tp_gi = imag(v(xdut.xcore.xvar_gatep{$k}) / v(xdut.tp))
  let tn_gr = real(v(xdut.xcore.xvar_gaten{$k}) / v(xdut.tn))
  let tn_gi = imag(v(xdut.xcore.xvar_gaten{$k}) / v(xdut.tn))
  wrdata pn_rep_{$k}.txt rep_yr rep_yi rep_gr rep_gi tp_gr tp_gi tn_gr tn_gi
end
setplot previous
wrdata pn_acop.txt all

* NOISE
* Input-referred current noise across the tank, every device of the IP included, with each
* device's share kept for the poly resistors' part. The kit's res_high_po card as installed sets
* no isnoisy, so its resistors already make 4kT/R (a 21.4 kOhm probe gave sqrt(4kTR) to 0.05%)
* and no compensating noise source is added; post fails if their parts come out silent.
* BSIM4's tnoimod adds source and drain nodes to a noise run, and at ff_hot source stepping
* stalled on them with gmin at 1e-12, so the noise point is solved with 1e-10 and checked against
* the first one.
option gmin=1e-10
noise v(xdut.tn, xdut.tp) Iprobe dec 200 100meg 2g 1
setplot previous
wrdata pn_noise.txt all
setplot previous
wrdata pn_noiseop.txt all
destroy all

* GATE NOISE
* The taps' FM term is each gate's noise at 1 MHz (its tap's and its own resistor's) times its
* section's share of the fine gain, summed in amplitude over all ten gates because they share one driver.
foreach gate pa pb pc pd pe na nb nc nd ne
  noise v(xdut.xcore.xvar_gate{$gate}) Iprobe dec 20 0.5meg 2meg
  setplot previous
  wrdata pn_gate_{$gate}.txt onoise_spectrum
  setplot previous
  wrdata pn_gateop_{$gate}.txt all
  destroy all
end
option gmin=1e-12

* FINE STEP
* A second point 20 mV up the fine line gives the small-signal fine gain and each replica's step
alter vf dc = 0.92
op
wrdata pn_opall_step.txt all
ac dec 200 100meg 2g
let zr = real(v(xdut.tn) - v(xdut.tp))
let zi = imag(v(xdut.tn) - v(xdut.tp))
wrdata pn_ac_step.txt zr zi
foreach k a b c d e
  let rep_yr = real(-i(vrep{$k}))
  let rep_yi = imag(-i(vrep{$k}))
  let rep_gr = real(v(repgate{$k}))
  let rep_gi = imag(v(repgate{$k}))
  let tp_gr = real(v(xdut.xcore.xvar_gatep{$k}) / v(xdut.tp))
  let tp_gi = imag(v(xdut.xcore.xvar_gatep{$k}) / v(xdut.tp))
  let tn_gr = real(v(xdut.xcore.xvar_gaten{$k}) / v(xdut.tn))
  let tn_gi = imag(v(xdut.xcore.xvar_gaten{$k}) / v(xdut.tn))
  wrdata pn_rep_step_{$k}.txt rep_yr rep_yi rep_gr rep_gi tp_gr tp_gi tn_gr tn_gi
end
setplot previous
wrdata pn_acop_step.txt all
destroy all
alter vf dc = 0.9

* AMPLITUDE
* pair and tail replicas grounded for the transient, as in the tuning bench; the section replicas draw no current
optran 0 1 1 100n 10u 0
alter erepd gain = 0
alter ereps gain = 0
alter erepg gain = 0
delete all
save v(xdut.tp) v(xdut.tn)
tran 60p 120n
wrdata pn_tran.txt v(xdut.tp) v(xdut.tn)
.endc
.end
