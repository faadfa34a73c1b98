* cp_loop: replica amplifier and idle buffer following 50 mV steps of the output, UP on

.param which=1 dv=50m
.param level={which == 1 ? 0.5 : which == 2 ? vdd/2 : 2.8}
.param low={min(max(level - dv/2, 0.5), 2.8 - dv)}

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u

* UP into the output, DOWN to the idle node
vup up 0 {vdd}
vdn dn 0 0

* The step stays inside 0.5 to 2.8 V: 0.5 to 0.55 V, VDD/2 -/+ 25 mV and 2.75 to 2.8 V, up and
* back. Each is held 60 us, because at ss, 2.97 V and 2.8 V the UP device is in triode and the
* replica loop took over 30 us to settle in our runs of the RC extraction.
vout out 0 pwl(0 {low} 1u {low} 1.001u {low + dv} 61u {low + dv} 61.001u {low} 121u {low})

xdut vdd vss iref up dn out chargepump

* The time step may grow to 1 us, so that the long holds cost few points on the RC extraction.
* At the default tolerances that put the overshoot 20 to 140 % above a run with a fixed step of
* 1 ns; with these it came within 1 % of such a run on the schematic, and within 0.3 % of one
* with 2 ns steps on the extraction.
.options reltol=1e-6 trtol=1

.control
set wr_singlescale
set wr_vecnames
tran 10n 121u 0 1u
linearize
wrdata cp_loop_low.txt v(out) v(xdut.x) v(xdut.idle) v(xdut.vtrim)
alterparam which=2
reset
tran 10n 121u 0 1u
linearize
wrdata cp_loop_mid.txt v(out) v(xdut.x) v(xdut.idle) v(xdut.vtrim)
alterparam which=3
reset
tran 10n 121u 0 1u
linearize
wrdata cp_loop_high.txt v(out) v(xdut.x) v(xdut.idle) v(xdut.vtrim)
.endc

.end
