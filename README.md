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

    make        # sizes the driver, writes its GDS and netlists into build/
    make test   # unit tests, then signoff run on every configuration

`make sizing-report` writes `doc/sizing.rst` from the sizes file. The page is committed, so run it
after a change to the sizing and commit it with the change.

`make` creates two venvs under `build/`: `build/venv` (klayout, numpy, pytest) for the layout, the
sizing and the tests, and `build/venv-hdl21` (hdl21 7.0.0 and sky130-hdl21 7.0.0) for the netlist
generators, because Hdl21 pins its own pydantic. Our own ngspice runs read the committed
`.spiceinit` through SPICE_USERINIT_DIR, so they run with the same settings as signoff even with
an empty HOME.

The project needs these tools on PATH: ngspice, Magic, Netgen, KLayout and `signoff`, with the
sky130A kit under `$PDK_ROOT`. `signoff` is the project's sign-off command. It runs the kit's DRC,
LVS and extraction and our benches at every corner of `signoff/driver.limits.toml`. Only a run
whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that
are all listed on `signoff/pending`, which CI prints on every run.

## Layout

| Path | Contents |
|---|---|
| `src/shunt_tiles/tiles/` | `mos`, `inverter`, `urail` and `via`, drawn with klayout.db |
| `src/shunt_tiles/blocks/driver.py` | the whole driver layout, from the sizes file |
| `src/shunt_tiles/netlist/` | Hdl21 generators of the schematic netlists |
| `src/shunt_tiles/sizing/` | calibration, logical-effort optimum, bit-rate-first sizing, the short ngspice search and the sizing report |
| `benches/` | ngspice decks that signoff runs on the extracted netlists; `prbs.sp` is written by `python -m shunt_tiles.prbs` |
| `src/shunt_tiles/eye.py` | the `prbs` bench's post script: eye height, energy per bit and the analytic comparison |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | design notes and the design review table |
| `tests/faults/` | patches that plant a deliberate bug in a copy, for signoff's faults check |

The sizing step writes `build/driver/sizing.json`, which both the layout and the netlist
generators read, so the two views can not drift apart. The netlists are written by Hdl21. Each
transistor is an instance of the kit's subcircuit with its finger count as the SPICE multiplier
`m`, because the kit's own `mult` parameter scales only the mismatch.

## CI

`.ci/run` checks the tools, runs `make test` and prints `signoff/pending`. It fails when the unit
tests fail or when signoff ends in anything but PASS or OPEN.

A whole `.ci/run` on a clean clone with an empty HOME took 12 min 22 s on two cores of this
machine (`taskset -c 0,1`, at commit d04c93d, with the `prbs` bench), ending in SIGNOFF OPEN. Of
that, the unit tests took 2 min 9 s, signoff's spec check, which runs `edges` and `prbs` at 15
points each, 7 min 19 s, and its faults check 54 s.
