.subckt vco_bias vdd vss en iref vbn vbc vbvar

* ENABLE
XIp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* REFERENCE
* The diode closes through an enable switch, so a low en opens it and XMoff grounds the gate line.
* At enable the reference line, held at vdd while en is low, drains through XMref for up to 40 ns
* with vr above its settled value. vbn and vbc overshoot by up to 0.26 and 0.47 V meanwhile, and
* the core's sinks run at up to six times their current for about 20 ns.
XMref iref vr vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; four 4/2 fingers at 5 uA
XMsw iref en vr vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMoff vr enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS MIRROR
* Fingers of 4/2 at 5 uA (gm/ID near 7). The mirror's devices have twice the area of the 4/1 sink
* finger, since its error is common to every sink and moves the frequency of every sample.
* At 1.62 V and -10 C p1 leaves XMn1 only 0.32 V of drain, so every copy runs 4% low there.
XMn1 p1 vr vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; copy of the reference, 20 uA
XMp1 p1 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; four 4/2 fingers
XMpoff p1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBN
* 100 uA into 10 sink fingers under a replica of the core's cascode. The diode then sits at the
* sinks' own drain voltage, so every 4/1 finger on vbn carries 10 uA, twice the reference finger.
* vbc must lead vbn at enable, or vbn overshoots until the replica cascode turns on.
XMpn vbn p1 vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 ; five times the reference
XMcn vbn vbc xn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 ; 50 uA per 10/0.5 finger, as in the core
XMdn xn vbn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 ; the core's sink finger
XMnoff vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VBC
* 20 uA into a diode at about ten times the cascodes' current per square, which holds the sinks'
* drains 105 to 121 mV above their saturation voltage at tt, ss_cold and ff_hot
XMpc vbc p1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 ; same as the reference, 20 uA
XMbc vbc vbc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 27 uA per square
XMcoff vbc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VARACTOR BIAS
* 70 uA into the varactor pair's diode stack and string
XMpv vbvar p1 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=2 nf=14 ad=8.12 as=9.28 pd=60.06 ps=68.64 ; 3.5 times the reference

* WIRE ESTIMATES
Cwvbn vbn vss 20f
Cwvbc vbc vss 15f
Cwvbvar vbvar vss 10f

.ends vco_bias
