# shunt-tiles

shunt-tiles is a Python library of SKY130 thick-oxide layout tiles and the blocks built from them.
The tiles are fingered `nfet_g5v0d10v5` and `pfet_g5v0d10v5` transistors with short fingers whose
poly is contacted at both ends, inverters built from them, U-shaped supply rails that never close
into a ring, and via stacks. They are drawn with klayout.db, and each has a netlist generator in
Hdl21 that takes the same parameters.

The first block is `driver`, a 3.3 V inverter chain that drives a 300 fF modulator segment. It is
sized in code by logical effort, laid out whole from the tiles, and judged by `signoff`. The
sizing calibrates tau, the parasitic delay and gamma of a unit inverter from ngspice, solves the
optimum chain, works the bit-rate-first chain back from its last stage, and refines that in a
short ngspice search whose model carries the layout's parasitics. `doc/sizing.rst` shows the four
steps side by side. The search chose six stages, because no four-stage chain holds the output
edges, the inner nodes and the input capacitance together once the layout's parasitics are
counted (`doc/layout_parasitics.rst`).

## Set-up

Two commands do all the work:

    make        # confirms the driver's sizes, writes every GDS and netlist into build/
    make test   # unit tests, the rule check, then signoff run on every configuration

The driver's sizes are committed in `src/shunt_tiles/driver/sizing.json`, which the whole sizing
search writes (`make sizing-search`, about 4 minutes on 8 cores). `make` does not search again. It
runs the committed chain once more at the search's corners (edges, PRBS energy and eye, and the
n-well current at five corners, about 30 s) and stops when the chain no longer gives the stages
that the file lists, breaks a limit of the search, or moves any figure by more than 0.2 %. That
happens when a sizing source has changed, so run `make sizing-search` after such a change and
commit the file with it. `make sizing-report` then writes `doc/sizing.rst` from it, which is
committed too.

`make` creates two venvs under `build/`: `build/venv` (klayout, numpy, pytest, pytest-xdist) for the
layout, the sizing and the tests, and `build/venv-hdl21` (hdl21 7.0.0 and sky130-hdl21 7.0.0) for
the netlist generators, because Hdl21 pins its own pydantic. hdl21 7.0.0 installs only on Python
3.10 to 3.12, so that venv is made with the first of python3.12, python3.11, python3.10 and python3
on PATH that is such a version, and `make` stops with a message when there is none. Name another
with `make HDL21_PYTHON=/path/to/python3.12`. Our own ngspice runs read the committed `.spiceinit`
through SPICE_USERINIT_DIR, so they run with the same settings as signoff even with an empty HOME.
The unit tests run in `TEST_JOBS` workers (all cores unless given), each test file in one worker.

The project needs these tools on PATH: ngspice, Magic, Netgen, KLayout, xschem, openvaf and
`signoff`, with the sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off command. It
runs the kit's DRC, LVS and extraction and our benches at every corner of the locked limits.
Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has
failed items that are all listed on `signoff/pending`, which CI prints on every run.

## Layout

| Path | Contents |
|---|---|
| `src/shunt_tiles/driver/` | the driver: its layout (`layout.py`), the sizing (`sizing/`: calibration, logical-effort optimum, bit-rate-first sizing, the short ngspice search and the sizing report), the `edges` and `prbs` deck generators (`edges.py`, `prbs.py`), the eye and energy post script (`eye.py`) and the generators of its views (`views/`) |
| `src/shunt_tiles/chargepump/` | the charge pump: its schematic netlist and device groups (`schematic.py`), its layout from the tiles, wired on met3 and met4 (`layout.py`), and the post scripts of its benches (`cp_dc.py`, `cp_step.py`, `cp_loop.py`; `doc/chargepump.rst`) |
| `src/shunt_tiles/pll/` | the charge-pump PLL, built so far only in part: the bias cell's schematic (`bias.py`), layout (`layout_bias.py`) and the post script of its `bias_start` bench, the VCO's schematic (`vco.py`) and the post script of its `vco` bench (`vco_post.py`), the lock bench's command (`lock_command.py`) and the timed lock-length run (`lock_timing.py`) (`doc/pll.rst`) |
| `src/shunt_tiles/tiles/` | `mos`, `inverter`, `mirror`, `pair`, `guard`, `urail` and `via`, drawn with klayout.db |
| `src/shunt_tiles/netlist/` | Hdl21 generators of the schematic netlists |
| `src/shunt_tiles/` | what every block uses: the kit's layers and rules (`tech.py`), the parameter checks (`params.py`), the sizes reader (`sizes.py`), the ngspice runner (`spice.py`), the post scripts' reader and printer (`post.py`), the rule check (`rules.py`), the crossing study (`crossings.py`), the extraction at the kit's wiring corners (`wiring_styles.py`), the stand-in check on such an extraction (`stand_in.py`), the wiring scaler, an upper bound (`wiring_corner.py`), and the merge of parallel devices in an extracted netlist (`merge.py`) |
| `benches/driver/`, `benches/chargepump/`, `benches/pll/` | the ngspice decks that signoff runs on the extracted netlists, one folder a block; `benches/driver/prbs.sp` is written by `python -m shunt_tiles.driver.prbs`, and `benches/driver/edges.sp` by `python -m shunt_tiles.driver.edges` from the sizes file |
| `views/` | the driver's xschem symbol, LEF and Verilog-A model, each written by a generator in `src/shunt_tiles/driver/views/` |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design notes, the sizing report (`sizing.rst`), the energy attempts (`energy.rst`) and the design review table |
| `tests/faults/` | patches that plant a deliberate bug in a copy, for signoff's faults check |

The sizing step writes `build/driver/sizing.json`, which both the layout and the netlist
generators read, so the two views can not drift apart. The netlists are written by Hdl21. Each
transistor is an instance of the kit's subcircuit with its finger count as the SPICE multiplier
`m`, because the kit's own `mult` parameter scales only the mismatch.

## Views

The driver is handed over with these views. Each is committed and written by its generator, so
regenerate it after a change to the sizing or the layout.

| View | Generator | Checked by |
|---|---|---|
| `views/driver.sym` (xschem) | `python -m shunt_tiles.driver.views.symbol --sizing SIZES`, from the Hdl21 port list and the polarity | `tests/test_symbol.py` netlists a schematic that places it and compares the ports |
| `views/driver.lef` | `python -m shunt_tiles.driver.views.lef`, from `build/gds/driver.gds` | signoff's lef check, and its rebuilt check against the LEF that `make` writes |
| `views/driver.va` (Verilog-A, compiled by openvaf) | `python -m shunt_tiles.driver.views.characterise`, from the extracted driver at tt, 27 C, 3.3 V in the `edges` deck of its polarity | `tests/test_veriloga.py`, against the extracted driver into 300 and 150 fF |
| `doc/driver.rst` (datasheet) | `python -m shunt_tiles.driver.views.datasheet --run "..."`, from a signoff run | `tests/test_datasheet.py`, on its inputs and the page it writes |

The Verilog-A model is a threshold at VDD/2, a delay and an output resistance to the rail, for
fast behavioural simulation of the data path. It does not model the supply current.

A chain with an odd stage count inverts, so `out` carries the complement of `in`. The sizes file
says so in its `inverting` key, and the sizes reader refuses a file without the key or with one
that disagrees with the stage count. Everything that pairs an input edge with an output edge
reads it: the generated `edges` deck (each output edge is timed from the input edge of the other
sense), the eye and energy post script, the search's own edge and PRBS benches, and the
characteriser. The symbol then gets a bubble on `out`, the datasheet names the polarity in its
port table, and the Verilog-A model gets `inverting = 1`. The characteriser also reads the levels
of `in` and `out` before the first edge and refuses a polarity that the waveform contradicts.

The eye post script prints the latency it chose (`eye_latency_bits`) and the chain's slowest
delay from `in` to `out` at VDD/2 over the PRBS period (`chain_delay_bits`). The latency window is
4 bits, and a delay over 3 bits leaves less than a bit of it, so the script then prints a line
that starts with `latency:`. That line holds no `=`, so signoff does not read it as a figure.

## Tiles

Each tile is drawn by its module in `src/shunt_tiles/tiles/`, and `mos`, `inverter`, `mirror`,
`pair` and `guard` have Hdl21 generators in `src/shunt_tiles/netlist/generators.py` that take the
same parameters. Both sides check them with the same functions of `src/shunt_tiles/params.py`, so
a size that the layout refuses is refused by the netlist too. Lengths are in um and on the 0.005 um
grid.

| Tile | Parameters | Limits |
|---|---|---|
| `mos` | `device`, `w`, `l`, `nf`, `finger_max`, `rails` | `device` is `nfet_g5v0d10v5` or `pfet_g5v0d10v5`; 0.42 <= `w` <= `finger_max` <= 5.0; `l` >= 0.5; `nf` a whole number >= 1 |
| `inverter` | `nf_n`, `wn`, `nf_p`, `wp`, `l`, `finger_max` | each device within the `mos` limits, with its own finger count |
| `urail` | `length`, `arm_length` | `length` >= 1.54, room for two 0.7 um arms a met1 space apart; `arm_length` > 0; the bar is 1.2 um tall |
| `via` | `bottom`, `top`, `area` | a stack from `li`, `met1` or `met2` up to a higher one of them; `area` a box on the grid that holds a cut at each level |
| `mirror` | `device`, `w`, `l`, `m_ref`, `ratio`, `finger_max` | `device`, `w` and `l` within the `mos` limits, `l` 1.0 unless given; `m_ref` even and >= 2; `ratio` a whole number >= 1, and the output has `ratio * m_ref` fingers |
| `pair` | `device`, `w`, `l`, `nf`, `finger_max` | `device`, `w` and `l` within the `mos` limits, `l` 1.0 unless given; `nf` fingers for each device, a multiple of 4 and >= 4 |
| `guard` | `kind`, `box`, `open_side` | `kind` `p` (substrate) or `n` (nwell); `box` (left, bottom, right, top) on the grid with each side >= 0.31; `open_side` none for a closed ring, or `bottom`, `top`, `left` or `right` |

A `mos` with `rails=True` stands alone. Its U-shaped rail is a met1 bar over a contacted tap strip,
with an arm up each side, open on the drain side. An NMOS gets a substrate tap below it; a PMOS
gets an nwell tap above it, and one nwell covers the device and its tap. Every source and drain
strip rises to met2 in a `via` stack, the sources join a met2 bus on the rail's side and the
drains one on the open side, and met1 straps over both gate contact rows meet at a spine on the
left. The pins are d and s on met2, and g and b on met1. Without rails a `mos` has no taps and no
pins, for the blocks that wire it themselves, and `tests/test_tiles.py` holds its GDS to fixed hashes.

Every tile places a gate's contacts on its middle, rounded down to the grid. When `l` is an odd
count of grid steps (0.505 um, for example), the middle lies on a half step, and the contacts sit
2.5 nm left of it, so that no edge falls off the grid.

A `mirror` is one row of fingers: a dummy at each end, then pairs of fingers that share a drain,
the reference's pairs spread evenly through the output's and placed mirror-symmetrically where the
counts allow (1:4 with `m_ref` 2 reads D OO OO RR OO OO D). Each dummy's gate is tied on li to the
source strip at its end of the row. The reference drains rise on met1 into the gate strap above the
row, the output drains reach a met2 bus above it and the sources one below it, and an open `guard`
surrounds the row, open above the drains. A `pair` is two such rows facing each other across the
source bus, the upper one ABBA and the lower one BAAB (AB and BA at `nf` 4), so that each device
holds in one row the places the other holds in the other, and both centroids lie on the cell's
centre. At each end of a row one device's gate contacts take the nearer contact level and the
other's the farther one, and the ends swap. The drains reach met1 buses beyond the gate straps,
device 1's gate and drain spines lie on the left and device 2's on the right, and a closed `guard`
centred on the rows surrounds them. A `guard` is a tap band on tap, li and met1 round the box,
contacted along every side; an `n` ring's nwell covers the ring and all it encloses. The closed
rings are on the body net b, so their examples carry `closed_ring_allowed` for the rule check.

The tile examples are the fixed list `EXAMPLES` in `src/shunt_tiles/examples.py`. `make all` writes
`build/gds/<cell>.gds` and `build/spice/<cell>.spice` for each, and each is a `[[cell]]` of
`signoff/driver.toml`.

| Cell | Tile | Sizes | Ports, in order |
|---|---|---|---|
| `mos_nfet_w0p42_nf1`, `mos_nfet_w0p42_nf16`, `mos_nfet_w5_nf1`, `mos_nfet_w5_nf16` | `mos` with rails | `w` 0.42 or 5.0, `nf` 1 or 16, `l` 0.5 | d g s b |
| `mos_pfet_w0p42_nf1`, `mos_pfet_w0p42_nf16`, `mos_pfet_w5_nf1`, `mos_pfet_w5_nf16` | `mos` with rails | the same | d g s b |
| `inverter_nfn1_nfp3` | `inverter` | `nf_n` 1, `wn` 0.42, `nf_p` 3, `wp` 5.0, `l` 0.5 | in out vdd vss |
| `inverter_nfn4_nfp2` | `inverter` | `nf_n` 4, `wn` 5.0, `nf_p` 2, `wp` 0.42, `l` 0.5 | in out vdd vss |
| `mirror_nfet_1to4` | `mirror` | NMOS, `w` 2.0, `l` 1.0, `m_ref` 2, `ratio` 4 | ref out s b |
| `mirror_pfet_1to2` | `mirror` | PMOS, `w` 2.0, `l` 1.0, `m_ref` 2, `ratio` 2 | ref out s b |
| `pair_nfet_nf8` | `pair` | NMOS, `w` 2.0, `l` 1.0, `nf` 8 (ABBA / BAAB) | g1 g2 d1 d2 s b |
| `pair_pfet_nf4` | `pair` | PMOS, `w` 2.0, `l` 1.0, `nf` 4 (AB / BA) | g1 g2 d1 d2 s b |
| `guarded_mos_nfet_nf4` | a `mos` without rails in a closed `guard` | NMOS, `w` 2.0, `l` 0.5, `nf` 4 | d g s b |
| `mos_nfet_w2_l0p505_nf1` | `mos` with rails | NMOS, `w` 2.0, `l` 0.505, `nf` 1 | d g s b |
| `inverter_nfn3_nfp8_l0p635` | `inverter` | `nf_n` 3, `wn` 1.615, `nf_p` 8, `wp` 1.09, `l` 0.635 | in out vdd vss |
| `mirror_pfet_1to2_l1p985` | `mirror` | PMOS, `w` 1.37, `l` 1.985, `m_ref` 2, `ratio` 2 | ref out s b |
| `pair_nfet_nf4_l1p305` | `pair` | NMOS, `w` 2.0, `l` 1.305, `nf` 4 (AB / BA) | g1 g2 d1 d2 s b |
| `guarded_mos_nfet_nf3_l0p755` | a `mos` without rails in a closed `guard` | NMOS, `w` 1.5, `l` 0.755, `nf` 3 | d g s b |

The last five have an `l` of an odd count of grid steps, one for each tile that takes `l`.

`urail`, `via` and `guard` are never cells alone, because signoff's lvs refuses a cell that holds
no device. They are judged inside the examples instead.

| Tile | signoff (drc, lvs) | pytest geometry checks (`tests/test_tiles.py`) |
|---|---|---|
| `mos` | its 9 examples | limits, fingers and widths, poly contacted at both ends, every diffusion within 15 um of a tap of its type, pins on their own nets, no ring in the rails, drawn as before without rails |
| `inverter` | its 3 examples | own finger counts and poly, every gate row reaching the input on metal, no ring in the rails, nets apart |
| `urail` | inside the 12 `mos` and `inverter` examples | one open U that never rings; too short for two arms, no arm, or a length that is off the grid or not a number refused |
| `via` | the stacks on every strip of the 9 `mos` examples | cuts enclosed at each level; a wrong pair, an area that is not a box, or too small an area refused |
| `mirror` | its 3 examples | in `tests/test_analog_tiles.py`: limits, the finger order read from the layout's nets (a dummy at each end, the reference's pairs among the output's), counts 1:N, dummy gates on the sources, every diffusion within 15 um of a tap, the output current at 50 uA against a hand calculation |
| `pair` | its 3 examples | in `tests/test_analog_tiles.py`: limits, each device's gate centroid on the cell's centre for three sizes, half of each device in each row, taps |
| `guard` | closed round both `guarded_mos` examples and the three pairs, open round the three mirrors | in `tests/test_analog_tiles.py`: one hole when closed, none when open on any side, every side contacted along its length, an nwell only in an n ring, limits |

## Rule check

`python -m shunt_tiles.rules` holds a GDS to the three rules of our own that the kit's deck does
not judge: no finger wider than the set maximum, every poly stripe over diffusion contacted at
both ends, and no supply net whose metal closes into a ring. A supply is found by its label on
any metal from li to met4 and followed through the vias, and its rings are looked for on met1 to
met4. It prints one line for each violation with its rule, net and place in um, and exits 1 when
it finds one and 2 when it can not run. `make rules`, part of `make test`, runs it on the driver,
the charge pump and every tile example.

A guard ring is the one ring we draw on purpose. With `--guard-rings-allowed REASON` the check
accepts a supply ring when it is a guard ring's met1 lying on its closed tap ring, which means the
ring is on met1 and the box around its hole is exactly the hole of a closed tap ring. A met1
landing that stands into the hole from the ring keeps it a guard ring. A strap across the hole, a
second ring hung on the guard ring, a copy of the ring on met2, or met1 that leaves the hole a grid
step smaller than the tap's is still a violation. Each accepted ring is listed with the reason,
followed by their count, for example

    supply-ring net vdd at (143.270, 106.955) um: the met1 closes into a ring around a 283.820 x 16.210 um hole (allowed guard ring: the guard rings of its pair tiles close round them on vdd and vss)
    rules: chargepump: 8 guard rings allowed: the guard rings of its pair tiles close round them on vdd and vss

The charge pump is flat, so the check can not go by cell name. Its only closed tap rings are the
guard rings of its pair tiles, and the Makefile allows them on `vdd` and `vss` with the reason
above. A tile example whose guard ring closes on its body net (the pairs and the guarded mos)
gives the reason in `src/shunt_tiles/examples.py` (`closed_ring_allowed`). A blank reason, or one
with a line break in it, stops the check with exit 2. Three planted faults in `tests/faults/`
(gate contacts at one end, a closed U-rail, fingers 5 nm over the maximum) are `[[fault]]` entries
whose command is the rule check. The first two are planted in the tiles. The third is planted in
the driver's layout, which runs the wider device of every stage on to one grid step over the
maximum, so it trips whatever the sizes file says.

## Wiring corners

The kit's wiring corners are Magic extraction styles in its tech file, `ngspice(hrhc)` (high
resistance and capacitance) and `ngspice(lrlc)`. Signoff extracts in the nominal style at every
corner, so its res and cap corners move only the kit's resistor and capacitor models and leave the
extracted wiring nominal. We therefore extract the driver again at each style in signoff's own
flow. `python -m shunt_tiles.wiring_styles` builds a copy of the kit under `build/` that links to
the real one except for Magic's start-up file, which loads the kit's own and then selects the
style, and runs `signoff extract` with `PDK_ROOT` on that copy. Both of signoff's Magic passes
(capacitance, then resistance) take the style, and signoff writes the netlist with its own port
order and net names, so every deck takes it in place of signoff's extraction. The script refuses a
style that is not one of the kit's four, and it fails unless every `.ext` file records the style
and the capacitance rises at `hrhc` and falls at `lrlc` against the nominal extraction.

| Target | Contents |
|---|---|
| `build/extracted/driver.spice` | signoff's own extraction (`signoff extract`) |
| `build/extracted/driver.hrhc.spice`, `build/extracted/driver.lrlc.spice` | the same flow at each wiring style |
| `make wiring-corner` | the stand-in below, run by `make test` after signoff |
| `make wiring-fit` | outside CI: the three fit chains of the sizing model extracted at each style, and the fit of each |

`make wiring-corner` stands in for the point that signoff can not run. It takes signoff's own
`edges` deck at ss, 100 C, 2.97 V from `signoff sim --schematic` (the deck is the same as on the
extraction), puts the `hrhc` extraction in place of the driver, runs ngspice again and holds both
edges to 200 ps. It prints both edges and the input capacitance into `build/wiring_corner.txt`,
exits 1 over a limit and 2 when it can not run, and takes about 5 s (12 s with both extractions).
`make test` runs it after signoff. The eye row is set at the same point, and
`tests/test_wiring_corner_eye.py` runs the `prbs` bench there on the `hrhc` extraction in the
same way, with its eye held to 90 %. That test is a listed miss today (20.1 % for attempt 3,
`doc/energy.rst`). `make crossings` runs the `prbs` bench on the same extractions at the other
points too (`doc/crossings.rst`).

The sizing model takes the wiring at each style from `LAYOUT_HRHC` and `LAYOUT_LRLC` in
`src/shunt_tiles/driver/sizing/parasitics.py`. Each is fitted to the same three chains as the
nominal `LAYOUT`, extracted at its style, with the style's own contact resistance per cut from the
tech file. For the driver of commit 06fff28 the figures are these.

| Wiring | Point | Wiring capacitance (fF) | Extracted rise / fall (ps) | Model rise / fall (ps) | Extracted / model input (fF) |
|---|---|---|---|---|---|
| nominal | ss, 100 C, 2.97 V | 142.4 | 192.6 / 194.7 | 191.8 / 191.6 | 12.5 / 16.1 |
| `hrhc` | ss, 100 C, 2.97 V | 175.5 | 208.1 / 212.1 | 206.4 / 207.5 | 14.3 / 19.2 |
| `lrlc` | ff, -40 C, 3.63 V | 127.2 | 103.4 / 107.9 | 103.0 / 106.2 | 12.0 / 15.1 |

The model's fall at `hrhc` is 2.2 % short of the extraction's, just outside the 2 % that
`tests/test_extraction.py` asks, so that case is a listed miss. The model's input capacitance lies
3 to 5 fF over the extraction's on this six-stage chain, but on the chain of attempt 3 the two
agree (21.12 fF each at ss, 100 C, 2.97 V with `hrhc` wiring), so the search's bound on it is not
conservative in general.

`python -m shunt_tiles.wiring_corner`, which scales every extracted resistor and capacitor by the
kit's OpenRCX max over nom ratios, stays in `make crossings` only as an upper bound. Those rules'
nom lies outside the span of their own min and max for coupling, and one factor for every
capacitor also doubles the coupling inside the devices' own wiring.

## PLL

`signoff/pll.toml` judges the charge-pump PLL of the next release against the locked
`signoff/pll.limits.toml`. It lists the cells as they are built, so far `bias`, the 50 uA
reference with its start-up branch, with the `bias_start` bench and the fault that removes the
start-up branch, and `vco`, judged on its schematic by the `vco` bench until it is laid out. Every
other row of the limits file stands on `signoff/pending` under `pll:` until its cell and bench exist.
`python -m shunt_tiles.merge IN OUT` merges an extracted netlist's exactly parallel MOS devices and
prints the instance counts before and after, for the lock bench of a later part
(`src/shunt_tiles/pll/lock_command.py`). One `bias_start` run takes about 1 s on the schematic and about 8 s on
the RC extraction, one `vco` run 12.5 s on the schematic, and the whole configuration about
1.5 minutes on 8 cores. The bias cell and the VCO are
written as plain SPICE, because the project's Hdl21 generators bind neither the kit's poly
resistor nor its MIM capacitor. `doc/pll.rst` gives the design and the figures.

## CI

`.ci/run` installs make if it is missing, checks the tools, runs `make test` and prints
`signoff/pending`. `make signoff` runs `signoff run` on every configuration in `signoff/` (each
`*.toml` that is not a limits file), even after one has failed, and keeps each one's output in
`build/signoff-NAME.out`. CI fails when `make test` exits non-zero, and when any configuration has
no verdict or a last line other than SIGNOFF PASS or SIGNOFF OPEN.

Whole runs of `.ci/run` on clean clones of commit a743ca7 with an empty HOME:

| Cores | Time | Sizing confirmation | Unit tests | driver spec | driver faults | pll spec | pll faults |
|---|---|---|---|---|---|---|---|
| 8 | 12 min 0 s | 42 s | 2 min 10 s | 3 min 38 s | 2 min 7 s | 44 s | 54 s |
| 4 (`taskset -c 0-3`) | 16 min 23 s | 38 s | 2 min 50 s | 7 min 27 s | 1 min 52 s | 1 min 12 s | 51 s |

Both ended in SIGNOFF OPEN for each configuration, and `make wiring-corner` passed in both. The
driver's spec check runs `edges` and `prbs` at 15 points each and `cp_dc` at 31 (15 points and 16
mismatch samples) on the RC extractions, and the PLL's runs `bias_start` on the bias cell's RC
extraction and `vco` on its schematic at 15 points each. The unit tests include one `prbs` run on
the `hrhc` extraction (about 100 s) and the charge pump's extraction merged and unmerged. The
4-core run is at most 66 core-minutes of the 240 that the plan allows.
