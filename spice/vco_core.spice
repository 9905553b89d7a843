.subckt vco_core vdd vss vbn vbc vbvar vfine tp tn vctrl vctrlb vctrlc vctrld taila tailb tailc park

Xind vdd vss vbn vbc vctrl vctrlb vctrlc vctrld taila tailb tailc tp tn active_inductor
Xneg vss taila tailb tailc tp tn negative_gm
Xvar vdd vss vbvar vfine park tp tn varactor_pair

* WIRE ESTIMATES
* tank routing between the three parts and out to the buffer and ladder
Cwtp tp vss 12f
Cwtn tn vss 12f
Cwctl vctrl vss 5f
Cwctlb vctrlb vss 5f
Cwctlc vctrlc vss 5f
Cwctld vctrld vss 5f

.ends vco_core
