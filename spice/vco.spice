.subckt vco vdd vss en band0 band1 band2 vfine iref outp outn

Xbias vdd vss en iref vbn vbc vbvar vco_bias
Xladder vdd vss en band0 band1 band2 vbn tp tn vctrl vctrlb vctrlc vctrld taila tailb tailc park vco_band_ladder
Xcore vdd vss vbn vbc vbvar vfine tp tn vctrl vctrlb vctrlc vctrld taila tailb tailc park vco_core
Xbuf vdd vss en tp tn outp outn vco_buffer

* WIRE ESTIMATES
* bias lines run about 150 um from the bias block to the core
Cwvbn vbn vss 25f
Cwvbc vbc vss 25f
Cwvbvar vbvar vss 20f
Cwtaila taila vss 15f
Cwtailb tailb vss 15f
Cwtailc tailc vss 15f
* tank and control lines between the core and the buffer and ladder
Cwtp tp vss 12f
Cwtn tn vss 12f
Cwctl vctrl vss 5f
Cwctlb vctrlb vss 5f
Cwctlc vctrlc vss 5f
Cwctld vctrld vss 5f

.ends vco
