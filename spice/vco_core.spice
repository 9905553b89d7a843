.subckt vco_core vdd vss vbn vbc vbvar vctrl vctrl2 vfine tp tn

Xind vdd vss vbn vbc vctrl vctrl2 tp tn active_inductor
Xneg vss vbn vbc tp tn negative_gm
Xvar vss vbvar vfine tp tn varactor_pair

* WIRE ESTIMATES
* tank routing between the three parts and out to the buffer and ladder
Cwtp tp vss 12f
Cwtn tn vss 12f
Cwctl vctrl vss 5f
Cwctl2 vctrl2 vss 5f

.ends vco_core
