* RC step: the 10-90 % rise is RC ln 9 = 2.197 ns for 1 kOhm and 1 pF
vin in 0 pwl(0 0 1n 0 1.001n 1)
r1 in out 1k
c1 out 0 1p
.tran 5p 12n 0 5p
.meas tran t_rc trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
.meas tran q_in integ i(vin) from=0.5n to=12n
