* edges: driver into 300 fF, 1 Gb/s square wave through a stated thick-oxide source inverter
* Generated from the sizes file by `python -m shunt_tiles.driver.edges SIZES benches/driver/edges.sp`; edit the generator, not this file.

* supplies, each stage of the bench on its own source
vdd vdd 0 {vdd}
vss vss 0 0
vsrc vsrc 0 {vdd}

* 1010 at 1 Gb/s with 50 ps ramps, inverted once by the source
vstim stim 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)

* source: the logic that feeds the driver, a thick-oxide inverter of 1 um / 2.6 um;
* vcin measures the charge that the driver's input draws
xsn src stim 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xsp src stim vsrc vsrc sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=0.5
vcin src in 0

xdut in out vdd vss driver
cload out 0 300f

* 5 ps maximum step; against 1 ps it moved the edges at ss_hot, 2.97 V by 0.1 ps
.tran 5p 7n 0 5p

* second rising and falling edge, one period after start-up
.meas tran rise_s trig v(out) val={0.1*vdd} rise=2 targ v(out) val={0.9*vdd} rise=2
.meas tran fall_s trig v(out) val={0.9*vdd} fall=2 targ v(out) val={0.1*vdd} fall=2
.meas tran delay_rise_s trig v(in) val={0.5*vdd} rise=2 targ v(out) val={0.5*vdd} rise=2
.meas tran delay_fall_s trig v(in) val={0.5*vdd} fall=2 targ v(out) val={0.5*vdd} fall=2

* input charge over one whole rising edge of in (source output), as a capacitance
.meas tran q_in integ i(vcin) from=3.95n to=4.95n
.meas tran t_rise_ps param='rise_s*1e12'
.meas tran t_fall_ps param='fall_s*1e12'
.meas tran t_delay_ps param='max(delay_rise_s, delay_fall_s)*1e12'
.meas tran c_in_ff param='q_in/vdd*1e15'

.end
