.subckt vco_core vdd vss vbn vbc vbvar vfine tp tn vctrl vctrlb vctrlc vctrld taila tailb tailc park

Xind vdd vss vbn vbc vctrl vctrlb vctrlc vctrld taila tailb tailc tp tn active_inductor
Xneg vss taila tailb tailc tp tn negative_gm
Xvar vdd vss vbvar vfine park tp tn varactor_pair

.ends vco_core
