.subckt active_inductor vdd vss vbn vbc vctrl vctrlb vctrlc tp tn

* TRANSCONDUCTORS
* 0.5 mA each at gm/ID near 7. The shortest LVT length keeps VSG3 low and the tank common mode
* up for the control path.
XM3 tp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9
XM4 tn gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9

* CONTROL SEGMENTS
* Segment a is always on; b follows band1 and c band2, else their gates park on the sensed
* common mode. Each sits in a well tied to its own tank node, so its threshold carries no body
* effect and tracks the replicas in the ladder. L = 0.5 gives four times the g_ds5 per fF of gate
* that L = 1 gave.
XM5a gp vctrl tp tp sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=4 ad=1.595 as=2.392 pd=12.16 ps=18.24
XM6a gn vctrl tn tn sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=4 ad=1.595 as=2.392 pd=12.16 ps=18.24
XM5b gp vctrlb tp tp sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=4 ad=1.595 as=2.392 pd=12.16 ps=18.24
XM6b gn vctrlb tn tn sky130_fd_pr__pfet_01v8_lvt w=11 l=0.5 nf=4 ad=1.595 as=2.392 pd=12.16 ps=18.24
XM5c gp vctrlc tp tp sky130_fd_pr__pfet_01v8_lvt w=22 l=0.5 nf=8 ad=3.19 as=3.987 pd=24.32 ps=30.4
XM6c gn vctrlc tn tn sky130_fd_pr__pfet_01v8_lvt w=22 l=0.5 nf=8 ad=3.19 as=3.987 pd=24.32 ps=30.4

* GATE-NODE PAIR
* About 0.6 uA a side, so gm1 stays well below g_ds5 at band 0 and its drop across M5 is a few mV
XM1 gp gn s12 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 gn gp s12 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 s12 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SINKS
* 100 unit fingers of the bias mirror (5 uA each), cascoded so gm3 does not follow the swing
XMc3 tp vbc c3 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.1
XMs3 c3 vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=100 ad=29 as=29.58 pd=229 ps=233.6
XMc4 tn vbc c4 vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=50 ad=14.5 as=15.08 pd=114.5 ps=119.1
XMs4 c4 vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=100 ad=29 as=29.58 pd=229 ps=233.6

.ends active_inductor
