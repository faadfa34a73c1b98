* bias_start: supply ramp from 0 to VDD in 1 us from an all-zero state, both outputs into 1.2 V

* supply
vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0

* The loads stand for the pump's iref near 1.2 V and ramp with the supply, because a fixed
* 1.2 V at time zero would forward the output drains into an unpowered well.
vcp cp 0 pwl(0 0 1u 1.2)
vvco vco 0 pwl(0 0 1u 1.2)

xdut vdd vss cp vco bias

.control
set wr_singlescale
set wr_vecnames
* uic starts every node at 0 V, the all-zero state the start-up branch must leave
tran 5n 10u uic
linearize
wrdata bias_start.txt i(vcp) i(vvco)
.endc

.end
