.subckt negative_gm vss taila tailb tailc tp tn

* PAIR
* Near weak inversion, so a margin of three costs little swing. L = 0.3 keeps gds7 a small
* part of the tank loss.
XM7 tp tn s7 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
XM8 tn tp s7 vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06

* TAIL
* Uncascoded low-density fingers (12/0.5 at 10 uA) that saturate near 60 mV. Group a is always on,
* b follows band1 and c band2, as the tank loss grows with the segments.
XMta s7 taila vss vss sky130_fd_pr__nfet_01v8 w=480 l=0.5 nf=40 ad=69.6 as=73.08 pd=491.6 ps=516.2
XMtb s7 tailb vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=15 ad=27.84 as=27.84 pd=196.6 ps=196.6
XMtc s7 tailc vss vss sky130_fd_pr__nfet_01v8 w=420 l=0.5 nf=35 ad=62.64 as=62.64 pd=442.4 ps=442.4

.ends negative_gm
