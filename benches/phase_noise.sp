* phase_noise: Leeson estimate at band 4, vfine 0.9 V, from .ac tank Q and .noise of the core
.include spice/vco.spice
.include benches/fixture.spice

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

* TANK RESPONSE
op
let gm7 = @m.xdut.xcore.xneg.xm7.msky130_fd_pr__nfet_01v8_lvt[gm]
wrdata pn_op.txt gm7
ac dec 200 100meg 2g
let zr = real(v(xdut.tn) - v(xdut.tp))
let zi = imag(v(xdut.tn) - v(xdut.tp))
wrdata pn_ac.txt zr zi

* NOISE
* input-referred current noise across the tank, every device of the IP included
noise v(xdut.tn, xdut.tp) Iprobe dec 200 100meg 2g
setplot noise1
let inoise = inoise_spectrum
wrdata pn_noise.txt inoise
destroy all

* AMPLITUDE
save v(xdut.tp) v(xdut.tn)
tran 20p 120n
wrdata pn_tran.txt v(xdut.tp) v(xdut.tn)
.endc
.end
