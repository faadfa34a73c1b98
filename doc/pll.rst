Charge-pump PLL
===============

The PLL makes the 1 GHz clock of a half-rate 2 Gb/s data path from a 125 MHz reference, so it
divides by 8. It closes a loop around the charge pump of the first release (``doc/chargepump.rst``),
and every cell runs from the driver's supply of 2.97 to 3.63 V with thick-oxide devices only.
The limits are in ``signoff/pll.limits.toml`` and the cells are judged by ``signoff run
signoff/pll.toml``. So far the bias cell is built and the VCO is drawn as a schematic. The VCO's
layout, the PFD, the divider, the loop filter and the top cell follow, and their rows stand on
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Port of ``pll``
     - Direction
     - Description
   * - ``ref``
     - input
     - 125 MHz reference, 0 to VDD
   * - ``reset``
     - input
     - high holds the PFD and the divider and presets ``vctrl``
   * - ``clk``
     - output
     - 1 GHz, 0 to VDD, drives 50 fF
   * - ``vctrl``
     - output
     - the control voltage, for observation only
   * - ``vdd``, ``vss``
     - supply
     - 3.3 V ±10 % and ground

Bias
----

``bias`` gives the 50 uA that the charge pump takes at ``iref`` and a second 50 uA for the VCO. It
is a beta multiplier: an NMOS of one finger and one of eight (5 um by 2 um each), the wide one over
a 4.4 um ``sky130_fd_pr__res_xhigh_po_1p41`` resistor, under a PMOS mirror of 16 fingers of 5 um
by 4 um. Two more copies of the mirror's PMOS source ``iref_cp`` and ``iref_vco``. The current of a
beta multiplier rises with temperature, while signoff's hot corner also takes the resistor's high
model and its cold corner the low one, so the two effects partly cancel.

A beta multiplier also has a stable state with no current at all. The start-up branch senses the
NMOS diode's gate: while it is low, a weak pull-down (0.42 um by 8 um) draws current from the PMOS
diode and starts the loop, and once the reference runs, the sense device turns the pull-down off.
The pull-down is weak so that it can not hold the loop away from its own operating point.

The cell is written as plain SPICE (``src/shunt_tiles/pll/bias.py``), because the project's Hdl21
generators bind no resistor of the kit. Its layout (``src/shunt_tiles/pll/layout_bias.py``) places
the devices as ``mos`` tiles in rows and wires them on met3 tracks and met4 trunks, the way the
charge pump is wired, with the resistor drawn in a row of its own outside the thick-oxide marker.
It is 21,580 um2.

The ``bias_start`` bench ramps the supply from 0 to VDD in 1 us from an all-zero state, loads both
outputs with 1.2 V, where the pump's ``iref`` sits, and runs for 10 us. Its post script
(``src/shunt_tiles/pll/bias_start.py``) takes the final current as the mean over the last
microsecond and ``start_us`` as the time after which both outputs stay within 10 % of it. A
reference that never starts reads the end of the run, 10 us, so the row fails there rather than
printing nothing.

The figures below are from ``signoff run signoff/pll.toml`` on commit feb9607, on the RC
extraction of the layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``start_us`` at 2.97 / 3.3 / 3.63 V
     - ``iref_ua`` at 2.97 / 3.3 / 3.63 V
   * - tt
     - 1.27 / 1.16 / 1.08
     - 49.3 / 50.1 / 50.8
   * - ss_hot
     - 1.37 / 1.24 / 1.15
     - 55.3 / 56.1 / 56.9
   * - ff_cold
     - 1.15 / 1.06 / 0.98
     - 44.6 / 45.3 / 46.0
   * - sf
     - 1.37 / 1.25 / 1.17
     - 48.9 / 49.7 / 50.4
   * - fs
     - 1.22 / 1.12 / 1.04
     - 49.7 / 50.5 / 51.3

The ``bias_start`` row (5 us) is met at every point, the worst at 1.37 us. At signoff's points the
current lies within 12 % of 50 uA, 14 % high at ss_hot and 3.63 V. Those corners pair 100 C with
the resistor's high model and -40 C with its low one. At 100 C with the typical or low model, or
at -40 C with the typical or high one, the current lies far outside these figures. At ss, 100 C,
2.97 V with the low model the charge pump fed from this cell misses its 2 % mismatch row at the
2.8 V end, and at ff, 100 C, 3.63 V with the low model the VCO's schematic fed from it runs above
0.9 GHz with ``vctrl`` at 0.6 V. No row holds the current itself.

The fault ``bias_without_start_up`` (``tests/faults/remove_bias_start_up.patch``) removes the
start-up branch from both views. In the same signoff run its ``bias_start`` row failed. Without the
start-up branch the extracted layout still starts by itself at some points. When the fault was
tried on that layout before this run, three points never started and three started after 5 us,
while the other nine started in time. We think the wiring capacitance on the PMOS gate couples
the loop up during the ramp, but that has not been checked.

VCO
---

``vco`` turns ``vctrl`` into a current with an NMOS of 2 um by 4 um, adds a floor of 8.3 uA that it
mirrors from the bias cell's ``iref_vco``, and feeds that current through a PMOS diode and an NMOS
diode whose mirrors (12 fingers each) make the starved supply rails of a single-ended three-stage
ring (4 um NMOS, 8 um PMOS). A replica stage drives a 50 fF coupling capacitor (the kit's
``cap_mim_m3_1``) into a slicer, whose input a transmission gate from ``clk`` holds at the
slicer's own switching point, and a tapered buffer gives ``clk`` rail to rail into 50 fF. The
coupling capacitor and the self-biased slicer are the duty-cycle corrector: a starved ring rises and
falls at different rates, and without them the duty cycle at 1 GHz is 57 to 67 %, and ``clk``
does not reach the rails at 0.6 V at ff and fs, 3.63 V. The cell is plain SPICE
(``src/shunt_tiles/pll/vco.py``), because it uses the kit's MIM capacitor.

The ring was chosen by a short study on the schematic, at the slow end (ss, 100 C, 2.97 V with
``vctrl`` at 2.7 V, aiming at 1.3 GHz before layout) and at the fast end (ff, -40 C, 3.63 V with
``vctrl`` at 0.6 V, at most 0.9 GHz and still oscillating).

.. list-table::
   :header-rows: 1

   * - Ring
     - Slow end (GHz)
     - Fast end (GHz)
   * - two pseudo-differential stages, cross-coupled latches 0.25 to 0.5 of the inverters
     - stops
     - stops
   * - the same with latches 0.7 of the inverters
     - 1.158
     - stops
   * - three single-ended stages, each inverter starved on its own
     - 1.45
     - 1.54
   * - three single-ended stages on starved rails (chosen, as finally sized)
     - 1.403
     - 0.668

The two-stage pseudo-differential ring either stops or does not reach 1.3 GHz, and a ring whose
inverters are starved one by one stays over 0.9 GHz at the fast end, so the three-stage ring runs
between two starved rails that all its stages share. With 3 fF more on each ring node at the slow
end, a first sizing lost 16 % of its frequency, so the ring and the rail mirrors were made twice as
wide, and the chosen ring gives 1.278 GHz with those 3 fF. The layout must still show that.

The ``vco`` bench (``benches/pll/vco.sp``) runs ``vctrl`` at 0.6 V and at 2.7 V, then bisects for
the ``vctrl`` that gives 1 GHz in a fixed number of steps and runs 50 mV either side of it. Its post
script (``src/shunt_tiles/pll/vco_post.py``) takes each frequency from the crossings of ``clk``
at VDD/2 over the settled part of each run and prints ``f_low_ghz``, ``f_high_ghz``,
``vctrl_1ghz_v``, ``kvco_ghz_v`` and ``duty_pct``. One run takes 12.5 s on the schematic.

The figures below are from ``signoff run signoff/pll.toml`` on commit da8b630, on the schematic,
because the VCO is not laid out yet. Each cell gives the figure at 2.97 / 3.3 / 3.63 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``f_low_ghz`` (at most 0.9)
     - ``f_high_ghz`` (at least 1.1)
     - ``kvco_ghz_v`` (0.25 to 1.5)
   * - tt
     - 0.599 / 0.633 / 0.663
     - 1.745 / 1.930 / 2.075
     - 0.856 / 0.843 / 0.828
   * - ss_hot
     - 0.578 / 0.609 / 0.638
     - 1.403 / 1.548 / 1.662
     - 0.621 / 0.652 / 0.653
   * - ff_cold
     - 0.599 / 0.633 / 0.668
     - 2.206 / 2.440 / 2.625
     - 1.147 / 1.192 / 1.256
   * - sf
     - 0.596 / 0.628 / 0.656
     - 1.769 / 1.966 / 2.121
     - 0.868 / 0.857 / 0.859
   * - fs
     - 0.594 / 0.629 / 0.661
     - 1.713 / 1.888 / 2.025
     - 0.846 / 0.834 / 0.816

Every row is met on the schematic. The duty cycle at 1 GHz lay between 49.4 and 50.8 % at every
point. The rows themselves stay on ``signoff/pending`` until the VCO is laid out, which waits for a
tile of the MIM capacitor, and the ring needs ``mos`` tiles rather than ``inverter`` tiles,
because the ring's sources sit on the starved rails and the inverter tile ties each body to its
source. The plot of frequency against ``vctrl`` is not made yet.

Run time of a lock-length run
-----------------------------

The lock bench of part 3 must stay under 15 minutes a run, so one run of its length was timed
before the bench is fixed. ``src/shunt_tiles/pll/lock_timing.py`` runs the charge pump's
capacitance-only extraction beside a five-stage ring of unit inverters that stands in for the VCO
and takes a step on its control voltage, at tt, 3.3 V, for 1.3 us with a 5 ps maximum step and KLU.
The extracted VCO and bias cell were not in it, because the VCO is not laid out yet.

``python -m shunt_tiles.merge IN OUT`` merges the extraction's exactly parallel MOS devices: the
same model, W and L on the same four nodes, with drain and source allowed to exchange because the
kit's thick-oxide models are symmetric, into one instance whose m is the sum and whose junction
areas and perimeters are the averages. It took the pump's capacitance-only extraction from 461
devices to 63 (97 without the exchange of drain and source). On an RC extraction it merges nothing,
because every terminal lands on its own piece of net. ``tests/test_merge.py`` holds merged and
unmerged netlists to one another on the pump's output current at 1.65 V (equal to 1e-9) and on its
output after 50 ns of UP pulses (0.024 % apart).

.. list-table::
   :header-rows: 1

   * - Run
     - CPU time
     - Wall time
   * - merged, 100 ns
     - 28.1 s
     - 62.9 s
   * - unmerged, 100 ns
     - 135.1 s
     - 218.1 s
   * - merged, 1.3 us
     - 203.1 s
     - 283.0 s
   * - unmerged, 1.3 us
     - 1378.8 s
     - 1452.1 s

The runs shared their cores with other work, so the CPU times are the better guide. Merged, the
lock-length run takes under 4 minutes, well inside the 15 minutes of the bench, and merged and
unmerged runs agree on the ring's period (1.11796 against 1.11798 ns) and on the filter's voltage
at the end (1.28361 V both).

Averaging the perimeters is not exact in every case. The kit's BSIM4 model takes the gate width off
every perimeter that is not zero, so where Magic gives a shared diffusion's perimeter to one
finger and zero to the others, the merge loses some sidewall (about 15 of 165 um on two devices
of the pump's amplifiers). The agreement above includes that loss. The timing run also showed the
filter falling from 1.65 to 1.28 V over 1.3 us with UP and DOWN pulses of 1 ns every 8 ns, about
46 fC a period. That has not been looked into yet, and it belongs to the ``cp_charge`` row of
part 2.
