* inverter pulled low through 1 kohm, the current it sinks

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 {vdd}
rload vdd out 1k
xdut in out vdd vss inv

.control
op
let isink_ma = (v(vdd) - v(out)) / 1k * 1e3
print isink_ma
.endc

.end
