* cp_dc: charge pump output current over 0.5 to 2.8 V, UP alone and DOWN alone, 50 uA reference

.param up_on=1 dn_on=0

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u

* logic inputs
vup up 0 {up_on*vdd}
vdn dn 0 {dn_on*vdd}

* The output is swept by a slow ramp in a transient run, 0.2 V/ms. A DC sweep of the extracted
* netlist took about 9 s a point, because in the HSPICE compatibility mode that our runs use
* ngspice searches the whole operating point again at every point; the ramp takes seconds. Its
* displacement current is below 1 nA for the few pF on the output.
vout out 0 pwl(0 0.5 460m 2.8)

xdut vdd vss iref up dn out chargepump

* The mismatch is a difference of two runs, so the currents must converge well below 0.1 %;
* at the default reltol of 1e-3 one point moved by 0.09 % between runs.
.options reltol=1e-6

.control
set wr_singlescale
set wr_vecnames
tran 4m 460m
linearize
wrdata cp_dc_up.txt v(out) i(vout) v(xdut.idle)
alterparam up_on=0
alterparam dn_on=1
reset
tran 4m 460m
linearize
wrdata cp_dc_dn.txt v(out) i(vout) v(xdut.idle)
.endc

.end
