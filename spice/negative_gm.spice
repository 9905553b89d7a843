.subckt negative_gm vss vbn tailb tailc tp tn

* PAIR
* Three segments near weak inversion, each on its own tail group, so V_GS7 stays put as the tail
* scales with the band code. An off group leaves its segment with no current.
XM7a tp tn s7a vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XM8a tn tp s7a vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XM7b tp tn s7b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM8b tn tp s7b vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.3 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM7c tp tn s7c vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.3 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9
XM8c tn tp s7c vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.3 nf=9 ad=5.8 as=5.8 pd=42.9 ps=42.9

* TAIL
* Unit fingers of the bias mirror, no cascode: group a always on, b on tailb and c on tailc
XMta s7a vbn vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18
XMtb s7b tailb vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=20 ad=5.8 as=6.38 pd=45.8 ps=50.38
XMtc s7c tailc vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=60 ad=17.4 as=17.98 pd=137.4 ps=142

.ends negative_gm
