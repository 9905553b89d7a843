.subckt negative_gm vss vbn vbc tp tn

* PAIR
* L = 0.3 rather than minimum, since gds7 at 0.15 um costs a quarter of the tank loss
XM7 tp tn s7 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.3 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32
XM8 tn tp s7 vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.3 nf=6 ad=5.22 as=6.96 pd=37.74 ps=50.32

* TAIL
* 75 unit fingers, 0.375 mA
XMc7 s7 vbc c7 vss sky130_fd_pr__nfet_01v8 w=76 l=0.5 nf=38 ad=11.02 as=11.6 pd=87.02 ps=91.6
XMs7 c7 vbn vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=75 ad=22.04 as=22.04 pd=174 ps=174

.ends negative_gm
