"""Run time of a lock-length transient: the charge pump's extraction beside a stand-in ring."""

import argparse
import resource
import sys
import time
from pathlib import Path

from shunt_tiles import merge, spice

# A five-stage ring of our own unit inverters stands in for the VCO, each stage starved through
# an nfet on vctrl. The step of vctrl from 1.5 to 1.8 V at 100 ns takes the place of the loop.
RING = """.subckt ring_stage in out vdd vss vctrl
xp out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.5 l=0.5
xn out in tail vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xs tail vctrl vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends ring_stage
vctrl vctrl 0 pwl(0 1.5 100n 1.5 101n 1.8)
x1 r1 r2 vdd vss vctrl ring_stage
x2 r2 r3 vdd vss vctrl ring_stage
x3 r3 r4 vdd vss vctrl ring_stage
x4 r4 r5 vdd vss vctrl ring_stage
x5 r5 r1 vdd vss vctrl ring_stage
"""

# The pump runs beside the ring with UP and DOWN both 1 ns wide in every 8 ns reference period,
# as the phase detector gives them at lock, into 20 pF held near VDD/2 through 1 Mohm.
PUMP = """vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 50u
vup up 0 pulse(0 {vdd} 2n 50p 50p 1n 8n)
vdn dn 0 pulse(0 {vdd} 2n 50p 50p 1n 8n)
vset set 0 {half}
rset set filter 1meg
cfilter filter 0 20p
xdut vdd vss iref up dn filter chargepump
.include {netlist}
.options klu
"""
MEASURES = ("ring_period_ns", "filter_end_v")


def deck(netlist, stop_ns, vdd=3.3):
    body = PUMP.format(vdd=vdd, half=vdd / 2, netlist=Path(netlist).resolve()) + RING
    last = stop_ns - 20
    control = [
        f"tran 5p {stop_ns}n 0 5p",
        f"meas tran period trig v(r1) val={vdd / 2} rise=1 td={last}n targ v(r1) val={vdd / 2} rise=2 td={last}n",
        "let ring_period_ns = period * 1e9",
        "print ring_period_ns",
        f"meas tran filter_end_v find v(filter) at={stop_ns}n",
    ]
    return spice.compose("charge pump and stand-in ring, lock-length run time", "tt", body, temp=27, control=control)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.pll.lock_timing")
    parser.add_argument("netlist", type=Path, help="the charge pump's capacitance-only extraction")
    parser.add_argument("--work", type=Path, required=True)
    parser.add_argument("--stop-ns", type=float, default=1300)
    parser.add_argument("--unmerged", action="store_true")
    args = parser.parse_args(argv)

    netlist = args.netlist
    if not args.unmerged:
        text, before, after = merge.merge(netlist.read_text())
        netlist = args.work / "merged.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(text)
        print(f"{before} MOS instances before the merge, {after} after")

    # The CPU time of ngspice is reported beside the wall time, because other runs on the same
    # cores stretch the wall time by as much as they take.
    start = time.monotonic()
    cpu_start = child_cpu_seconds()
    figures = spice.run(deck(netlist, args.stop_ns), args.work / "run", MEASURES, timeout=4 * 3600)
    cpu = child_cpu_seconds() - cpu_start
    seconds = time.monotonic() - start
    for name in MEASURES:
        print(f"{name} = {figures[name]:.6g}")
    print(f"run_time_s = {seconds:.1f}")
    print(f"cpu_time_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
