Charge pump
===========

``chargepump`` sources or sinks 50 uA into a loop filter while its UP or DN input is high, from
one supply of 2.97 to 3.63 V, with thick-oxide devices only. Its UP and DOWN currents must agree
within 2 % over an output of 0.5 to 2.8 V (the stretch rows ``cp_mismatch``,
``cp_mismatch_nominal`` and ``cp_mismatch_random``). The hard end is 2.8 V at 2.97 V: only
170 mV is left for the UP source and its switch, so the UP device leaves saturation, and a plain
PMOS mirror gives 30 to 35 uA there (finding R9 of the design review). We therefore trim the UP
gate with a replica, so that UP equals DOWN at the output voltage whatever region the UP device
is in.

The netlist is written by ``python -m shunt_tiles.chargepump.schematic`` (``make all`` writes
``build/spice/chargepump.spice``), and the layout by ``python -m shunt_tiles.layout --chargepump``
(``build/gds/chargepump.gds``) from the same groups of devices. Signoff checks the layout in DRC
and LVS and runs the ``cp_dc`` bench on its RC extraction.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``vdd``
     - supply
     - 2.97 to 3.63 V
   * - ``vss``
     - supply
     - ground, and the body of every NMOS
   * - ``iref``
     - input
     - 50 uA reference current into the cell, which sits near 1.2 V. Every figure on this page is
       with an ideal 50 uA source. Fed from the project's bias cell at ss, 100 C, 2.97 V with the
       resistor's low model, the pump misses the 2 % row at the 2.8 V end.
   * - ``up``
     - input
     - logic, 0 to ``vdd``; high steers the UP current into ``out``
   * - ``dn``
     - input
     - logic, 0 to ``vdd``; high steers the DOWN current out of ``out``
   * - ``out``
     - output
     - to the loop filter, 0.5 to 2.8 V

The complements of ``up`` and ``dn`` are made inside by two small inverters, so the cell needs
no complementary inputs.

How it works
------------

**Reference and mirrors.** ``iref`` flows into a diode of 12 NMOS fingers of 5/8 um, so each
5 um finger at L = 8 um carries 50/12 uA, with about 0.4 V of overdrive. The same gate drives
the DOWN source and its replica, the sink of the idle buffer and the bias of everything else. A
PMOS diode of 5/4 um fingers, fed with 25 uA from that mirror, biases the amplifiers' PMOS tails
and their folded branches.

**UP and DOWN.** The DOWN source (12 fingers, 50 uA) and its replica are one matched pair; so are
the UP source (32 PMOS fingers of 5/8 um) and its replica. Both UP devices share one gate,
``vtrim``, which the replica amplifier drives. The UP devices are wide enough to carry 50 uA
with 0.14 V across them at ss, 100 C, 2.97 V, when ``vtrim`` falls to 1.34 V.

**Switches and the idle node.** Each current goes either to ``out`` or to an idle node. UP goes
through a PMOS switch (4 fingers of 5/0.5 um) that is on while ``up`` is high, or through a
second one to ``idle`` while it is low; DOWN does the same through NMOS switches. A unity-gain
buffer holds ``idle`` at the voltage of ``out``, so the sources see the same drain voltage
whichever way they are steered, and little charge is shared when a switch turns. The buffer's output
stage is a PMOS source (8 fingers of 5/1 um) against a 100 uA sink from the NMOS mirror, so it
can take the 50 uA of UP or give the 50 uA of DOWN at any output voltage.

**Replica trim.** The replica branch is the UP replica, an always-on PMOS switch, node ``x``,
an always-on NMOS switch and the DOWN replica, all sized as the main branch. The amplifier
compares ``x`` with ``out`` and drives ``vtrim``: if ``x`` rises, UP is stronger than DOWN, and
``vtrim`` rises to weaken it. In balance the replica UP and DOWN carry the same current with
their drains at the output voltage, so the main UP and DOWN do too. At 2.97 V and 2.8 V out the
amplifier pulls ``vtrim`` 0.15 V (tt) to 0.27 V (ss, 100 C) below its mid-range value, and UP
stays at 50.05 uA. With ``vtrim`` held at its mid-range value instead, UP falls to 34.3 uA (tt)
and 30.7 uA (ss, 100 C) at 2.8 V, as R9 predicted. These four figures are from our own DC runs of
the schematic at 2.97 V, one with the amplifier's output opened and ``vtrim`` driven from a
source.

**Amplifiers.** The amplifier and the buffer use one folded-cascode transconductor. An NMOS pair
and a PMOS pair (8 fingers of 5/2 um each side) work in parallel and fold into the same PMOS and
NMOS cascodes, so together they follow an input from 0.5 to 2.8 V: at 0.5 V only the PMOS pair
conducts, at 2.8 V only the NMOS pair, and both overlap in the middle even at 2.97 V. The PMOS
pair sits in its own well, tied to its sources, because body effect would otherwise close that
overlap at 2.97 V. The tails carry 1.25 uA and the folded branches 2.5 uA. The small currents set
a bandwidth of about 1 MHz with a modest capacitor, and the long top sources (4 fingers of
2.5/16 um) and bottom mirror (4 fingers of 1.25/20 um) keep their share of the input offset
small against that of the pairs.

The PMOS cascodes are 2 fingers of 5/4 um. An earlier version had one finger of 5/2 um, which
at ss, 100 C lost 13 nA from the amplifier's output to its well and put 1.5 mV of systematic
offset on the amplifier (a trial of the amplifier alone, inputs at 2.8 V, output held at 1.34 V);
that version gave 0.76 % at ss, 100 C, 2.97 V in our own run of the cp_dc deck.

**Compensation.** Each loop has two stages: the transconductor, and a PMOS common source (the UP
replica for the amplifier, the hold source for the buffer). We compensate each with a Miller
capacitor across the second stage, made of two PMOS gate capacitors of 5/5 um fingers in opposite
senses, so that one of them is always in inversion or accumulation whichever node is higher: 48
fingers for the amplifier and 20 for the buffer. The UP gates, 2560 um2 of thick oxide or about
7.6 pF, set the amplifier's second pole at a few MHz, which is why its loop crosses unity near
1 MHz.

We broke each loop at its amplifier's plus input (a 1 MH choke in the loop, 1 F coupling the AC
source) in an AC run of the schematic at tt, ss (100 C) and ff (-40 C), 2.97 and 3.63 V, with
``out`` at 0.5, 1.65 and 2.8 V and UP or DOWN on. The amplifier's phase margin is 62.8 degrees or
more (least at ss, 2.97 V, 1.65 V, crossing at 0.97 MHz) and the buffer's 60.3 degrees or more
(least at tt, 2.97 V, 1.65 V, crossing at 2.3 MHz). The DC loop gain is 61 dB or more, least at
2.8 V out and 2.97 V, where the UP device is in triode. The ``cp_loop`` bench below judges the same
loops after extraction from their step responses.

**Mismatch.** The kit draws one threshold mismatch per device instance (8.2 mV um for the NMOS,
12 mV um for the PMOS, over the root of w l mult). The SPICE multiplier ``m`` repeats that draw
on every finger, so each instance also carries ``mult`` equal to its finger count, which gives
the mismatch of the whole drawn area. Netgen drops ``mult``, so it does not disturb LVS. At
3.3 V the random mismatch is almost flat across the sweep: it is UP against its replica and
DOWN against its replica, devices of 1280 and 480 um2 of gate each.

Devices
-------

Sizes are fingers x w/l in um. Each group is drawn with one kind of tile.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Sizes
     - Tile
   * - ``mirror_n``
     - reference diode, and the idle buffer's 100 uA sink as its output
     - NMOS 12 and 24 x 5/8
     - ``mirror``, 1:2
   * - ``bias_n``
     - sinks for the PMOS bias (25 uA) and the cascode bias (16.7 uA), the NMOS tails of the
       amplifier and the buffer (1.25 uA each)
     - NMOS 6 and 4 x 5/8, tails 1 x 1.5/8
     - ``mos``, one each
   * - ``bias_p``
     - PMOS bias diode (25 uA), the source for the NMOS cascode bias (15 uA), PMOS tails
     - PMOS 5 and 3 x 5/4, tails 1 x 1.25/4
     - ``mos``, one each
   * - ``cascode_bias``
     - diodes for the NMOS and PMOS cascode gates
     - NMOS 1 x 5/10, PMOS 1 x 5/5
     - ``mos``, one each
   * - ``dn_pair``
     - DOWN source and its replica
     - NMOS 12 x 5/8 each
     - ``pair``, gates tied
   * - ``up_pair``
     - UP source and its replica
     - PMOS 32 x 5/8 each
     - ``pair``, gates tied
   * - ``switch_up``
     - UP to ``out``, UP to ``idle``, replica switch
     - PMOS 4 x 5/0.5 each
     - ``mos``, one each
   * - ``switch_dn``
     - DOWN to ``out``, DOWN to ``idle``, replica switch
     - NMOS 1 x 5/0.5 each
     - ``mos``, one each
   * - ``inverters``
     - complements of ``up`` and ``dn``
     - NMOS 1 x 1/0.5, PMOS 1 x 1.5/0.5
     - ``inverter``, two
   * - ``amp_pair_n``, ``amp_pair_p``
     - the amplifier's input pairs (PMOS pair in its own well)
     - 8 x 5/2 each side
     - ``pair``
   * - ``amp_top``
     - the amplifier's folded current sources, 2.5 uA each
     - PMOS 4 x 2.5/16 each
     - ``pair``, gates tied
   * - ``amp_cascode_p``, ``amp_cascode_n``
     - the amplifier's cascodes
     - PMOS 2 x 5/4, NMOS 1 x 1.25/1
     - ``mos``, one each
   * - ``amp_bottom``
     - the amplifier's low-voltage cascode mirror
     - NMOS 4 x 1.25/20 each
     - ``pair``, gates tied
   * - ``amp_cap``
     - Miller capacitor between ``vtrim`` and ``x``
     - PMOS 48 x 5/5, twice
     - ``mos``, two of 24 fingers for each
   * - ``buf_*``
     - the buffer's transconductor, as the amplifier's
     - as the amplifier's
     - as the amplifier's
   * - ``hold``
     - the buffer's output source onto ``idle``
     - PMOS 8 x 5/1
     - ``mos``
   * - ``buf_cap``
     - Miller capacitor between the hold gate and ``idle``
     - PMOS 20 x 5/5, twice
     - ``mos``

The 55 devices hold about 11,000 um2 of gate, a quarter of it in the UP pair and a third in the
Miller capacitors.

Layout
------

The layout is one flat cell of 384.6 x 329.8 um. Its 44 tiles (the groups above, a ``mos`` tile for
each simple device and two for each Miller capacitor) stand in nine rows, in the order of the
groups, so the reference mirror is at the bottom, the DOWN and UP pairs with their switches above
it, and the amplifier and the buffer with their capacitors above those. The tiles bring every
pin out on met1 or met2 and use nothing above met2, so the wiring runs over them on met3 and met4:

- Each pin is lifted on a via stack to met4 at one point, and a met4 column runs from there up or
  down into the channel beside its row. Source buses and supply pins are lifted every 20 um along
  their length.
- Each net has one met3 track in each channel it reaches. A net in more than one channel, and
  every port, also has a met4 trunk beyond the right edge of the rows, which joins its tracks.
- The ports are labelled on their trunks, on met4.
- One thick-oxide marker covers the whole cell, and each tile keeps 2 um from the next, so wells
  of different nets stay apart.

The access points are chosen by ``shunt_tiles.blocks.chargepump``: a cut must sit on the pin, its
landings must keep their space from the tile's other metal, and no two columns may come within
0.8 um of each other in a row or a channel. Pins with the fewest choices are placed first.

Tracks that carry the pump's current are wide: 3 um for ``vdd`` and ``vss``, 4 um for ``iref``
and 2 um for ``out``, ``idle``, ``x``, ``nu``, ``nur``, ``nd`` and ``ndr``. The first layout had
every track 0.4 um wide, and its RC extraction gave 1.39 % of mismatch at tt, 2.97 V, 2.8 V
(0.11 % at 3.3 V) against 0.02 % for the schematic. An operating point of that extraction showed
why. The DOWN and replica gates sat 0.2 mV apart, because the reference current runs along the
``iref`` track between them, and at 2.8 V, where UP is in triode, the drains of UP and its replica
were 2.5 mV apart through unequal track resistance. With the wide tracks the same runs gave 0.24 %
and 0.069 %. These figures are from ``signoff sim`` of ``cp_dc`` at tt with ``--samples 0`` on a
configuration that held the charge pump alone.

The cp_dc bench
---------------

``benches/chargepump/cp_dc.sp`` feeds ``iref`` from an ideal 50 uA source and holds ``out`` with a voltage
source that ramps from 0.5 to 2.8 V in 460 ms, a transient run sampled every 4 ms, which is every
20 mV. It runs the ramp twice: with ``up`` high and ``dn`` low, then, after ``alterparam`` and
``reset``, which keep the run's mismatch sample, with ``dn`` high and ``up`` low. It writes the
output voltage, the output source's current and the idle node's voltage at each sample. The post script ``python -m shunt_tiles.chargepump.cp_dc`` reads both files in
``$SIGNOFF_DIR`` and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``mismatch_pct``
     - the largest abs(I_up - I_dn) over (I_up + I_dn) / 2 across the sweep, in %
   * - ``mismatch_at_v``
     - the output voltage where it is largest
   * - ``i_up_ua``, ``i_dn_ua``
     - UP and DOWN current at VDD/2, interpolated between sweep points
   * - ``idle_error_mv``
     - the largest abs(v(idle) - v(out)) over both sweeps

The script refuses a sweep that lacks a point of the 116, has one too many, holds a number that
does not parse or is not finite, lacks a column, or carries a current the wrong way.

Two settings in the deck are unusual. It sets ``reltol=1e-6``, because the mismatch is the
difference of two runs, and at the default of 1e-3 one point moved by 0.09 % from one run to the
next. And it ramps instead of running a DC sweep, because in the HSPICE compatibility mode that
our runs and signoff's use, ngspice searches the whole operating point again at every sweep
point. On the RC extraction (about 460 transistors and 16,000 resistors) that took about 9 s a
point, 35 minutes a run, while the ramp takes about 25 s. The ramp must be slow, because the
amplifier moves the 7.6 pF of UP gates with tails of 1.25 uA. At 0.2 V/ms the UP current at
2.97 V and 2.8 V came out 0.3 % off an operating point there; at the deck's 5 mV/ms it is within
0.01 %, and ``tests/test_chargepump.py`` holds it to 0.02 % at both ends of the ramp on the
schematic. Signoff's spec check runs the deck 31 times (15 corner points and 16 samples).

DC figures
----------

From ``signoff run signoff/driver.toml`` at commit 6efe5c3, on the RC extraction of the layout.
Currents are in uA at VDD/2.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - mismatch (%)
     - at (V)
     - I_up
     - I_dn
     - idle error (mV)
   * - tt
     - 2.97
     - 0.240
     - 2.80
     - 50.70
     - 50.67
     - 0.66
   * - tt
     - 3.3
     - 0.069
     - 0.50
     - 50.73
     - 50.70
     - 0.76
   * - tt
     - 3.63
     - 0.070
     - 0.50
     - 50.76
     - 50.73
     - 0.84
   * - ss_hot
     - 2.97
     - 0.282
     - 2.80
     - 50.58
     - 50.56
     - 0.66
   * - ss_hot
     - 3.3
     - 0.060
     - 0.50
     - 50.62
     - 50.59
     - 0.78
   * - ss_hot
     - 3.63
     - 0.062
     - 0.50
     - 50.65
     - 50.62
     - 0.87
   * - ff_cold
     - 2.97
     - 0.191
     - 2.80
     - 50.86
     - 50.82
     - 0.65
   * - ff_cold
     - 3.3
     - 0.083
     - 0.50
     - 50.89
     - 50.85
     - 0.73
   * - ff_cold
     - 3.63
     - 0.083
     - 0.50
     - 50.92
     - 50.88
     - 0.79
   * - sf
     - 2.97
     - 0.247
     - 2.80
     - 50.72
     - 50.68
     - 0.63
   * - sf
     - 3.3
     - 0.068
     - 0.50
     - 50.75
     - 50.72
     - 0.71
   * - sf
     - 3.63
     - 0.069
     - 0.50
     - 50.77
     - 50.74
     - 0.77
   * - fs
     - 2.97
     - 0.232
     - 2.80
     - 50.68
     - 50.65
     - 0.70
   * - fs
     - 3.3
     - 0.070
     - 0.50
     - 50.71
     - 50.68
     - 0.83
   * - fs
     - 3.63
     - 0.071
     - 0.50
     - 50.74
     - 50.71
     - 0.93

``cp_mismatch`` is met at every corner and supply, worst 0.282 % at ss_hot, 2.97 V, at the 2.8 V
end, and ``cp_mismatch_nominal`` at 3.3 V, worst 0.083 % at ff_cold. The schematic gave 0.017 %
and 0.004 %, so the wiring adds about 0.25 % at the hard end and 0.06 % elsewhere (see Layout).
Both currents are about 1.3 % above 50 uA. In the ``mirror`` tile the diode's drains rise into its
gate strap, so the reference current runs along that 320 um strap, and in an operating point of
the extraction at tt, 3.3 V the diode's gates sat 1.2 to 2.9 mV below the DOWN pair's. The loop
filter sees that as a slightly larger pump gain, and UP and DOWN stay equal.

The same run drew 16 mismatch samples at tt, 3.3 V for ``cp_mismatch_random``. The worst sample
(2) gives 0.689 %, the least 0.023 %. A ``signoff sim`` of ``cp_dc`` with
``--corner tt --at vdd=2.97,3.63 --samples 16`` on the working tree before that commit, with the
same layout, drew the same 16 samples at the other supplies:

.. list-table::
   :header-rows: 1

   * - VDD (V)
     - least mismatch (%)
     - worst mismatch (%)
     - worst sample
   * - 2.97
     - 0.118
     - 1.553
     - 6
   * - 3.3
     - 0.023
     - 0.689
     - 2
   * - 3.63
     - 0.021
     - 0.689
     - 2

At 2.97 V the amplifier's random offset meets the triode conductance of the UP device at 2.8 V,
and the worst sample reaches 1.55 % (1.84 % on the schematic with the same seeds), inside the
row but with little margin. ``cp_mismatch_random`` itself runs at 3.3 V only. The 2.97 V end met
the row at the first signoff run of the cell, so there are no attempts to record.

The cp_step bench
-----------------

``benches/chargepump/cp_step.sp`` switches the pump as a loop filter would see it. In every 1 us period
``up`` is high for 200 ns from 100 ns and ``dn`` for 200 ns from 600 ns (widths at half swing,
1 ns edges). An ideal source holds ``out``, so its current carries every bit of charge that the
pump moves, switching charge included. The deck runs at three output levels (0.5 V, VDD/2 and
2.8 V) after ``alterparam`` and ``reset``, and writes ``v(out)``, ``i(vout)`` and ``v(xdut.idle)``.
The post script ``python -m shunt_tiles.chargepump.cp_step`` integrates ``i(vout)`` over the two halves of
the last period, so the small current that flows between pulses is counted once, and prints:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``q_up_pc``, ``q_dn_pc``
     - charge of the last UP pulse into ``out`` and of the last DOWN pulse out of it at VDD/2, in pC
   * - ``charge_mismatch_pct``
     - the largest abs(Q_up - Q_dn) over their mean across the three levels, in %
   * - ``charge_mismatch_at_v``
     - the level where it is largest
   * - ``idle_step_mv``
     - the largest abs(v(idle) - v(out)) over the last period of any level

The script refuses a missing file or column, a number that does not parse or is not finite, time
that runs backwards, an output away from its run's level, a window outside the written time or
holding no time point, and a charge of the wrong sign. ``tests/test_cp_step.py`` runs the deck on
the schematic at tt, 3.3 V and holds both charges within 3 % of 50 uA times 200 ns, 10 pC.

Two periods are enough at 0.5 V and VDD/2, where the second period agreed with the third within
0.005 % in a run of the extraction at tt, 3.3 V. The 2.8 V run takes 16 periods. At 2.97 V, once
the pump switches, ``vtrim`` drifts by 1.3 mV with a time constant of about 6 us, and at ss_hot
the schematic's mismatch there rose from 0.22 % after three periods to 0.31 % after 16 and 0.33 %
after 40. The deck sets ``reltol=1e-4``: against a run at 1e-6 on the extraction at tt, 3.3 V,
the default moved the mismatch by up to 0.08 % and took the wrong level as the worst, and 1e-4
moved it by 0.02 %. A run of the extraction takes 3.5 to 4 minutes, most of it at 2.8 V.

From ``signoff sim signoff/driver.toml cp_step --samples 0`` on a copy of the tree at commit
6efe5c3 with the bench added, charges in pC:

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Netlist
     - Q_up
     - Q_dn
     - mismatch (%)
     - at (V)
     - idle step (mV)
   * - tt
     - 3.3
     - RC
     - 10.200
     - 10.126
     - 0.812
     - 0.5
     - 130.0
   * - ss_hot
     - 2.97
     - RC
     - 10.180
     - 10.098
     - 0.897
     - 0.5
     - 132.4
   * - ff_cold
     - 2.97
     - RC
     - 10.233
     - 10.143
     - 0.972
     - 0.5
     - 103.9
   * - tt
     - 3.3
     - schematic
     - 10.038
     - 10.005
     - 0.335
     - 1.65
     - 118.6
   * - ss_hot
     - 2.97
     - schematic
     - 10.034
     - 9.996
     - 0.378
     - 1.485
     - 121.3
   * - ff_cold
     - 2.97
     - schematic
     - 10.031
     - 9.997
     - 0.347
     - 1.485
     - 94.3

Switching adds to the DC mismatch of the same netlist, and the extraction more than doubles it,
with its worst at 0.5 V. The idle node jumps by 95 to 132 mV at the edges, so the switches see a
different drain voltage for the first part of each pulse.

The cp_loop bench
-----------------

A loop can not be broken from outside an extracted netlist, so ``benches/chargepump/cp_loop.sp`` judges each
loop by how its follower tracks a step of the output. ``up`` is high and ``dn`` low, so UP flows
into ``out`` and the replica loop is working. An ideal source holds ``out`` and steps it by 50 mV
in 1 ns, and back 60 us later. The deck runs this at three levels, after ``alterparam`` and
``reset``, and keeps the step inside the output range:

.. list-table::
   :header-rows: 1

   * - Run
     - Level (V)
     - ``out`` steps between (V)
   * - ``cp_loop_low.txt``
     - 0.5
     - 0.5 and 0.55
   * - ``cp_loop_mid.txt``
     - VDD/2
     - VDD/2 - 0.025 and VDD/2 + 0.025
   * - ``cp_loop_high.txt``
     - 2.8
     - 2.75 and 2.8

Each file holds ``v(out)``, ``v(xdut.x)``, ``v(xdut.idle)`` and ``v(xdut.vtrim)`` every 10 ns. The
post script ``python -m shunt_tiles.chargepump.cp_loop`` takes ``x`` as the amplifier's follower and ``idle``
as the buffer's, and prints for each (``amp_`` and ``buf_``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``overshoot_pct``
     - the largest excursion past the final value, over the output's step, in %, across the
       levels and both directions
   * - ``settle_us``
     - the longest time from the output's edge until the follower stays within 1 % of the step
   * - ``overshoot_at_v``, ``settle_at_v``
     - the level of the run where each is largest
   * - ``overshoot_step_mv``, ``settle_step_mv``
     - and the output's step there, +50 or -50

The final value is the follower's last sample before the next edge, so the script refuses a
follower that is still outside the 1 % band in the last quarter of any hold, before or after a
step. It also refuses a missing file or column, a number that does not parse or is not finite,
time that does not rise, and a follower whose step ends more than 10 % away from the output's.

The holds are long because of one case. At 2.97 V and 2.8 V, where the UP device is in triode,
the replica loop settles like a single pole of about 3.3 us in the schematic at ss, 100 C, and
takes 31 us to reach 1 % after extraction. The time step may grow to 1 us in the holds, which
keeps a run on the RC extraction to about a minute. That needs ``reltol=1e-6`` and ``trtol=1``.
At the default tolerances the overshoot came out 20 to 140 % high against a run with fixed 1 ns
steps. With them it agrees with a fixed-step run within 1 % on the schematic (1 ns steps) and
within 0.3 % on the extraction (2 ns steps).

``tests/test_cp_loop.py`` checks the bench against the loop-break AC of the schematic at tt,
3.3 V and 1.65 V. The step response computed from the loop gain, T / (1 + T), agrees with the
transient:

.. list-table::
   :header-rows: 1

   * - Loop
     - Crossing (MHz)
     - Phase margin (degrees)
     - Overshoot from the AC (%)
     - Overshoot of the bench (%)
     - Settling from the AC (us)
     - Settling of the bench (us)
   * - amplifier
     - 1.00
     - 64.8
     - 2.70
     - 3.07 and 2.69
     - 0.59
     - 0.59 and 0.60
   * - buffer
     - 2.15
     - 63.5
     - 6.25
     - 6.47 and 5.93
     - 0.34
     - 0.33 and 0.34

The bench's two figures are for the rising and the falling step. A plain two-pole loop of the
same margins would overshoot by 4.9 and 5.9 %.

The figures below are from ``signoff sim signoff/driver.toml cp_loop --samples 0`` on the working
tree of this change over commit 6efe5c3. Levels are in V, times in us.

.. list-table::
   :header-rows: 1

   * - Corner
     - VDD (V)
     - Netlist
     - Amplifier overshoot (%)
     - at
     - Buffer overshoot (%)
     - at
     - Amplifier settling
     - at
     - Buffer settling
     - at
   * - tt
     - 2.97
     - RC
     - 11.69
     - 1.485
     - 12.64
     - 1.485
     - 16.26
     - 2.8
     - 4.77
     - 2.8
   * - tt
     - 3.3
     - RC
     - 8.80
     - 1.65
     - 11.04
     - 1.65
     - 1.90
     - 0.5
     - 0.64
     - 0.5
   * - ss_hot
     - 2.97
     - RC
     - 11.62
     - 1.485
     - 12.87
     - 1.485
     - 31.46
     - 2.8
     - 8.54
     - 2.8
   * - ff_cold
     - 2.97
     - RC
     - 10.79
     - 1.485
     - 11.87
     - 1.485
     - 7.58
     - 2.8
     - 2.43
     - 2.8
   * - tt
     - 2.97
     - schematic
     - 4.77
     - 1.485
     - 7.79
     - 1.485
     - 13.39
     - 2.8
     - 3.86
     - 2.8
   * - tt
     - 3.3
     - schematic
     - 3.07
     - 1.65
     - 6.47
     - 1.65
     - 1.90
     - 0.5
     - 0.72
     - 0.5

After extraction both loops overshoot two to three times as much as in the schematic. Part of
this is wiring capacitance. The extraction puts 1.04 pF on ``x``, 0.76 pF on ``idle``, 0.41 pF on ``hold_gate``
and 1.32 pF on ``vtrim``. With these added to the schematic as capacitors to ground, the
amplifier's overshoot at tt, 3.3 V rose from 3.07 to 7.98 % (8.80 % extracted), and the buffer's
from 6.47 to 7.44 % (11.04 % extracted), so the buffer's loss has another cause too.

Open items
----------

- ``cp_step`` and ``cp_loop`` have no row in the specification, and ``signoff run`` runs only the
  benches that a row names, so CI runs their decks only on the schematic, in
  ``tests/test_cp_step.py`` and ``tests/test_cp_loop.py``. Their figures above are from
  ``signoff sim``.
- Switched, the extraction gives up to 0.97 % of charge mismatch (ff_cold, 2.97 V, 0.5 V) against
  0.35 % for the schematic. We have not yet traced which edges carry the extra charge.
- After extraction the buffer overshoots 12.9 % at ss_hot, 2.97 V, about what a two-pole loop
  with a margin near 53 degrees gives, and only part of its rise over the schematic is explained
  by the wiring capacitance.
- At ss_hot, 2.97 V and 2.8 V the replica loop takes 31 us to settle, against the 45 us after
  which the post script refuses a hold as unsettled. That margin was not checked over mismatch
  samples.
- At 2.97 V the random samples come within 0.45 % of the limit (see DC figures). About four times the
  area in the amplifier's input pairs, top sources and bottom mirror would halve that.
- The ``mirror`` tile joins its diode's drains to the gate strap along the whole row, so in a long
  row the reference current shifts the diode's gates by a few mV (see DC figures). A diode tie at
  the middle of the strap, or a wider strap, would take most of that out.
- ``make rules`` allows closed supply rings in the charge pump, because the guard rings of its
  eight pair tiles on ``vdd`` and ``vss`` are closed by design. It lists each ring it finds, but
  an accidental ring on a supply would be allowed there too.
