* SELF-BIASED INPUT STAGE
.subckt buffer_selfbias vdd vss en tank out fb
XC tank in sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xn out in mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xne mid en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xpe out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR fb in vss sky130_fd_pr__res_high_po w=0.35 l=320
Cwt tank vss 3f
Cwi in vss 2f
Cwo out vss 2f
.ends

* SHAPING STAGES
.subckt buffer_nand vdd vss en in out
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn out in mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xne mid en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpe out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt buffer_inverter vdd vss in out
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt buffer_keeper vdd vss en in out
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn out in mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xne mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* BUFFER
.subckt vco_buffer vdd vss en tp tn outp outn
Xbiasp vdd vss en tp ap ap buffer_selfbias
Xbiasn vdd vss en tn an an buffer_selfbias
Xshapep vdd vss en ap xp buffer_nand
Xshapen vdd vss en an xn buffer_nand
Xkeepp vdd vss en xp xn buffer_keeper
Xkeepn vdd vss en xn xp buffer_keeper
Xoutp vdd vss xn outp buffer_inverter
Xoutn vdd vss xp outn buffer_inverter

* wire estimates
Cwxp xp vss 3f
Cwxn xn vss 3f
Cwop outp vss 4f
Cwon outn vss 4f
.ends
