RC pulse for the wrdata reader tests
* Writes wrdata_rc_pulse.txt beside it, which is committed as generated: ngspice -b wrdata_rc_pulse.cir
.option noinit
v1 a 0 pulse(0 1.8 1n 50p 50p 2n 4n)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p 10n
wrdata wrdata_rc_pulse.txt v(a) v(b) i(v1)
quit
.endc
.end
