"""The edges bench, written for the chain's polarity by python -m shunt_tiles.driver.edges SIZES benches/driver/edges.sp."""

import argparse
import sys
from pathlib import Path

from shunt_tiles import sizes

HEAD = """\
* edges: driver into 300 fF, 1 Gb/s square wave through a stated thick-oxide source inverter
* Generated from the sizes file by `python -m shunt_tiles.driver.edges SIZES benches/driver/edges.sp`; edit the generator, not this file.

* supplies, each stage of the bench on its own source
vdd vdd 0 {vdd}
vss vss 0 0
vsrc vsrc 0 {vdd}

* 1010 at 1 Gb/s with 50 ps ramps, inverted once by the source
vstim stim 0 pulse(0 {vdd} 1n 50p 50p 950p 2n)

* source: the logic that feeds the driver, a thick-oxide inverter of 1 um / 2.6 um;
* vcin measures the charge that the driver's input draws
xsn src stim 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xsp src stim vsrc vsrc sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=0.5
vcin src in 0

xdut in out vdd vss driver
cload out 0 300f

* 5 ps maximum step; against 1 ps it moved the edges at ss_hot, 2.97 V by 0.1 ps
.tran 5p 7n 0 5p

* second rising and falling edge, one period after start-up
.meas tran rise_s trig v(out) val={0.1*vdd} rise=2 targ v(out) val={0.9*vdd} rise=2
.meas tran fall_s trig v(out) val={0.9*vdd} fall=2 targ v(out) val={0.1*vdd} fall=2
"""

FOLLOWING = """\
.meas tran delay_rise_s trig v(in) val={0.5*vdd} rise=2 targ v(out) val={0.5*vdd} rise=2
.meas tran delay_fall_s trig v(in) val={0.5*vdd} fall=2 targ v(out) val={0.5*vdd} fall=2
"""

# The input starts high, so the second fall of in leads the second rise of an inverted out.
INVERTING = """\
* the chain inverts, so each output edge is timed from the input edge of the other sense
.meas tran delay_rise_s trig v(in) val={0.5*vdd} fall=2 targ v(out) val={0.5*vdd} rise=2
.meas tran delay_fall_s trig v(in) val={0.5*vdd} rise=2 targ v(out) val={0.5*vdd} fall=2
"""

TAIL = """\

* input charge over one whole rising edge of in (source output), as a capacitance
.meas tran q_in integ i(vcin) from=3.95n to=4.95n
.meas tran t_rise_ps param='rise_s*1e12'
.meas tran t_fall_ps param='fall_s*1e12'
.meas tran t_delay_ps param='max(delay_rise_s, delay_fall_s)*1e12'
.meas tran c_in_ff param='q_in/vdd*1e15'

.end
"""


def deck(inverting):
    return HEAD + (INVERTING if inverting else FOLLOWING) + TAIL


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.driver.edges",
                                     description="Write the edges bench for the polarity of a sizes file.")
    parser.add_argument("sizes", type=Path, help="sizes file, such as build/driver/sizing.json")
    parser.add_argument("out", type=Path, help="deck to write, such as benches/driver/edges.sp")
    args = parser.parse_args(argv)
    try:
        sizing = sizes.load(args.sizes)
    except sizes.SizingError as error:
        parser.exit(1, f"edges: {error}\n")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(deck(sizing.inverting))
    return 0


if __name__ == "__main__":
    sys.exit(main())
