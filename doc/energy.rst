Energy per bit
==============

Every net of an inverter chain swings from rail to rail, and its capacitance is charged from the
supply once for each rising edge of the data. PRBS7 rises 32 times in its 127 bits, so a chain
draws 32/127 of C VDD^2 per bit for each net, and the 300 fF load alone takes 1.00 pJ at
3.63 V. The energy row allows 3.0 pJ per bit at every corner and supply, which leaves 2.0 pJ,
about 600 fF of switched capacitance at 3.63 V, for the gates, drains, wiring and couplings of
the whole chain.

The row is hard because the chain is sized at the other end of the corners. The output edges must
stay under 200 ps into 300 fF at ss, 100 C, 2.97 V. Every chain we have sized for that has an output
stage of over 30 um of NMOS and nearly 90 um of PMOS or more, with over 200 fF of gate, and the
stages that drive it must hold the PRBS7 eye at the same corner, so they can not taper away fast.
The energy, on the other hand, is highest at 3.63 V, where VDD^2 is 1.49 times that at 2.97 V, and
at ff, -40 C, where the gates hold the most charge per um and the crowbar current is largest.

Where the energy goes
---------------------

We split the energy of a model chain with ``python -m shunt_tiles.driver.sizing.breakdown``. It runs the
``prbs`` bench of the sizing search (the same stimulus, source inverter and windows as signoff's
``prbs`` deck) with each stage on its own supply and an ammeter on every gate resistor, drain
resistor and capacitor of the layout-aware model. A stage's rise lasts from its input falling
through 90 % of VDD until the input rises through 10 %, and each part below is charge that a
supply delivers, at VDD. The parts add up to the supply's energy by Kirchhoff's law, and with the
input's energy they match the plain bench within 2 % (``tests/test_breakdown.py``).

.. list-table::
   :header-rows: 1

   * - Row
     - Charge counted
   * - load
     - into the 300 fF while the output rises
   * - gates of the output stage
     - into its gates through their resistors while the stage before rises, and from its own
       supply into its PMOS gate while its input falls
   * - gates of the earlier stages
     - the same for the other stages, the first one's input charge left to the input row
   * - drains
     - into each NMOS drain, less its channel current, while its stage's output rises, and what
       each supply gives while the output falls, which charges the PMOS drain through the n-well
   * - wiring
     - into the wiring to the rails of each inner net and the output while the net rises
   * - input-output coupling
     - into the couplings on each inner net and the output while the net rises, which swing by 2 VDD
   * - crowbar
     - the NMOS's forward channel current while its stage's output rises
   * - Miller part
     - the negative part of each supply's current, and the NMOS's reverse channel current while
       its stage's output rises, when the falling input kicks the output below ground
   * - input
     - drawn from the source inverter by the chain's input, as the ``prbs`` bench counts it

A PMOS gate is charged from both sides. The stage before charges it as the input rises, and the
stage's own supply charges it again through the channel as the input falls, and only part of the
first charge comes back to the supply. So the gate rows are larger than the gate capacitance
alone would give, and the Miller row takes back what returns.

The same command also gives a second figure, the sum over the nets of C VDD^2 times 32/127. Each
net's capacitance is its wiring from the model's constants, the drains that drive it and the gates
it drives from the per-um figures of a calibration run at the same corner, the load at the output,
and twice each coupling on it. That sum counts each gate once, so it falls short of the simulated
energy by the second PMOS gate charge less its return and by the crowbar.

Attempt 1
---------

The first attempt is the six-stage chain of commit e85b213. Each stage gives its NMOS the finger
count of its PMOS.

.. list-table::
   :header-rows: 1

   * - Stage
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - fingers, NMOS and PMOS
     - 1
     - 2
     - 4
     - 8
     - 14
     - 24
   * - NMOS finger (um)
     - 1.15
     - 1.15
     - 1.15
     - 1.15
     - 1.31
     - 1.38
   * - PMOS finger (um)
     - 3.245
     - 3.245
     - 3.245
     - 3.245
     - 3.71
     - 3.895

In the model its energy splits as below at 3.63 V. The model's wiring constants are today's, not
those of commit e85b213. The tt column is ``python -m shunt_tiles.driver.sizing.breakdown --corner tt
--temp 27 --vdd 3.63 --folder build/breakdown/tt`` with ``--stage 1 1.15 1 3.245 --stage 2 1.15 2
3.245 --stage 4 1.15 4 3.245 --stage 8 1.15 8 3.245 --stage 14 1.31 14 3.71 --stage 24 1.38 24
3.895``, and the ff column is the same with ``--corner ff --temp -40``.

.. list-table::
   :header-rows: 1

   * - Part (pJ per bit)
     - tt, 27 C
     - ff, -40 C
   * - load, 300 fF
     - 1.004
     - 1.003
   * - gates of the output stage
     - 1.168
     - 1.188
   * - gates of the earlier stages
     - 1.213
     - 1.246
   * - drains of every stage
     - 0.339
     - 0.345
   * - wiring
     - 0.266
     - 0.267
   * - input-output coupling
     - 0.259
     - 0.261
   * - crowbar
     - 0.069
     - 0.126
   * - Miller part
     - -0.599
     - -0.622
   * - supply
     - 3.719
     - 3.815
   * - input
     - 0.038
     - 0.039
   * - total
     - 3.757
     - 3.854
   * - carried by the n-wells, held in the parts above
     - 0.210
     - 0.491
   * - sum of C VDD^2 times 32/127
     - 3.331
     - 3.348

The chain draws 2.6 % more at ff than at tt, and the crowbar part nearly doubles. The first four
stages have PMOS fingers of 3.245 um, where the kit's model sends a large current into the n-well
while the PMOS conducts with a high drain voltage (``tests/test_wells.py`` gives a lone finger of
that width 38.6 % of its supply charge through the well at ff, -40 C). The n-wells carry more than
twice as much at ff, and the charge they add at the start of each rise leaves through the NMOS,
which is still on.

After extraction, the same chain was measured with today's ``prbs`` bench. We cloned the repository
at commit e85b213, copied in today's ``benches/driver/prbs.sp``, ``src/shunt_tiles/driver/eye.py`` and
``src/shunt_tiles/driver/prbs.py`` with the ``prbs`` bench entry and ``[spice] options = "klu"`` of
today's ``signoff/driver.toml``, ran ``make all``, and then ran ``signoff sim signoff/driver.toml
prbs --corner tt --at vdd=3.63`` and ``--corner ff_cold --at vdd=3.63``. The sizes file of that
commit holds no analytic energy, which today's post script reads, so we added it from that file's
own calibration before the runs. The analytic figures are not used here.

.. list-table::
   :header-rows: 1

   * - Figure at 3.63 V
     - tt
     - ff_cold
   * - energy per PRBS7 bit (pJ)
     - 3.755
     - 3.852
   * - supply part (pJ)
     - 3.715
     - 3.811
   * - input part (pJ)
     - 0.040
     - 0.041
   * - eye height (% of VDD)
     - 99.988
     - 99.999
   * - PRBS over periodic
     - 0.505
     - 0.504

The model's totals lie within 0.1 % of the extracted ones at both corners.

The sizing step of commit 036e4bf calibrated gamma again and kept the same six-stage structure, with
fingers 1, 2, 4, 8, 14 and 26 and PMOS fingers of about 3.3 um in the first four stages. Its layout
is that of commit a485b62, and it draws a little more than the chain of commit e85b213.

.. list-table::
   :header-rows: 1

   * - Layout
     - tt, 3.63 V (pJ)
     - ff_cold, 3.63 V (pJ)
     - Run
   * - commit e85b213
     - 3.755
     - 3.852
     - today's ``prbs`` bench in a clone at commit e85b213, as above
   * - commit a485b62
     - 3.81
     - 3.90
     - signoff run on the layout of commit a485b62

Attempt 2
---------

The second attempt changes the tile and the search. Each inverter gives its NMOS and its PMOS their
own finger count and poly, and every gate contact row is joined to the input on metal 1. The set
maximum finger width is 5 um, and PMOS fingers are kept at 1.6 um or narrower or at 4.5 um or wider,
out of the widths where the kit's model sends a large current into the n-well. The search takes an
effort for each interface and a gamma for each stage over four and six stages, minimises the PRBS7
energy at ff, -40 C, 3.63 V, and holds the eye at ss, 100 C, 2.97 V with every inner net 10 %
heavier, the input at 18 fF at ff, and each PMOS's well charge at 1 % of its stage's supply charge
at every corner (``doc/sizing.rst``). No four-stage chain held the eye through the bench's source
inverter with its input at 18 fF, so the chain has six stages again.

.. list-table::
   :header-rows: 1

   * - Stage
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - NMOS fingers x width (um)
     - 1 x 1.475
     - 1 x 3.645
     - 2 x 3.07
     - 4 x 3.305
     - 6 x 3.97
     - 8 x 4.24
   * - PMOS fingers x width (um)
     - 2 x 1.415
     - 1 x 5.0
     - 2 x 5.0
     - 4 x 5.0
     - 8 x 4.765
     - 17 x 4.925

The model's wiring constants are fitted to extractions of the new tile
(``python -m shunt_tiles.driver.sizing.extraction`` on the chains listed in
``tests/cases/sizing_extracted_edges.json``). The breakdown below is ``python -m
shunt_tiles.driver.sizing.breakdown`` with ``--stage 1 1.475 2 1.415 --stage 1 3.645 1 5.0 --stage 2 3.07 2
5.0 --stage 4 3.305 4 5.0 --stage 6 3.97 8 4.765 --stage 8 4.24 17 4.925``, at tt and at ff, -40 C,
both at 3.63 V.

.. list-table::
   :header-rows: 1

   * - Part (pJ per bit)
     - tt, 27 C
     - ff, -40 C
   * - load, 300 fF
     - 1.003
     - 1.004
   * - gates of the output stage
     - 1.081
     - 1.099
   * - gates of the earlier stages
     - 1.045
     - 1.073
   * - drains of every stage
     - 0.369
     - 0.371
   * - wiring
     - 0.276
     - 0.277
   * - input-output coupling
     - 0.239
     - 0.241
   * - crowbar
     - 0.014
     - 0.013
   * - Miller part
     - -0.506
     - -0.547
   * - supply
     - 3.519
     - 3.530
   * - input
     - 0.054
     - 0.055
   * - total
     - 3.573
     - 3.585
   * - carried by the n-wells, held in the parts above
     - 0.001
     - 0.001
   * - sum of C VDD^2 times 32/127
     - 3.215
     - 3.231

Against attempt 1 the n-wells carry almost nothing, crowbar falls from 0.07 to 0.01 pJ and the gates
of the output stage from 1.17 to 1.08 pJ. The earlier stages cost less too, but the six stages keep
their wiring and couplings, and the input draws a little more.

After extraction, ``signoff run signoff/driver.toml`` on the layout of this chain gave the energy
below. The model lies within 0.1 % of it at both corners. The energy row is now met at 2.97 V and
3.3 V at every corner (at most 2.91 pJ) and still missed at 3.63 V.

.. list-table::
   :header-rows: 1

   * - Figure at 3.63 V
     - tt
     - ff_cold
     - worst of the 15 points
   * - energy per PRBS7 bit (pJ)
     - 3.573
     - 3.586
     - 3.586 (ff_cold, 3.63 V)
   * - eye height (% of VDD)
     -
     -
     - 98.86 (ss_hot, 2.97 V)
   * - rise / fall (ps)
     -
     -
     - 192.6 / 194.7 (ss_hot, 2.97 V)

The second attempt takes 0.27 pJ (6.9 %) off the worst point of attempt 1, against the 3.0 pJ of the
row. One attempt is left before the row may stand at a release as out of reach.

Wiring at the kit's high corner
-------------------------------

Signoff's cap and res corners leave the extracted wiring as it is. We ran the ``prbs`` bench once
more at ss, 100 C, 2.97 V with the extracted wiring scaled by ``python -m shunt_tiles.wiring_corner``
on the folder of that point of the signoff run above. The kit's high corner, the largest max over
nom ratios of its OpenRCX rules for Magic from li to met2, doubles the coupling capacitance (2.03)
and raises the resistance by 1.33 (li) and 1.16 (met1, met2). We scaled every extracted capacitor
and resistor alike, so the full corner is an upper bound, and we also ran milder capacitance
factors with the resistance at 1.16.

.. list-table::
   :header-rows: 1

   * - Capacitance and resistance factors
     - Eye height (% of VDD)
     - Energy (pJ per bit)
   * - 1.0 and 1.0 (the signoff run)
     - 98.86
     - 2.258
   * - 1.1 and 1.16
     - 97.70
     - 2.272
   * - 1.3 and 1.16
     - 89.79
     - 2.289
   * - 1.6 and 1.16
     - -75.8
     - 1.828
   * - 2.03 and 1.33 (the kit's high corner)
     - -99.9
     - 1.352

The chain holds the eye with 10 % more wiring, as the search asked, but it falls under 90 % at 1.3
times the extracted capacitance and stops passing single bits well before the kit's high corner.
The eye falls off the cliff that the 10 % margin of the search stands in front of, and the high
wiring corner lies past it. ``doc/crossings.rst`` finds the edges over their limit at the same
point, and the case stands on ``signoff/pending`` as ``open:crossings:high-wiring`` until the chain
is mended for it.

Attempt 3
---------

The third attempt sizes the chain for the kit's wiring corners, which are Magic's
``ngspice(hrhc)`` and ``ngspice(lrlc)`` extraction styles. The model's wiring constants are fitted
to each style on its own (``LAYOUT_HRHC`` and ``LAYOUT_LRLC`` in
``src/shunt_tiles/driver/sizing/parasitics.py``). The search holds the edges at 194 ps and the eye
at 95 % with every inner net 5 % heavier at ss, 100 C, 2.97 V with ``hrhc`` wiring, holds C_in at
18 fF at ff, -40 C, 3.63 V with ``lrlc`` wiring, may take five stages, and minimises the larger of
the energy at ff, -40 C, 3.63 V with ``lrlc`` wiring and at ss, 100 C, 3.63 V with ``hrhc`` wiring.
A chain that ran no PRBS now counts as missing the input and the eye by one whole limit each, so
the search follows chains that ran PRBS.

``make sizing-search`` on the tree of commit 55e025b with the fitted constants joined into the
search (committed as c1003ba) ran 216 candidates in 25 ngspice runs (610 s on 8 cores) and kept six
stages. No chain of four or five stages held the input and
the eye together (``doc/sizing.rst``).

.. list-table::
   :header-rows: 1

   * - Stage
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - NMOS fingers x width (um)
     - 1 x 1.91
     - 1 x 4.13
     - 2 x 3.715
     - 4 x 3.345
     - 6 x 3.73
     - 8 x 4.395
   * - PMOS fingers x width (um)
     - 1 x 4.97
     - 2 x 5.0
     - 4 x 4.83
     - 7 x 4.97
     - 12 x 4.85
     - 20 x 4.95

Against attempt 2 the early stages are much larger, because the ``hrhc`` wiring slows them and
the eye at the slow corner is what they must hold. In the model the energy splits as below at
3.63 V, each column from ``python -m shunt_tiles.driver.sizing.breakdown`` with the stages above,
``--vdd 3.63`` and the corner, temperature and ``--wiring`` of its heading.

.. list-table::
   :header-rows: 1

   * - Part (pJ per bit)
     - ff, -40 C, ``lrlc``
     - ss, 100 C, ``hrhc``
     - tt, 27 C, nominal
     - ff, -40 C, nominal
   * - load, 300 fF
     - 1.008
     - 1.001
     - 1.005
     - 1.004
   * - gates of the output stage
     - 1.260
     - 1.204
     - 1.248
     - 1.269
   * - gates of the earlier stages
     - 1.607
     - 1.461
     - 1.569
     - 1.607
   * - drains of every stage
     - 0.427
     - 0.398
     - 0.414
     - 0.417
   * - wiring
     - 0.283
     - 0.398
     - 0.322
     - 0.324
   * - input-output coupling
     - 0.207
     - 0.464
     - 0.286
     - 0.289
   * - crowbar
     - 0.028
     - 0.066
     - 0.029
     - 0.030
   * - Miller part
     - -0.799
     - -0.628
     - -0.743
     - -0.797
   * - supply
     - 4.021
     - 4.365
     - 4.130
     - 4.142
   * - input
     - 0.061
     - 0.069
     - 0.064
     - 0.065
   * - total
     - 4.082
     - 4.433
     - 4.193
     - 4.207

After extraction, ``signoff run signoff/driver.toml`` at commit 758f049 gave the figures below
with nominal wiring, and ``make crossings`` and
``make wiring-corner`` those with the kit's wiring corners. The model lies within 0.7 % of the
extracted energy at ff_cold, 3.63 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Attempt 3
   * - energy per PRBS7 bit (pJ)
     - tt, 3.63 V
     - 4.221
   * - energy per PRBS7 bit (pJ)
     - ff_cold, 3.63 V, the worst of the 15 signoff points
     - 4.234
   * - energy per PRBS7 bit (pJ)
     - ss, 100 C, 3.63 V, ``hrhc``
     - 4.458
   * - energy per PRBS7 bit (pJ)
     - ff, -40 C, 3.63 V, ``lrlc``
     - 4.105
   * - rise / fall (ps)
     - ss_hot, 2.97 V
     - 180.1 / 179.5
   * - rise / fall (ps)
     - ss, 100 C, 2.97 V, ``hrhc``
     - 195.8 / 195.3
   * - eye height (% of VDD)
     - ss_hot, 2.97 V
     - 99.11
   * - eye height (% of VDD)
     - ss, 100 C, 2.97 V, ``hrhc``
     - 20.1
   * - input (fF)
     - worst of the 15 signoff points (ff_cold, 3.63 V)
     - 19.70

The chain holds its edges at the wiring corner, which attempt 2 did not (208.1 / 212.1 ps there),
but it misses the eye there. The model reads the eye at 97.7 % at that point with no margin, and
its delay through the chain is 1076 ps against 1116 / 1142 ps for the extraction's rise and fall,
so it runs about 4 to 6 % fast in the inner stages at ``hrhc``. The search held the eye with 5 %
more inner capacitance, and the eye falls off its cliff just past that: with the model's inner nets
10 % heavier the eye is 75.8 %, and 15 % heavier -28.6 %. A second search with the eye held with
15 % more inner capacitance (the same command with ``INNER_MARGIN = 0.15``, 217 candidates) found
no chain that holds the input and the eye together: the best six-stage chain reached 51.4 % with
18.5 fF of input. A third, with two more rounds at the 5 % margin (303 candidates), found no
cheaper chain than the one above. The miss stands on ``signoff/pending`` as
``misses:wiring-corner-eye``.

Why the row is out of reach
---------------------------

Three attempts are recorded above: 3.852, 3.586 and 4.234 pJ at ff_cold, 3.63 V. The best figure
reached is attempt 2's 3.586 pJ, and its chain misses the edges (208.1 / 212.1 ps) and the eye
(72.9 %) at the kit's high wiring corner. The released chain is attempt 3.

The load and the output stage alone take most of the 3.0 pJ. The load takes 32/127 of
300 fF times VDD^2, 1.00 pJ at 3.63 V at every corner. An output stage that makes the edges at
ss, 100 C, 2.97 V with ``hrhc`` wiring (attempt 3's makes 195.8 / 195.3 ps there) takes 1.20 to
1.27 pJ in its gates at 3.63 V (the table above), so the two together take 2.21 to 2.27 pJ, and
0.73 to 0.79 pJ is left for the five stages that drive its gate, their drains, the wiring and the
couplings. That gate is 214 fF by the sizing's device calibration at ss, 100 C, 2.97 V. Attempt 3's earlier stages take 1.46 to 1.61 pJ in their gates alone.

The lowest energy of any chain that held the edges in any search run was 3.259 pJ at ff, -40 C,
3.63 V with nominal wiring (a four-stage chain of the attempt 2 search, rerun as ``make
sizing-search`` at commit 9f9878c, which broke the input and the eye), and 3.801 pJ as the larger
of the two wiring-corner energies in the attempt 3 search (a four-stage chain, ``n4_r5_e3+``,
which broke the input and the eye). No chain that also held the input and the eye came under
3.5 pJ in any run.
