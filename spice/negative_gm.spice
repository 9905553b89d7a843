* Cross-coupled NMOS pair on its own cascoded tail

.subckt negative_gm vss vbn vbc tp tn

* PAIR
* L = 0.3 rather than minimum, since gds7 at 0.15 um costs a quarter of the tank loss
XM7 tp tn s7 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
XM8 tn tp s7 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* TAIL
* 50 unit fingers, 0.25 mA
XMc7 s7 vbc c7 vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=25 ad=7.54 as=7.54 pd=59.54 ps=59.54
XMs7 c7 vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.1

.ends negative_gm
