"""Tests of the cp_loop bench's post script, and one run of the bench against a loop-break AC."""

import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shunt_tiles import spice
from shunt_tiles.chargepump import cp_loop, schematic as chargepump
from test_chargepump import bench_parts

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "chargepump" / "cp_loop.sp"
VDD = 3.3
LINE = re.compile(r"^(\w+) = (\S+)$")


# Synthetic records on the deck's time line. The deck's 1 ns edges at 1 and 61 us fall between
# two of its 10 ns samples, so v(out) crosses half its step 5 ns after each.

SAMPLE = 10e-9
EDGES = (1e-6 + SAMPLE / 2, 61e-6 + SAMPLE / 2)
STOP = 121e-6
STEP = 0.05
TIME = np.round(np.arange(0, STOP + SAMPLE / 2, SAMPLE), 12)


def second_order(elapsed, zeta, frequency=1e6):
    """Unit step response of a second-order low pass, zero before the step."""
    omega = 2 * np.pi * frequency
    damped = omega * math.sqrt(1 - zeta**2)
    phase = math.acos(zeta)
    after = np.clip(elapsed, 0, None)
    response = 1 - np.exp(-zeta * omega * after) / math.sqrt(1 - zeta**2) * np.sin(damped * after + phase)
    return np.where(elapsed > 0, response, 0.0)


def first_order(elapsed, tau):
    after = np.clip(elapsed, 0, None)
    return np.where(elapsed > 0, 1 - np.exp(-after / tau), 0.0)


def overshoot_of(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))


def out_steps(low, step=STEP, time=TIME):
    up = (time >= EDGES[0]) & (time < EDGES[1])
    return low + step * up


def follower(low, shape, step=STEP, time=TIME):
    """A follower of out_steps, whose response to each step is shape(time since the step)."""
    return low + step * (shape(time - EDGES[0]) - shape(time - EDGES[1]))


def write_record(path, out, amp, buf, time=TIME, header=("time", "v(out)", "v(xdut.x)", "v(xdut.idle)", "v(xdut.vtrim)")):
    trim = np.full(time.shape, 1.9)
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(time, out, amp, buf, trim)]
    Path(path).write_text(" " + " ".join(header) + "\n" + "\n".join(rows) + "\n")
    return Path(path)


def lows(vdd=VDD):
    """The lower output level of each run, as the deck sets it."""
    levels = cp_loop.levels(vdd)
    return {key: min(max(level - STEP / 2, 0.5), 2.8 - STEP) for key, level in levels.items()}


def write_run(folder, amp=None, buf=None, vdd=VDD):
    """All three files; amp and buf map a run's key to a response shape, a well-damped one by default."""
    amp = amp or {}
    buf = buf or {}
    for key, low in lows(vdd).items():
        amp_shape = amp.get(key, lambda elapsed: second_order(elapsed, 0.9))
        buf_shape = buf.get(key, lambda elapsed: second_order(elapsed, 0.9, 2e6))
        write_record(Path(folder) / cp_loop.FILES[key], out_steps(low), follower(low, amp_shape), follower(low, buf_shape))
    return Path(folder)


def figures(folder, vdd=VDD):
    return cp_loop.figures(cp_loop.read_run(folder), vdd)


# known responses

@pytest.mark.parametrize("zeta", [0.4, 0.6, 0.8])
def test_second_order_overshoot_is_the_textbook_one(tmp_path, zeta):
    results = figures(write_run(tmp_path, amp={"mid": lambda elapsed: second_order(elapsed, zeta)}))
    assert results["amp_overshoot_pct"] == pytest.approx(overshoot_of(zeta), rel=1e-3)
    assert results["amp_overshoot_at_v"] == pytest.approx(VDD / 2)


def test_first_order_settles_at_tau_times_log_100(tmp_path):
    tau = 2e-6
    results = figures(write_run(tmp_path, buf={"low": lambda elapsed: first_order(elapsed, tau)}))
    assert results["buf_settle_us"] == pytest.approx(tau * math.log(100) * 1e6, rel=1e-3)
    assert results["buf_settle_at_v"] == pytest.approx(0.5)
    assert results["buf_overshoot_pct"] == pytest.approx(overshoot_of(0.9), rel=1e-2)
    assert results["buf_overshoot_at_v"] != pytest.approx(0.5)


@pytest.mark.parametrize("height, settled_by_us", [(0.0099, 2.0), (0.0101, 20.0)])
def test_late_bump_either_side_of_the_band(tmp_path, height, settled_by_us):
    # a bump of one us at 19 to 20 us after the step, in the direction of the step
    def shape(elapsed):
        bump = height * ((elapsed >= 19e-6) & (elapsed < 20e-6))
        return first_order(elapsed, 0.3e-6) + bump

    results = figures(write_run(tmp_path, amp={"high": shape}))
    assert results["amp_settle_us"] <= settled_by_us
    assert results["amp_settle_us"] > settled_by_us - 1.0
    assert results["amp_overshoot_pct"] == pytest.approx(height * 100, rel=1e-6)


@pytest.mark.parametrize("zeta", [0.5895, 0.5928])
def test_overshoot_either_side_of_ten_percent(tmp_path, zeta):
    # 10 % overshoot is a damping of 0.59116; these give 10.10 and 9.90 %
    results = figures(write_run(tmp_path, buf={"high": lambda elapsed: second_order(elapsed, zeta)}))
    assert (results["buf_overshoot_pct"] > 10) == (zeta < 0.59116)
    assert results["buf_overshoot_pct"] == pytest.approx(overshoot_of(zeta), rel=1e-3)


def test_falling_step_is_measured_the_same_way(tmp_path):
    # overshoot only on the way down: the rising step's response is well damped
    def shape(elapsed):
        return second_order(elapsed, 0.9)

    folder = write_run(tmp_path)
    low = lows()["mid"]
    amp = low + STEP * (shape(TIME - EDGES[0]) - second_order(TIME - EDGES[1], 0.5))
    write_record(folder / cp_loop.FILES["mid"], out_steps(low), amp, follower(low, shape))
    results = figures(folder)
    assert results["amp_overshoot_pct"] == pytest.approx(overshoot_of(0.5), rel=1e-3)
    assert results["amp_overshoot_step_mv"] == pytest.approx(-50, rel=1e-6)


def test_middle_level_is_half_the_supply(tmp_path):
    folder = write_run(tmp_path, amp={"mid": lambda elapsed: second_order(elapsed, 0.5)}, vdd=2.97)
    results = figures(folder, vdd=2.97)
    assert results["amp_overshoot_at_v"] == pytest.approx(1.485)


# the worst of unequal values, in both orders

@pytest.mark.parametrize("first, second", [("low", "high"), ("high", "low")])
def test_worst_overshoot_over_levels_either_order(tmp_path, first, second):
    results = figures(write_run(tmp_path, amp={
        first: lambda elapsed: second_order(elapsed, 0.5),
        second: lambda elapsed: second_order(elapsed, 0.7),
    }))
    assert results["amp_overshoot_pct"] == pytest.approx(overshoot_of(0.5), rel=1e-3)
    assert results["amp_overshoot_at_v"] == pytest.approx(cp_loop.levels(VDD)[first])


@pytest.mark.parametrize("first, second", [("mid", "high"), ("high", "mid")])
def test_worst_settling_over_levels_either_order(tmp_path, first, second):
    results = figures(write_run(tmp_path, buf={
        first: lambda elapsed: first_order(elapsed, 3e-6),
        second: lambda elapsed: first_order(elapsed, 1e-6),
    }))
    assert results["buf_settle_us"] == pytest.approx(3 * math.log(100), rel=1e-3)
    assert results["buf_settle_at_v"] == pytest.approx(cp_loop.levels(VDD)[first])


@pytest.mark.parametrize("slow_edge", [0, 1])
def test_worst_of_rising_and_falling_steps(tmp_path, slow_edge):
    taus = [1e-6, 1e-6]
    taus[slow_edge] = 2e-6
    folder = write_run(tmp_path)
    low = lows()["mid"]
    amp = low + STEP * (first_order(TIME - EDGES[0], taus[0]) - first_order(TIME - EDGES[1], taus[1]))
    write_record(folder / cp_loop.FILES["mid"], out_steps(low), amp, amp)
    results = figures(folder)
    assert results["amp_settle_us"] == pytest.approx(2 * math.log(100), rel=1e-3)
    assert results["amp_settle_step_mv"] == pytest.approx(50 if slow_edge == 0 else -50, rel=1e-6)


def test_loops_are_judged_apart(tmp_path):
    results = figures(write_run(
        tmp_path,
        amp={"mid": lambda elapsed: second_order(elapsed, 0.7)},
        buf={"low": lambda elapsed: second_order(elapsed, 0.5)},
    ))
    assert results["amp_overshoot_pct"] == pytest.approx(overshoot_of(0.7), rel=1e-3)
    assert results["buf_overshoot_pct"] == pytest.approx(overshoot_of(0.5), rel=1e-3)
    assert results["buf_overshoot_at_v"] == pytest.approx(0.5)


# refused records

def test_missing_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / cp_loop.FILES["high"]).unlink()
    with pytest.raises(cp_loop.StepError, match="cp_loop_high.txt does not exist"):
        figures(tmp_path)


def test_missing_column_fails(tmp_path):
    folder = write_run(tmp_path)
    low = lows()["low"]
    header = ("time", "v(out)", "v(xdut.x)", "v(xdut.hold_gate)", "v(xdut.vtrim)")
    write_record(folder / cp_loop.FILES["low"], out_steps(low), out_steps(low), out_steps(low), header=header)
    with pytest.raises(cp_loop.StepError, match=r"cp_loop_low.txt line 1 has no column v\(xdut.idle\)"):
        figures(folder)


@pytest.mark.parametrize("garbled", ["5.0e-0x5", "nan", "inf", "-inf", "--"])
def test_garbled_number_fails(tmp_path, garbled):
    folder = write_run(tmp_path)
    path = folder / cp_loop.FILES["mid"]
    lines = path.read_text().splitlines()
    fields = lines[300].split()
    fields[2] = garbled
    lines[300] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cp_loop.StepError, match="cp_loop_mid.txt line 301"):
        figures(folder)


def test_short_row_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / cp_loop.FILES["mid"]
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cp_loop.StepError, match="line 41 has 3 values"):
        figures(folder)


def test_time_going_back_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / cp_loop.FILES["low"]
    lines = path.read_text().splitlines()
    lines[20], lines[21] = lines[21], lines[20]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cp_loop.StepError, match="line 22: time"):
        figures(folder)


def test_empty_file_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / cp_loop.FILES["low"]).write_text("")
    with pytest.raises(cp_loop.StepError, match="is empty"):
        figures(folder)


@pytest.mark.parametrize("hold_us, refused", [(39.0, False), (36.0, True)])
def test_record_cut_short_either_side_of_settling(tmp_path, hold_us, refused):
    # The final value is the last sample, so a follower with a time constant tau, cut off after
    # a hold T, settles at tau ln(1 / (0.01 + exp(-T / tau))): 28.5 us of 39 us, 27.8 us of 36 us.
    tau = 6.5e-6
    folder = write_run(tmp_path)
    low = lows()["high"]
    time = TIME[TIME <= EDGES[1] + hold_us * 1e-6]
    slow = low + STEP * (first_order(time - EDGES[0], 0.2e-6) - first_order(time - EDGES[1], tau))
    out = out_steps(low, time=time)
    write_record(folder / cp_loop.FILES["high"], out, slow, out, time=time)
    if refused:
        with pytest.raises(cp_loop.StepError, match="too short to settle"):
            figures(folder)
    else:
        hold = time[-1] - EDGES[1]
        settle = tau * math.log(1 / (cp_loop.BAND + math.exp(-hold / tau)))
        assert figures(folder)["amp_settle_us"] == pytest.approx(settle * 1e6, rel=1e-3)


def test_record_ending_at_the_step_fails(tmp_path):
    folder = write_run(tmp_path)
    low = lows()["mid"]
    time = TIME[TIME <= 61.01e-6]
    out = out_steps(low, time=time)
    write_record(folder / cp_loop.FILES["mid"], out, follower(low, lambda elapsed: first_order(elapsed, 0.2e-6), time=time), out, time=time)
    with pytest.raises(cp_loop.StepError, match="too short to settle"):
        figures(folder)


def test_moving_before_the_step_fails(tmp_path):
    folder = write_run(tmp_path)
    low = lows()["low"]
    drift = low + 0.01 * np.exp(-TIME / 0.5e-6) + STEP * (first_order(TIME - EDGES[0], 0.2e-6) - first_order(TIME - EDGES[1], 0.2e-6))
    write_record(folder / cp_loop.FILES["low"], out_steps(low), drift, out_steps(low))
    with pytest.raises(cp_loop.StepError, match=r"hold from 0 to 1 us \(lines 2 to 102\), so the record is too short to settle"):
        figures(folder)


@pytest.mark.parametrize("reach, refused", [(0.905, False), (0.895, True), (1.095, False), (1.105, True), (0.0, True)])
def test_follower_reach_either_side_of_ten_percent(tmp_path, reach, refused):
    folder = write_run(tmp_path)
    low = lows()["mid"]
    short = follower(low, lambda elapsed: reach * first_order(elapsed, 0.2e-6))
    write_record(folder / cp_loop.FILES["mid"], out_steps(low), out_steps(low), short)
    if refused:
        with pytest.raises(cp_loop.StepError, match=r"v\(xdut.idle\) on the \+50 mV step of v\(out\) at 1.005 us moved .* by line 6102, so it does not follow"):
            figures(folder)
    else:
        figures(folder)


def test_output_without_a_step_fails(tmp_path):
    folder = write_run(tmp_path)
    flat = np.full(TIME.shape, 1.65)
    write_record(folder / cp_loop.FILES["mid"], flat, flat, flat)
    with pytest.raises(cp_loop.StepError, match="no step to follow"):
        figures(folder)


def test_record_of_another_level_fails(tmp_path):
    folder = write_run(tmp_path)
    low = lows()["low"]
    write_record(folder / cp_loop.FILES["high"], out_steps(low), out_steps(low), out_steps(low))
    with pytest.raises(cp_loop.StepError, match="leaves out the run's level of 2.8 V"):
        figures(folder)


# the deck and the script agree

def test_deck_writes_the_files_and_columns_the_script_reads():
    text = DECK.read_text()
    writes = re.findall(r"^wrdata (\S+) (.+)$", text, re.MULTILINE)
    assert [name for name, _ in writes] == [cp_loop.FILES[key] for key in ("low", "mid", "high")]
    for _, columns in writes:
        assert {cp_loop.OUT, *cp_loop.LOOPS.values()} <= set(columns.split())
    assert re.findall(r"^alterparam which=(\d)$", text, re.MULTILINE) == ["2", "3"]
    assert "set wr_singlescale" in text and "set wr_vecnames" in text

    # the step of the synthetic records is the deck's
    pwl = re.findall(r"^vout out 0 pwl\((.+)\)$", text, re.MULTILINE)
    assert len(pwl) == 1
    times = [word for word in re.sub(r"\{[^}]*\}", "level", pwl[0]).split() if word != "level"]
    assert times == ["0", "1u", "1.001u", "61u", "61.001u", "121u"]
    assert re.search(r"^\.param which=1 dv=50m$", text, re.MULTILINE)
    assert re.findall(r"^tran (\S+) (\S+)", text, re.MULTILINE) == [("10n", "121u")] * 3


# command line

def run_main(folder, **environment):
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT / "src"), **environment}
    return subprocess.run([sys.executable, "-m", "shunt_tiles.chargepump.cp_loop"], cwd=folder, env=env, capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    write_run(tmp_path, amp={"mid": lambda elapsed: second_order(elapsed, 0.6)})
    done = run_main(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    assert done.returncode == 0, done.stderr
    printed = dict(LINE.match(line).groups() for line in done.stdout.splitlines())
    assert set(printed) == {
        f"{loop}_{figure}" for loop in cp_loop.LOOPS
        for figure in ("overshoot_pct", "overshoot_at_v", "overshoot_step_mv", "settle_us", "settle_at_v", "settle_step_mv")
    }
    assert float(printed["amp_overshoot_pct"]) == pytest.approx(overshoot_of(0.6), rel=1e-3)


def test_main_fails_on_a_missing_file(tmp_path):
    write_run(tmp_path)
    (tmp_path / cp_loop.FILES["mid"]).unlink()
    done = run_main(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    assert done.returncode != 0
    assert "cp_loop_mid.txt does not exist" in done.stderr
    assert done.stdout == ""


def test_main_fails_without_signoff_environment(tmp_path):
    write_run(tmp_path)
    done = run_main(tmp_path)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr


# the bench on the schematic against a loop-break AC

def broken_netlist(loop):
    """The schematic with the loop's plus input on a net of its own, brought out as a port with the net it left."""
    plus = {"amp": "x", "buf": "idle"}[loop]
    lines = [f".subckt broken {' '.join(chargepump.PORTS)} {plus} {plus}_in"]
    moved = 0
    for device in chargepump.devices():
        if device.name in (f"{loop}_in_p", f"{loop}_ip_p"):
            assert device.gate == plus
            device = dataclasses.replace(device, gate=f"{plus}_in")
            moved += 1
        lines.append(device.line())
    assert moved == 2
    return "\n".join(lines + [".ends"])


def loop_gain(folder, loop, corner, vdd, temp, level):
    """Frequency and loop gain, broken at the plus input behind a 1 MH choke and fed through 1 F."""
    body = "\n".join([
        f".param vdd={vdd}",
        broken_netlist(loop),
        "vdd vdd 0 {vdd}",
        "vss vss 0 0",
        "iref vdd iref 50u",
        "vup up 0 {vdd}",
        "vdn dn 0 0",
        f"vout out 0 {level}",
        "xdut vdd vss iref up dn out back in broken",
        "lbreak back in 1e6",
        "cfeed in drive 1",
        "vdrive drive 0 dc 0 ac 1",
    ])
    control = ["set wr_singlescale", "set wr_vecnames", "ac lin 20000 5k 100Meg", "wrdata loop.txt v(back) v(in)"]
    spice.run(spice.compose(f"{loop} loop break", corner, body, temp=temp, control=control), folder)
    data = np.loadtxt(folder / "loop.txt", skiprows=1)
    frequency = data[:, 0]
    back = data[:, 1] + 1j * data[:, 2]
    drive = data[:, 3] + 1j * data[:, 4]
    return frequency, -back / drive


def crossing_and_margin(frequency, gain):
    magnitude = np.abs(gain)
    below = np.flatnonzero(magnitude < 1)[0]
    crossing = np.interp(0, [-math.log(magnitude[below - 1]), -math.log(magnitude[below])], frequency[below - 1 : below + 1])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return crossing, 180 + np.interp(crossing, frequency, phase)


def step_from_loop_gain(frequency, gain, time):
    """Step response of the follower T / (1 + T), from the real part of its frequency response.

    Below the first frequency the response is taken as flat at its first value.
    """
    closed = (gain / (1 + gain)).real
    omega = 2 * np.pi * frequency
    below = np.linspace(0, omega[0], 2001)
    response = []
    for moment in time:
        low = closed[0] * np.trapezoid(moment * np.sinc(below * moment / np.pi), below)
        high = np.trapezoid(closed * moment * np.sinc(omega * moment / np.pi), omega)
        response.append(2 / np.pi * (low + high))
    return np.array(response)


def test_bench_agrees_with_a_loop_break_ac_at_tt(tmp_path):
    # At tt, 3.3 V and 1.65 V out the break gave a crossing of 1.00 MHz and 64.8 degrees for the
    # amplifier, and 2.15 MHz and 63.5 degrees for the buffer. The step responses computed from
    # those loop gains overshoot by 2.7 and 6.3 %, and the bench's transient gave 3.1 and 6.5 %
    # on its rising step. A two-pole loop of the same margins would overshoot by 4.9 and 5.9 %.
    body, control = bench_parts(DECK.read_text())
    deck = spice.compose("cp_loop at tt, 3.3 V", "tt", "\n".join([".param vdd=3.3", chargepump.netlist(), body]), temp=27, control=control)
    spice.run(deck, tmp_path / "steps")
    records = cp_loop.read_run(tmp_path / "steps")
    results = cp_loop.figures(records, 3.3)
    assert all(math.isfinite(value) for value in results.values())
    measured = cp_loop.responses(records["mid"], 1.65)

    expected = {"amp": (1.0e6, 64.8), "buf": (2.15e6, 63.5)}
    time = np.linspace(0, 3e-6, 601)
    for loop, (crossing_hz, margin_deg) in expected.items():
        frequency, gain = loop_gain(tmp_path / loop, loop, "tt", 3.3, 27, 1.65)
        crossing, margin = crossing_and_margin(frequency, gain)
        assert crossing == pytest.approx(crossing_hz, rel=0.05)
        assert margin == pytest.approx(margin_deg, abs=1.5)

        step = step_from_loop_gain(frequency, gain, time)
        final = step[-1]
        predicted_overshoot = (step.max() - final) / final * 100
        outside = np.flatnonzero(np.abs(step - final) > cp_loop.BAND * final)
        predicted_settle = time[outside[-1] + 1]

        own = [response for response in measured if response.loop == loop]
        worst_overshoot = max(response.overshoot_pct for response in own)
        worst_settle = max(response.settle_s for response in own)
        assert worst_overshoot == pytest.approx(predicted_overshoot, rel=0.25)
        assert worst_settle == pytest.approx(predicted_settle, rel=0.25)
