* RC step with an instance of a subcircuit that no library defines
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
xbad out 0 0 0 nokit_nfet w=1 l=0.5
.tran 5p 12n 0 5p
.meas tran t_rc trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
