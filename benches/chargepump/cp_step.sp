* cp_step: charge pump switching, 200 ns UP and DOWN pulses into an output held at 0.5 V, VDD/2 and 2.8 V

* output level: 0.5 V, VDD/2 or 2.8 V for held = 0, 1 or 2
.param held=0

* supply and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u

* logic inputs, UP then DOWN in every 1 us period, 200 ns wide at half swing
vup up 0 pulse(0 {vdd} 100n 1n 1n 199n 1u)
vdn dn 0 pulse(0 {vdd} 600n 1n 1n 199n 1u)

* The output is held by an ideal source, so i(vout) carries all the charge the pump moves,
* switching charge included. The post script integrates it over the last period of each run.
vout out 0 {held==1 ? vdd/2 : held==2 ? 2.8 : 0.5}

xdut vdd vss iref up dn out chargepump

* The mismatch is a difference of two 10 pC charges. Against a run of the extracted netlist at
* reltol=1e-6 (tt, 3.3 V), the default reltol moved it by up to 0.08 % and put the worst level at
* VDD/2 instead of 0.5 V. At 1e-4 it moves by 0.02 % and the run takes 1.5 times as long as at
* the default, and 1e-6 takes 1.9 times as long again.
.options reltol=1e-4

* The 5 ns step also caps the time step. At 20 ns the mismatch at 2.8 V moved by 0.05 %.
*
* The mismatch of the first period after the operating point was up to 0.2 % off, and that of
* the second agreed with the third within 0.005 % (extracted, tt, 3.3 V), so two periods do at
* 0.5 V and VDD/2. At 2.8 V out and 2.97 V, vtrim drifts by 1.3 mV once the pump switches, with
* a time constant of about 6 us, and the mismatch there rose from 0.22 % after three periods
* to 0.31 % after 16 and 0.33 % after 40 (schematic, ss_hot). That run takes 16 periods.
.control
set wr_singlescale
set wr_vecnames
tran 5n 2u
wrdata cp_step_low.txt v(out) i(vout) v(xdut.idle)
alterparam held=1
reset
tran 5n 2u
wrdata cp_step_mid.txt v(out) i(vout) v(xdut.idle)
alterparam held=2
reset
tran 5n 16u
wrdata cp_step_high.txt v(out) i(vout) v(xdut.idle)
.endc

.end
