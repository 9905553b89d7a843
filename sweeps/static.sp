* static: bands 0, 4 and 7, each fine level from its own operating point
.include spice/vco.spice
.include benches/fixture.spice

.csparam supply={vdd}
* CONTROLS
* en high from the start so the operating point holds the bias; band pins and vfine set per run
Ven ens 0 {vdd}
Ren ens en 1k
Vb0 b0s 0 0
Rb0 b0s band0 1k
Vb1 b1s 0 0
Rb1 b1s band1 1k
Vb2 b2s 0 0
Rb2 b2s band2 1k
Vf vfs 0 0.3
Rf vfs vfine 1k

* KICK
* 1 ns, 20 uA differential pulse in place of a small initial condition
Ikick xdut.tp xdut.tn pulse(0 20u 0.2n 0.1n 0.1n 1n 1)


.control
set wr_singlescale
set wr_vecnames
setplot const
compose bit0 values 0 1 0 1 0 1 0 1
compose bit1 values 0 0 1 1 0 0 1 1
compose bit2 values 0 0 0 0 1 1 1 1

* The first solve of a run also orders the matrix, and weakly held nodes (an off tail group, the
* divider's latch) can settle apart from every later solve, so that one is done and dropped.
optran 0 1 1 0 0 0
op
destroy all

foreach code 0 4 7
  foreach level 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5
    setplot const
    let v0 = bit0[$code]*supply
    let v1 = bit1[$code]*supply
    let v2 = bit2[$code]*supply
    alter vb0 dc = $&v0
    alter vb1 dc = $&v1
    alter vb2 dc = $&v2
    alter vf dc = $level

    * OPERATING POINT AND TRANSIENT
    * The transient fallback stays off for the transient too. Its start is the whole point of
    * this run, and a point that does not converge must stop the run rather than begin from a
    * pseudo-transient that leaves the varactor bias network short of its DC value.
    optran 0 1 1 0 0 0
    op
    destroy all
    save v(xdut.tp) v(xdut.tn) v(vfine)
    * At most 60 ps a step, as in the tuning bench. The kicked envelope and the varactor gates
    * settle within about 60 ns, and the drift fit needs the last 200 ns, so the record runs 300 ns.
    tran 60p 300n
    wrdata static_{$code}_{$level}.txt v(xdut.tp) v(xdut.tn) v(vfine)
    destroy all
  end
end
.endc
.end
