* core_headroom: tail and ladder-sink headroom of the drawn core at every band, vfine 0.9 V
.include spice/vco_bias.spice
.include spice/vco_band_ladder.spice
.include spice/vco_buffer.spice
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


.control
set wr_singlescale
set wr_vecnames
setplot const
compose bit0 values 0 1 0 1 0 1 0 1
compose bit1 values 0 0 1 1 0 0 1 1
compose bit2 values 0 0 0 0 1 1 1 1

* The transient fallback stays off, so an operating point that does not converge stops the run.
* The first solve also orders the matrix and can leave weakly held nodes apart from every later
* one, so it is done and dropped.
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
  op
  * the ladder sinks are stacks, whose top device is the one that leaves saturation
  let ra = v(xdut.xladder.ra) - v(xdut.xladder.sa1)
  let rb = v(xdut.xladder.rb) - v(xdut.xladder.sb1)
  let sat_sa = @m.xdut.xladder.xmsa1.msky130_fd_pr__nfet_01v8[vdsat]
  let sat_sb = @m.xdut.xladder.xmsb1.msky130_fd_pr__nfet_01v8[vdsat]
  * inner nets of the drawn core are named as Magic flattens them
  let s7 = v(xdut.xcore.xneg_s7)
  let sat_t = @m.xrept.msky130_fd_pr__nfet_01v8[vdsat]
  wrdata headroom_{$code}.txt ra rb sat_sa sat_sb s7 sat_t
  destroy all
end
.endc
.end
