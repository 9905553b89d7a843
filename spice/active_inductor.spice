.subckt active_inductor vdd vss vbn vbc vctrl vctrlb vctrlc vctrld taila tailb tailc tp tn

* TRANSCONDUCTORS
* L = 0.4 keeps |VT3| low for the control path's headroom at ss_cold while gds3 stays a small
* part of the tank loss
XM3 tp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.4 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
XM4 tn gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.4 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9

* CONTROL SEGMENTS
* 2 um fingers at L = 0.35, the shortest LVT length, which gives the most g_ds5 per fF of gate and
* lifts the top band by about 5%. Segment a is always on, sized for the lowest band, and b, c and d
* are switched in as the code rises. Each segment sits in a well on its own tank
* node, so its threshold carries no body effect and tracks the replicas in the ladder.
XM5a gp vctrl tp tp sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XM6a gn vctrl tn tn sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=10 ad=2.9 as=3.48 pd=22.9 ps=27.48
XM5b gp vctrlb tp tp sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM6b gn vctrlb tn tn sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM5c gp vctrlc tp tp sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM6c gn vctrlc tn tn sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM5d gp vctrld tp tp sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
XM6d gn vctrld tn tn sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32

* GATE-NODE PAIR
* gm1 cancels part of g_ds5 in the inductor's series loss, which at the top bands pulls the
* resonance down as much as the segments push it up. Its tail follows the segments, so the DC drop
* across M5 stays small. Group c is sized for the top bands, and keeps gm1 under half of g_ds5 at code 4.
XM1 gp gn s12 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM2 gn gp s12 vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM12a s12 taila vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12b s12 tailb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM12c s12 tailc vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* SINKS
* 45 fingers of 4/1 at 10 uA, the bias mirror's own finger, under 9 cascode fingers of 10/0.5.
* Cascoded so gm3 does not follow the swing.
XMc3 tp vbc c3 vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
XMs3 c3 vbn vss vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=45 ad=26.68 as=26.68 pd=197.3 ps=197.3
XMc4 tn vbc c4 vss sky130_fd_pr__nfet_01v8 w=90 l=0.5 nf=9 ad=14.5 as=14.5 pd=102.9 ps=102.9
XMs4 c4 vbn vss vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=45 ad=26.68 as=26.68 pd=197.3 ps=197.3

.ends active_inductor
