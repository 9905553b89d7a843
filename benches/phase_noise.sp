* phase_noise: Leeson estimate at band 4, vfine 0.9 V, from .ac tank Q and .noise of the IP
.include spice/vco.spice
.include benches/fixture.spice
.include benches/replicas.spice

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
option gmin=1e-12
setplot previous
wrdata pn_noise.txt all
setplot previous
wrdata pn_noiseop.txt all
destroy all

* AMPLITUDE
* replicas grounded for the transient, as in the tuning bench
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
