.subckt vco_band_ladder vdd vss en band0 band1 band2 vbn tp tn vctrl vctrlb vctrlc vctrld taila tailb tailc park

* CODE INVERTERS
XI0p b0n band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0n b0n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1p b1n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1n b1n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2p b2n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n b2n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SEGMENT DECODE
* Segments switch in as a thermometer: b from code 2, c from code 4, d from code 6. The OR and the
* AND are selectors, so no node of the decode is held by a device at the edge of conduction.
Xdb band1 vdd band2 b2n segb vdd vss ladder_mux2
Xdd vss band1 band2 b2n segd vdd vss ladder_mux2
XIbp no12 segb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIbn no12 segb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIdp na12 segd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIdn na12 segd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOW-DENSITY BIAS
* The tail and the gate-node pair's tail run at a fifth of the mirror's density (12/0.5 fingers at
* 10 uA), so they saturate near 60 mV at ss_cold. 100 uA into the diode charges the tail's gates
* within the start-up budget. The PMOS mirror is on 4/2 fingers, whose V_SG leaves the vbn copies
* more drain at 1.62 V than 4/4 did, with half the gate area on pl.
* Two series devices of vbn's own 4/1 finger, since a copy at another length would
* follow the core sinks' current only as far as the two thresholds agree
XMnl pl vbn nl vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMnl2 nl vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMpl pl pl vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XMpm taila pl vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=2 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XMpoffl pl en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdl taila taila vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=10 ad=17.4 as=20.88 pd=122.9 ps=147.5
XMoffl taila enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE SENSE
* 20 kOhm a side loads the tank by 40 kOhm differential, about 3% of its loss, and keeps the
* drop of the feed's mirror error to about 1 mV sigma
XRsp tp vcm vss sky130_fd_pr__res_high_po w=0.35 l=20.5
XRsn tn vcm vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* SENSE FEED
* The PMOS returns the replicas' current into vcm, so only the mirror error flows through the
* sense resistors and the tank-to-vcm drop stays at a few mV instead of I*R of the poly.
* Long devices at low gm/ID keep that error near 2% of the 5 uA.
XMnf pf vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMpd pf pf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMps vcm pf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpoff pf en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REPLICAS
* Two diode stacks of M5's own device (2 um fingers at L = 0.35, each unit in its own well on its
* source, as M5 is) at two current densities. Their source-gate voltages carry M5's threshold,
* and their density ratio of 4.4, not the poly sheet resistance, sets the overdrive span of the taps.
XMa1 a1 ra vcm vcm sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96
XMa2 a2 ra a1 a1 sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96
XMa3 a3 ra a2 a2 sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96
XMa4 a4 ra a3 a3 sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96
XMa5 a5 ra a4 a4 sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96
XMa6 a6 ra a5 a5 sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96
XMa7 a7 ra a6 a6 sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96
XMa8 ra ra a7 a7 sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 nf=22 ad=6.38 as=6.96 pd=50.38 ps=54.96
* The sinks are series-parallel stacks of a 12/1 finger, the tail finger's width at twice its
* length: four deep of two fingers under stack A, whose current sets most taps, and two deep of one
* under stack B, whose node sits lowest and would lose its headroom to a deeper stack. At L = 0.5
* their current rose with the tank common mode, so vctrl lagged the tank as the supply moved.
XMsa1 ra taila sa1 vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMsa2 sa1 taila sa2 vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMsa3 sa2 taila sa3 vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMsa4 sa3 taila vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMb1 b1 rb vcm vcm sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMb2 b2 rb b1 b1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMb3 b3 rb b2 b2 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMb4 b4 rb b3 b3 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMb5 b5 rb b4 b4 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMb6 b6 rb b5 b5 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMb7 b7 rb b6 b6 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMb8 rb rb b7 b7 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMsb1 rb taila sb1 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMsb2 sb1 taila vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* STRING
* Fifteen 10 kOhm steps from ra (lowest overdrive) to rb
XR1 ra t1 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR3 t2 t3 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR4 t3 t4 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR5 t4 t5 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR6 t5 t6 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR7 t6 t7 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR8 t7 t8 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR9 t8 t9 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR10 t9 t10 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR11 t10 t11 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR12 t11 t12 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR13 t12 t13 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR14 t13 t14 vss sky130_fd_pr__res_high_po w=0.35 l=10.6
XR15 t14 rb vss sky130_fd_pr__res_high_po w=0.35 l=10.6

* TAP SELECT
* An 8:1 tree of transmission gates, band0 first. Each code has its own tap, chosen with its
* segments from the tuning runs, so the map steps evenly although the width steps do not.
Xs0 t7 t10 band0 b0n m0 vdd vss ladder_mux2
Xs1 t8 t12 band0 b0n m1 vdd vss ladder_mux2
Xs2 t5 t9 band0 b0n m2 vdd vss ladder_mux2
Xs3 t6 t11 band0 b0n m3 vdd vss ladder_mux2
Xs4 m0 m1 band1 b1n n0 vdd vss ladder_mux2
Xs5 m2 m3 band1 b1n n1 vdd vss ladder_mux2
Xs6 n0 n1 band2 b2n vctrl vdd vss ladder_mux2

* SEGMENT AND TAIL SWITCHES
* An off segment parks its gates on the sensed common mode, where V_GS is zero and its
* capacitance does not move with the supply. An off tail group has its gates at vss.
Xsb vcm vctrl segb no12 vctrlb vdd vss ladder_mux2
Xsc vcm vctrl band2 b2n vctrlc vdd vss ladder_mux2
Xsd vcm vctrl segd na12 vctrld vdd vss ladder_mux2
Xtb vss taila band1 b1n tailb vdd vss ladder_mux2
Xtc vss taila band2 b2n tailc vdd vss ladder_mux2

* PARK LINE
XIkp park b2n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIkn park b2n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* WIRE ESTIMATES
Cwvcm vcm vss 5f
Cwra ra vss 5f
Cwrb rb vss 5f

.ends vco_band_ladder

* Two-input transmission-gate selector: out follows in1 when sel is high, in0 when it is low
.subckt ladder_mux2 in0 in1 sel seln out vdd vss
XT0n in0 seln out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0p in0 sel out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1n in1 sel out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1p in1 seln out vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ladder_mux2
