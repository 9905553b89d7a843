* SELF-BIASED INPUT STAGE
* A NAND of en and the input, so a low en cuts the stack and Xpe parks out at vdd. Four unit fingers
* (1/2 um at L = 0.35, LVT) give about 190 uA at tt and keep the trip point clear of subthreshold at ss_cold.
.subckt buffer_selfbias vdd vss en tank out fb

* coupling cap, 88 fF against about 25 fF of gate capacitance plus its Miller part
XC tank in sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* gm/ID of the pair about 8 at the trip point at tt, gain about 11 at 620 MHz into the shaping stage.
* The NMOS takes two 2 um fingers, since 1 um fingers at nf=4 fall into a bin with negative pclm.
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xn out in mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* enable switch in triode, at most 30 mV at the trip current
Xne mid en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
Xpe out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Feedback resistor of about 187 kOhm. A shorter one settles faster but loads the tank harder.
XR fb in vss sky130_fd_pr__res_high_po w=0.35 l=200

* wire estimates
Cwt tank vss 3f
Cwi in vss 2f
Cwo out vss 2f
.ends buffer_selfbias

* SHAPING STAGES
* Two fingers of the input stage's unit cell, so its trip point matches the self-biased level at every corner
.subckt buffer_nand vdd vss en in out
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xn out in mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
Xne mid en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
Xpe out en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends buffer_nand

* One unit finger, with the same trip point, into the flip-flop clock pin and about 4 fF of wire
.subckt buffer_inverter vdd vss in out
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends buffer_inverter

* A fifth of the shaping stage's drive. The footer opens with en low, where both phases sit high.
.subckt buffer_keeper vdd vss en in out
Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn out in mid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xne mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends buffer_keeper

* BUFFER
.subckt vco_buffer vdd vss en tp tn outp outn

* input stages
Xbiasp vdd vss en tp ap ap buffer_selfbias
Xbiasn vdd vss en tn an an buffer_selfbias

* shaping
Xshapep vdd vss en ap xp buffer_nand
Xshapen vdd vss en an xn buffer_nand
Xkeepp vdd vss en xp xn buffer_keeper
Xkeepn vdd vss en xn xp buffer_keeper

* outputs, outp in phase with tp
Xoutp vdd vss xn outp buffer_inverter
Xoutn vdd vss xp outn buffer_inverter

* wire estimates
Cwxp xp vss 3f
Cwxn xn vss 3f
Cwop outp vss 4f
Cwon outn vss 4f
.ends vco_buffer
