.subckt active_inductor vdd vss vbn vbc vctrl vctrlb vctrlc vctrld taila tailb tailc tp tn

* TRANSCONDUCTORS
* L = 0.4 keeps |VT3| low for the control path's headroom at ss_cold while gds3 stays a small
* part of the tank loss
XM3 tp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.4 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
XM4 tn gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.4 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9

* CONTROL SEGMENTS
* 2 um fingers at L = 0.5. Segment a is always on and b, c and d are switched in as the code rises,
* so the width steps by about 1.35 every second band. Each segment sits in a well on its own tank
* node, so its threshold carries no body effect and tracks the replicas in the ladder.
XM5a gp vctrl tp tp sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM6a gn vctrl tn tn sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM5b gp vctrlb tp tp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM6b gn vctrlb tn tn sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM5c gp vctrlc tp tp sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM6c gn vctrlc tn tn sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM5d gp vctrld tp tp sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM6d gn vctrld tn tn sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* GATE-NODE PAIR
* gm1 near a third of g_ds5 raises the inductor's Q. Its tail follows the segments, so the ratio
* and the DC drop across M5 stay put from band to band.
XM1 gp gn s12 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 gn gp s12 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM12a s12 taila vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12b s12 tailb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12c s12 tailc vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* SINKS
* 70 unit fingers of the bias mirror (5 uA each), cascoded so gm3 does not follow the swing
XMc3 tp vbc c3 vss sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=35 ad=10.44 as=10.44 pd=82.44 ps=82.44
XMs3 c3 vbn vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=70 ad=20.3 as=20.88 pd=160.3 ps=164.9
XMc4 tn vbc c4 vss sky130_fd_pr__nfet_01v8 w=70 l=0.5 nf=35 ad=10.44 as=10.44 pd=82.44 ps=82.44
XMs4 c4 vbn vss vss sky130_fd_pr__nfet_01v8 w=140 l=1 nf=70 ad=20.3 as=20.88 pd=160.3 ps=164.9

.ends active_inductor
