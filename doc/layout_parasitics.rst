What the layout adds to the driver
==================================

The plan budgeted 6 to 10 % of the transition and about 7 % of the energy for extraction. The
first extracted driver took more than that, so we measured where the extra comes from, put it
into the sizing model, and sized the chain again against the real layout. The result has six
stages instead of four. It meets both transition rows after extraction at every corner, and it
draws more than the 3.0 pJ per bit that the energy row allows.

Extraction against the pre-layout model
---------------------------------------

The first sizing held 180 ps before layout, with junction areas from the tile geometry and 20 fF
of output wire. Its chain (fingers 2, 4, 12 and 24) gave these figures at ss, 100 C, 2.97 V in
signoff's ``edges`` bench, run with ``signoff sim signoff/driver.toml edges --corner ss_hot --at
vdd=2.97`` on the layout of commit 1098f52. The capacitance-only row is the same command with
``parasitics = "c"`` on the layout of commit b6878bb, before the gate buses were made shorter.
The energy is one PRBS7 period at tt, 27 C, 3.63 V, from the sizing code's own energy bench run
on the extracted netlist and on its model.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Rise (ps)
     - Fall (ps)
     - Input (fF)
     - Energy (pJ)
   * - pre-layout model of the first sizing
     - 179.5
     - 178.6
     - 13.1
     - 2.78
   * - extracted, capacitance only
     - 195.7
     - 193.6
     -
     -
   * - extracted, resistance and capacitance
     - 208.4
     - 205.1
     - 18.5
     - 3.11
   * - layout-aware model (``sizing/parasitics.py``)
     - 208.9
     - 204.4
     - 18.7
     - 3.11

Two things make up the difference. Magic gives every licon on thick-oxide diffusion 185 ohm
(N+) or 585 ohm (P+), and every source and drain strip has one column of licons, so each finger
carries a few ohms of contact resistance in series. The wiring adds about 0.74 fF per finger to
the net that drives a stage, 0.52 fF per finger to the stage's output and 0.36 fF per finger
between them. Most of it lies along the fingers, between the gate poly and the source and drain
li and met1, so it grows with the finger count and not with the wire length. The constants are
fitted by ``python -m shunt_tiles.driver.sizing.extraction build/extracted/driver.spice``, and the model
follows the extraction within 1 % on the edges and 0.1 % on the energy.

Layout changes tried
--------------------

Before changing the sizing we tried to take the parasitics out of the layout. Each change was a
one-off run of the same ``edges`` command on a modified copy of the layout code at commit
b6878bb, with the first sizing's chain, and only the change to the gate buses was kept.

.. list-table::
   :header-rows: 1

   * - Change
     - Rise / fall (ps)
     - Kept
   * - none (reference)
     - 208.9 / 205.5
     -
   * - rails 2.0 um instead of 1.2 um
     - 207.7 / 204.5
     - no, 1 ps for a taller cell
   * - gate buses only as tall as their contacts
     - 208.4 / 205.1
     - yes
   * - met2 over every drain finger, with a via column along it
     - 211.2 / 207.8
     - no, the met2 adds more capacitance than it saves resistance
   * - output bus split into two rails with drain stubs over the middle band
     - 208.6 / 205.3
     - no, the coupling to the gate is along the fingers, not under the bus
   * - fingers up to 8 um, half as many
     - 207.5 / 201.1
     - no, the set maximum finger width is 4 um

Sizing against the layout
-------------------------

With the parasitics in the model the search holds the output edges at 194 ps, 3 % under the
specification's limit, together with every inner node within 0.6 of a bit, a single 500 ps
pulse, and an input of at most 18 fF. No four-stage chain holds all of these. The input bound
forces early efforts of 2.6 or more, and those chains leave the inner nodes at 370 ps. Six
stages hold them all. The search's best chain of each stage count, from ``build/driver/sizing.json``
at commit 1b5a383:

.. list-table::
   :header-rows: 1

   * - Stages
     - NMOS width by stage (um)
     - Rise / fall (ps)
     - Inner (ps)
     - Input (fF)
     - Energy (pJ)
     - Holds the limits
   * - 4
     - 1.8, 5.4, 16.3, 35.9
     - 198.7 / 194.1
     - 370.3
     - 16.7
     - 3.27
     - no (edges, inner nodes, pulse width)
   * - 6
     - 1.15, 2.3, 4.6, 9.2, 18.3, 33.1
     - 192.9 / 192.2
     - 275.5
     - 11.3
     - 3.72
     - yes, energy aside

The six-stage chain is laid out. After extraction its rise is 194.0 ps and its fall 193.5 ps at
ss_hot and 2.97 V, the worst of the 15 corner and supply points, and its input draws 12.3 fF at
worst (``signoff run signoff/driver.toml`` at commit e85b213).

The energy row
--------------

The model puts the six-stage chain at 3.72 pJ per PRBS7 bit at tt and 3.63 V, 24 % over the
limit, and no chain that holds the transition and inner-node limits comes under 3.0 pJ in it.
The row itself is measured by the ``prbs`` bench, which is not written yet, so it stays on
``signoff/pending``, and ``tests/test_sizing.py`` keeps the energy case as the listed miss
``misses:sizing-energy``. Closing it needs a change to the plan, for example separate predrivers
for the output PMOS and NMOS to cut the crowbar current, NMOS and PMOS with their own finger
counts, or a larger set maximum finger width. Each of these changes the architecture and goes
through the same review as the plan did.
