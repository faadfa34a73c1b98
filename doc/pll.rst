Charge-pump PLL
===============

The PLL makes the 1 GHz clock of a half-rate 2 Gb/s data path from a 125 MHz reference, so it
divides by 8. It closes a loop around the charge pump of the first release (``doc/chargepump.rst``),
and every cell runs from the driver's supply of 2.97 to 3.63 V with thick-oxide devices only.
The limits are in ``signoff/pll.limits.toml`` and the cells are judged by ``signoff run
signoff/pll.toml``. So far the bias cell is built. The VCO, the PFD, the divider, the loop filter
and the top cell follow, and their rows stand on ``signoff/pending``.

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

The ``bias_start`` row (5 us) is met at every point, the worst at 1.37 us. The current lies within
12 % of 50 uA at every point, 14 % high at ss_hot and 3.63 V. No row holds the current itself, and
the loop of part 2 must take the pump's current as it comes, within these figures.

The fault ``bias_without_start_up`` (``tests/faults/remove_bias_start_up.patch``) removes the
start-up branch from both views. In the same signoff run its ``bias_start`` row failed. Without the
start-up branch the extracted layout still starts by itself at some points. When the fault was
tried on that layout before this run, three points never started and three started after 5 us,
while the other nine started in time. We think the wiring capacitance on the PMOS gate couples
the loop up during the ramp, but that has not been checked.
