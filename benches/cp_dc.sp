* cp_dc: charge pump output current over 0.5 to 2.8 V, UP alone and DOWN alone, 50 uA reference

.param up_on=1 dn_on=0

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u

* logic inputs
vup up 0 {up_on*vdd}
vdn dn 0 {dn_on*vdd}

* the output, held by the swept source
vout out 0 {vdd/2}

xdut vdd vss iref up dn out chargepump

* The mismatch is a difference of two runs, so the currents must converge well below 0.1 %;
* at the default reltol of 1e-3 one point moved by 0.09 % between runs.
.options reltol=1e-6

* In the HSPICE compatibility mode that our runs use, ngspice searches the whole operating
* point again at every sweep point (about 0.1 s each here), so the step is 20 mV.
.control
set wr_singlescale
set wr_vecnames
dc vout 0.5 2.8 0.02
wrdata cp_dc_up.txt i(vout) v(xdut.idle)
alterparam up_on=0
alterparam dn_on=1
reset
dc vout 0.5 2.8 0.02
wrdata cp_dc_dn.txt i(vout) v(xdut.idle)
.endc

.end
