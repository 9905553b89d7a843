* PAIR AND TAIL REPLICAS
* A drawn core's devices are renumbered and split into fingers, so their operating-point values
* can't be read by name, and its inner nets are named as Magic flattens them (xneg_s7). These
* copies of one pair device and one tail unit sit outside the IP,
* biased by the operating point's own node voltages, and give gm7 and the tail's saturation
* voltage. They repeat the sizes in spice/negative_gm.spice.
Erepd repd 0 xdut.tp 0 1
Ereps reps 0 xdut.xcore.xneg_s7 0 1
Erepg repg 0 xdut.taila 0 1
Xrep7 repd repd reps 0 sky130_fd_pr__nfet_01v8_lvt w=48 l=0.3 nf=12 ad=6.96 as=8.12 pd=51.48 ps=60.06
Xrept reps repg 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
