.subckt vco_band_ladder vdd vss en band0 band1 band2 vbn tp tn vctrl vctrl2

* CODE INVERTERS
XI0p b0n band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI0n b0n band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1p b1n band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1n b1n band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2p b2n band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n b2n band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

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
* Two diode stacks of M5's own device (L = 1, each unit in its own well on its source, as M5 is)
* at two current densities. Their source-gate voltages carry M5's threshold, and their
* overdrives are the band-0 and band-3 overdrives of M5, set by a density ratio near 2.5 and
* not by the poly sheet resistance.
XMa1 a1 ra vcm vcm sky130_fd_pr__pfet_01v8_lvt w=22 l=1 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
XMa2 a2 ra a1 a1 sky130_fd_pr__pfet_01v8_lvt w=22 l=1 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
XMa3 a3 ra a2 a2 sky130_fd_pr__pfet_01v8_lvt w=22 l=1 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
XMa4 ra ra a3 a3 sky130_fd_pr__pfet_01v8_lvt w=22 l=1 nf=4 ad=3.19 as=4.785 pd=23.16 ps=34.74
XMsa ra vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb1 b1 rb vcm vcm sky130_fd_pr__pfet_01v8_lvt w=11 l=1 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
XMb2 b2 rb b1 b1 sky130_fd_pr__pfet_01v8_lvt w=11 l=1 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
XMb3 b3 rb b2 b2 sky130_fd_pr__pfet_01v8_lvt w=11 l=1 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
XMb4 b4 rb b3 b3 sky130_fd_pr__pfet_01v8_lvt w=11 l=1 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
XMb5 rb rb b4 b4 sky130_fd_pr__pfet_01v8_lvt w=11 l=1 nf=2 ad=1.595 as=3.19 pd=11.58 ps=23.16
XMsb rb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* STRING
* Taps split the span between the replicas. 150 kOhm draws a tenth of a replica's current.
XR1 ra t1 vss sky130_fd_pr__res_high_po w=0.35 l=53
XR2 t1 t2 vss sky130_fd_pr__res_high_po w=0.35 l=53
XR3 t2 rb vss sky130_fd_pr__res_high_po w=0.35 l=53

* TAP SELECT
* band0 picks within a pair and band1 between pairs. Code 0 takes the top tap, the lowest overdrive.
XT0n ra b0n m01 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT0p ra band0 m01 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1n t1 band0 m01 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT1p t1 b0n m01 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2n t2 b0n m23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2p t2 band0 m23 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3n rb band0 m23 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT3p rb b0n m23 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTan m01 b1n vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTap m01 band1 vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTbn m23 band1 vctrl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTbp m23 b1n vctrl vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SECOND SEGMENT
* band2 passes vctrl to the second segment, else parks its gates on the sensed common mode.
* Parked at vdd instead, the off segment's gates accumulate and load the tank with a
* capacitance that grows as vdd falls, which bent the band 3 to 4 step at ss_cold.
XTsn vctrl band2 vctrl2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTsp vctrl b2n vctrl2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XToffn vcm b2n vctrl2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XToffp vcm band2 vctrl2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
Cwvcm vcm vss 5f
Cwra ra vss 5f
Cwrb rb vss 5f
Cwm01 m01 vss 3f
Cwm23 m23 vss 3f

.ends vco_band_ladder
