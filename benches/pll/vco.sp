* vco: frequency at vctrl 0.6 and 2.7 V, the vctrl that gives 1 GHz, and the gain 50 mV either side

.param vc=0.6

* supply, reference and control
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u
vctrl vctrl 0 {vc}

xdut vdd vss vctrl iref clk vco
cload clk 0 50f

* Each run starts from the operating point and leaves out its first 15 ns, while the ring starts
* and the slicer's mean settles. On the schematic the two halves of the written 15 ns gave the
* same frequency and duty cycle to within 0.1 % at ss_hot, ff_cold and fs.
.control
set wr_singlescale
set wr_vecnames

* ends of the control range
alterparam vc=0.6
reset
tran 5p 30n 15n
linearize
wrdata vco_low.txt v(clk) v(vctrl)
alterparam vc=2.7
reset
tran 5p 30n 15n
linearize
wrdata vco_high.txt v(clk) v(vctrl)

* Bisection for 1 GHz, six steps of the 2.1 V range leave a 33 mV bracket. The bounds are
* kept in variables, because each run's vectors go with its plot.
set low = 0.6
set high = 2.7
let step = 0
set step = 0
while $step < 6
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vc = $middle
  reset
  tran 5p 25n 15n
  let half = v(vdd)[0] / 2
  meas tran first when v(clk)=$&half rise=1
  meas tran last when v(clk)=$&half rise=6
  if (last - first) < 5n
    set high = $middle
  else
    set low = $middle
  end
  let step = $step + 1
  set step = "$&step"
end

* centre of the bracket and 50 mV either side
let centre = ($low + $high) / 2
let below = centre - 0.05
let above = centre + 0.05
set centre = "$&centre"
set below = "$&below"
set above = "$&above"
alterparam vc = $below
reset
tran 5p 30n 15n
linearize
wrdata vco_below.txt v(clk) v(vctrl)
alterparam vc = $centre
reset
tran 5p 30n 15n
linearize
wrdata vco_centre.txt v(clk) v(vctrl)
alterparam vc = $above
reset
tran 5p 30n 15n
linearize
wrdata vco_above.txt v(clk) v(vctrl)
.endc

.end
