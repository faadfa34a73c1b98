Design review findings
======================

The plan was reviewed before any design work, and a second set of cases was raised later by reading
the plan and the specification. This table keeps every finding that held, in our words, with what we
changed and the test or run that covers it. A finding whose test or run does not exist yet says so,
and while one does, the row ``open:review:table`` stands on ``signoff/pending``. Since the charge
pump was laid out, every finding has its test or run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - Case
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - The bit-rate-first formula sizes the last stage about 1.5 times too small. At the slow corner
       it gives Wn = 24 um, which rises in 242 ps.
     - serious
     - The formula is only the first guess of an ngspice search that aims at 180 ps before layout
       with the real predriver.
     - ``tests/test_sizing.py`` compares the formula's width with the searched one, and
       ``doc/sizing.rst`` shows the formula's chain beside the searched one (260 ps of fall
       against 194 ps at the slow corner, with 1.49 times the last-stage width in the search).
   * - R2
     - Chains that meet the transition row draw 2.7 to 2.9 pJ per PRBS bit at 3.63 V before
       extraction, so the old 1 pJ margin did not exist.
     - serious
     - Transition at the slow corner and PRBS energy at 3.63 V are closed in one search, with shared
       drains and a short output wire.
     - The sizing search reports both figures, with the layout's parasitics in its model. The
       extraction took more than the plan budgeted, and no chain that holds the edges draws under
       3.0 pJ in the model (``doc/layout_parasitics.rst``). The ``prbs`` bench holds the energy
       row after extraction at every corner, and the row is still missed (3.90 pJ at ff_cold,
       3.63 V, on the layout of commit a485b62, see ``signoff/pending``).
   * - R3
     - At 125 C no chain met both the transition and the energy rows.
     - serious
     - The hot corner is 100 C, the range at which the kit characterizes its thick-oxide IO cells.
       No limit changed.
     - The locked ``ss_hot`` corner in every ``signoff run``, and ``doc/crossings.rst``, where ss at
       -40 C and ff at 100 C, both at 2.97 V, hold the edges.
   * - R4
     - At the logical-effort optimum the inner nodes are too slow for 2 Gb/s, so a single 500 ps
       pulse narrows to 303 ps and the PRBS7 eye is 46 %.
     - serious
     - The search bounds every inner node's transition at 0.6 of a bit and requires a single-bit
       pulse to pass.
     - The constraints of the sizing search, which chose six stages because no four-stage chain
       holds them with the layout's parasitics, and the single-bit pulse of every chain in
       ``doc/sizing.rst``, where the two-stage optimum narrows a lone high bit to 260 ps. The
       ``eye_height`` row of the ``prbs`` bench in every ``signoff run`` (worst 98.96 % at
       ss_hot, 2.97 V).
   * - R5
     - The PRBS time base was for 1 Gb/s, so the energy per bit would read twice too high.
     - serious
     - The bench integrates exactly one 127-bit period at 2 Gb/s, and its post script refuses any
       other window.
     - ``tests/test_eye.py``: an ideal switch into 300 fF gives 0.823 pJ per PRBS7 bit and
       1.634 pJ per 1010 bit, and windows of 126, 128, 7 and 9 bits are refused.
   * - R6
     - A phase search within one bit reads a clean eye as about -100 % because the chain delays the
       data by more than a bit.
     - serious
     - The eye search covers a whole-bit latency of 0 to 4 bits as well as the phase.
     - ``tests/test_eye.py``: waveforms delayed by 0.6 and 1.3 bit times give the eye of the
       undelayed one.
   * - R7
     - With a 1 ps step an extracted PRBS run takes about 9 minutes, which breaks the CI budget.
     - serious
     - The deck sets a maximum step of 10 ps or less, checked once against 2 ps, and the CI time on
       2 cores is recorded.
     - ``doc/prbs_step.rst`` (5 ps against 2 ps at ss_hot, 2.97 V) and the CI time on 2 cores in
       ``README.md``.
   * - R8
     - Signoff's res and cap corners leave the extracted wiring unchanged, so ``ss_hot`` with high
       cap gives the same transition as with nominal cap.
     - serious
     - The crossing study scales the extracted wiring by the kit's corner factors, and the datasheet
       says what the corners do not cover.
     - ``doc/crossings.rst`` (the extracted wiring scaled by the kit's OpenRCX factors by
       ``make crossings``) and the datasheet ``doc/driver.rst``. With the kit's high wiring at
       ss, 100 C, 2.97 V the edges reach 216 / 221 ps, which stands on ``signoff/pending`` as a
       ``tool:`` row because signoff can not run that point.
   * - R9
     - The charge pump's UP source has no headroom at 2.97 V and 2.8 V out, and a single-type pair
       can not follow both 0.5 V and 2.8 V.
     - serious (stretch rows)
     - Replica feedback trims UP to equal DOWN, with complementary-input amplifiers.
     - The ``cp_dc`` bench on the RC extraction of the charge pump's layout in every ``signoff
       run`` (worst 0.28 % over the corners and supplies, ``doc/chargepump.rst``), and
       ``doc/crossings.rst`` at ss, -40 C and 100 C, 2.97 V on the same extraction (0.20 and
       0.28 %).
   * - R10
     - With an empty HOME our own ngspice runs miss the kit's start-up settings, and J_n comes out
       2.9 % off.
     - minor
     - A committed ``.spiceinit`` is read through SPICE_USERINIT_DIR, and every run checks its log
       for the settings.
     - ``tests/test_spice.py``, which runs once with the settings missing and must fail.
   * - R11
     - The halving patch fails the transition rows only at the slow corner and low supply, and only
       once the clean design meets them.
     - minor
     - Two ``[[fault]]`` entries, one for each row, added once both rows are met.
     - The ``[[fault]]`` entries ``halved_output_stage_rise`` and ``halved_output_stage_fall`` in
       every ``signoff run``.
   * - S1
     - Nothing simulates the slow corner with high wiring capacitance. With 30 fF of output wiring a
       10 % rise adds about 1.4 ps, which can turn 199 ps into 200.4 ps, and 2.99 pJ into 3.02 pJ.
     - serious
     - The crossing study also runs ``edges`` at ss, 100 C, 2.97 V and ``prbs`` at 3.63 V with the
       extracted wiring scaled high, both held to the binding limits.
     - A one-off run on the extracted netlist of commit e85b213 with every wiring capacitor scaled
       by 1.10 moved the edges at ss_hot and 2.97 V from 194.1 / 193.5 ps to 196.0 / 195.4 ps,
       so the hole is real and the present margin covers that much. ``doc/crossings.rst`` runs the
       kit's own high-wiring factors on the present layout: the edges reach 216 / 221 ps, listed on
       ``signoff/pending``. ``prbs`` at 3.63 V with high wiring is not run; at 2.97 V the eye of
       ``doc/energy.rst`` already fails there.
   * - S2
     - The driver's input had no capacitance limit, and the benches fed it from an ideal source, so
       a chain with a fat first stage passed every row while the user's logic would need several
       milliamperes to make the simulated edge.
     - serious
     - The ``edges`` bench feeds ``in`` through a stated thick-oxide inverter (1 um / 2.6 um) and
       prints ``c_in_ff``, the charge drawn over one rising edge divided by VDD. Our own row
       ``c_in`` holds it at 20 fF or less after extraction, and the sizing search keeps it at
       18 fF or less in its layout-aware model.
     - The ``c_in`` row in every ``signoff run``. The ``prbs`` bench adds the input's charge on
       rising edges, times VDD, to the energy per bit, and ``tests/test_eye.py`` checks that part
       on a capacitor alone.
   * - T1
     - ``urail``, ``via`` and ``guard`` hold no device, and signoff's LVS refuses a cell without
       one, so listed alone they would fail LVS on every landing.
     - serious
     - Tiles without a device are checked inside an example that holds one, and alone only by our
       own geometry tests.
     - The ten tile examples of ``src/shunt_tiles/examples.py`` in every ``signoff run`` (drc and
       lvs), with ``urail`` inside all of them and ``via`` stacks on every strip of the eight
       ``mos`` examples, and ``tests/test_tiles.py``, which finds no device-free cell among them.
   * - T2
     - The CI time counted a 131-bit PRBS run, not the bench's 143 bits.
     - minor
     - A whole CI run on 2 cores is timed again with the ``prbs`` bench.
     - The CI time on 2 cores in ``README.md``.
   * - T3
     - Refusing every window that is not 127 bits would refuse the 8-bit 1010 window, so the
       periodic energy and the ratio row would never print.
     - minor
     - The post script refuses a PRBS window that is not 127 bits and a periodic window that is
       not 8 bits.
     - ``tests/test_eye.py``, with windows of 126, 128, 7 and 9 bits.
   * - T4
     - The second attempt on the energy was quoted at tt, but the worst point is ff, -40 C,
       3.63 V.
     - minor
     - Every attempt is recorded at tt and at ff.
     - The ``energy_prbs`` row of every ``signoff run`` gives all 15 points, and ``doc/energy.rst``
       records each attempt at tt and at ff_cold.
   * - T5
     - ss, 100 C, 2.97 V, where the transition row is set, is never run with the extracted wiring
       scaled high.
     - minor
     - The crossing study also runs that point with the wiring scaled to the high corner.
     - ``doc/crossings.rst``: 216 / 221 ps against 200 ps, listed on ``signoff/pending``.
   * - U1
     - The 95 % eye rule sits on a cliff. A chain with its first two stages halved passes it, but
       falls to 91 % with 3 % more inner-node capacitance, and minimising energy pushes the search
       that way.
     - serious
     - The search takes the eye with every inner net 10 % heavier than its model, and after
       layout the ``prbs`` bench runs once at ss, 100 C, 2.97 V with the extracted wiring scaled
       to the kit's high corner.
     - ``tests/test_search.py`` (a chain whose eye reads 94.9 % with the margin is refused,
       and the eye run adds 10 % of each inner net), and the high-wiring runs in
       ``doc/energy.rst``. They show the finding still holds for the laid-out chain: the eye is
       97.7 % with 1.1 times the extracted capacitance, 89.8 % with 1.3 times, and gone at the
       kit's high corner, so the case stays open under ``open:study:crossings``.
   * - U2
     - The kit's PMOS model sends a large impact-ionisation current into the n-well for some
       finger widths. A 2.885 um finger draws several % at tt.
     - minor
     - PMOS fingers are kept at 1.6 um or narrower or 4.5 um or wider, the set maximum finger
       width is 5 um, and the search simulates each kept chain's well current at every corner
       and holds it to 1 % of every stage's supply charge.
     - ``tests/test_wells.py`` (3.245 and 4.5 um at ff, -40 C, 2.885 um at tt), and the well
       table of ``doc/sizing.rst``.
   * - U3
     - The 18 fF input bound was met only at tt, and a four-stage chain draws 18.5 fF at ff.
     - minor
     - The search holds the bound at ff, -40 C, 3.63 V, through the bench's source inverter.
     - ``tests/test_search.py`` (a chain 0.01 fF over is refused), and the ``c_in`` row of
       every ``signoff run``.
   * - U4
     - The plan's arithmetic for the second attempt was off by a few hundredths of a pJ.
     - minor
     - Corrected in the plan.
     - None needed.
   * - V1
     - The first release's pump makes the complements of ``up`` and ``dn`` with small inverters of its
       own, so at lock a 200 ps pulse leaves about 16 fC from their skew, and the loop would cancel it
       with a phase offset of 0.3 to 1.8 ns.
     - serious
     - The PFD gives ``up``, ``up_b``, ``dn`` and ``dn_b`` with matched delays, and the pump drives
       all four switches from them through matched paths. A ``cp_pulse`` bench holds the net charge
       per cycle to 2.5 fC (row ``cp_charge``).
     - Not built yet: the ``cp_charge`` row stands on ``signoff/pending``.
   * - V2
     - The plan's starting loop values were off by 2 pi, which gave 36 degrees of phase margin.
     - serious
     - R = 14.5 kohm, C1 = 4.9 pF, C2 = 0.41 pF, and the ``kvco`` row holds the VCO gain to 0.25 to
       1.5 GHz/V.
     - Not built yet: the ``kvco`` row stands on ``signoff/pending``, and the phase margin table of
       ``doc/pll.rst`` waits for the VCO and the loop filter.
   * - V3
     - The pump as built is over four times the area that the plan gave the whole PLL.
     - serious
     - The area row is 160,000 um2, with the pump as built.
     - Not built yet: the ``area`` row stands on ``signoff/pending``. The bias cell alone is
       21,580 um2 (``doc/pll.rst``), which leaves little of the 20,000 um2 planned for the other five
       cells and the wiring.
   * - V4
     - An RC-extracted lock run of a microsecond would take over an hour.
     - serious
     - The ``pll`` top cell is extracted with capacitance only for the lock bench, which merges the
       extracted netlist's exactly parallel devices before it runs, and each part is judged with
       wire resistance by its own bench.
     - Not built yet: the merge and the timed lock-length run come with the VCO.
   * - V5
     - A failing unit test stops ``make test`` before any signoff run, and an unreadable
       configuration ends in SIGNOFF ERROR, so neither prints SIGNOFF FAIL, and a second
       configuration would not run after the first had failed.
     - serious
     - ``make signoff`` runs every configuration in ``signoff/`` even after one fails, and
       ``.ci/run`` fails on any non-zero exit of ``make test`` and on any configuration whose last
       line is not SIGNOFF PASS or SIGNOFF OPEN.
     - Two trial runs of ``.ci/run`` in scratch clones of commit a6f7732 with an empty HOME: with a
       unit test made to fail it ended with exit 1 after 191 s (no signoff verdict), and with an
       unreadable configuration sorted before ``driver.toml`` it ended with exit 1 after 530 s,
       that configuration in SIGNOFF ERROR and ``driver.toml`` still run to SIGNOFF OPEN.
   * - V6
     - The level shifter's worst case is sf with ``vdd_in`` at 2.97 V and ``vdd`` at 5.5 V, not ss.
     - minor
     - The shifter is sized and checked at sf, and the crossing study adds sf at -40 C and 100 C.
     - Not built yet: the rows of ``driver5v`` stand on ``signoff/pending``.
   * - V7
     - At 5.5 V the gate oxide is at its rating, and nothing looked at the stress.
     - minor
     - A stretch row ``v_stress`` prints the largest voltage across any gate oxide in the ``prbs``
       run at 5.5 V.
     - Not built yet, with ``driver5v``.
   * - V8
     - A three-stage pseudo-differential ring can not reach 1.3 GHz at ss, 100 C, 2.97 V.
     - minor
     - Two pseudo-differential stages or a single-ended ring with a duty-cycle corrector.
     - Not built yet: the ``vco_f_high`` row stands on ``signoff/pending``.
   * - V9
     - Holding ``vctrl`` only at 0.6 and 2.7 V gives a chord and not the gain near 1 GHz.
     - minor
     - The ``vco`` bench searches the ``vctrl`` that gives 1 GHz and measures 50 mV either side.
     - Not built yet: the ``kvco`` row stands on ``signoff/pending``.
   * - V10
     - The 5 V energy limit was rounded up, and the budget left out the level shifter.
     - minor
     - 6.86 pJ, and 0.2 pJ for the shifter in the budget.
     - The locked ``energy_prbs`` row of ``driver5v``; the option is not built yet.
   * - W1
     - Scaling the extracted wiring by ratios of the OpenRCX rule files overstates the kit's high
       corner, whose real form is Magic's ``ngspice(hrhc)`` and ``ngspice(lrlc)`` extraction styles,
       each of which scales every kind of capacitance by its own factor.
     - serious
     - The driver is extracted in signoff's own flow with each style
       (``src/shunt_tiles/wiring_styles.py``, ``make build/extracted/driver.hrhc.spice``), the
       model's wiring constants are fitted to each style on its own, and the scaler stays only as
       a labelled upper bound.
     - ``make wiring-corner`` in every ``make test``: the edges deck on the ``hrhc`` extraction at
       ss, 100 C, 2.97 V, failing over 200 ps (195.8 / 195.3 ps for attempt 3).
       ``tests/test_wiring_styles.py`` holds each style's total capacitance inside the tech file's
       per-kind factors, and ``tests/test_extraction.py`` the model against each style's
       extraction within 2 % on the edges, where the ``hrhc`` fall misses by 2.2 %
       (``misses:wiring-fit-hrhc-fall``).
   * - W2
     - An odd chain breaks every reader that pairs an input edge with an output edge: the static
       ``edges`` deck, the Verilog-A characteriser and the eye of the post script and the search.
     - serious
     - The sizes file carries the polarity (``inverting``), ``sizes.load`` checks it against the
       stage count, and the ``edges`` deck, the eye post script, the search's benches, the
       Verilog-A model, the symbol and the datasheet follow it.
     - ``tests/test_edges.py`` (a five-stage chain on the schematic gives both edges and a positive
       delay), ``tests/test_eye.py`` (an inverted waveform gives the eye of the plain one, and a
       polarity that disagrees with the sizes file is refused), ``tests/test_veriloga.py``,
       ``tests/test_sizes.py``, ``tests/test_benches.py`` and ``tests/test_symbol.py``; the ``edges``
       deck is a ``[[rebuilt]]`` entry of signoff.
   * - W3
     - With high wiring the worst energy point is ss, 100 C, 3.63 V, not ff, -40 C with nominal
       wiring.
     - minor
     - The search minimises the larger of the energy at ff, -40 C, 3.63 V with ``lrlc`` wiring and
       at ss, 100 C, 3.63 V with ``hrhc`` wiring, and reports both.
     - ``tests/test_search.py`` (the larger of the two in both orders), ``doc/sizing.rst``, and the
       ``prbs`` runs on both extractions in ``doc/crossings.rst``.
   * - W4
     - The expectation for the third attempt was low, and the best figure reached would belong to
       a chain that is not released.
     - minor
     - The energy row's pending reason names the best figure reached (attempt 2) and the released
       chain's figure (attempt 3).
     - ``signoff/pending`` and ``doc/energy.rst``, which records all three attempts and the
       analysis of why the row is out of reach.
   * - W5
     - The chain's delay is 2.1 bits with nominal wiring and about 2.3 bits at the wiring corner, so
       the eye's 4-bit latency window has less room than the plan said.
     - minor
     - The eye post script prints the latency it chose (``eye_latency_bits``) and the chain's delay
       (``chain_delay_bits``), and a line when the delay comes within one bit of the window's end.
     - ``tests/test_eye.py``: a delay of 3.5 bits is flagged and one of 2.4 bits is not.
