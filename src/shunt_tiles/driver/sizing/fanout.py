"""Logical-effort figures of the thick-oxide unit inverter, from ngspice."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from shunt_tiles import spice, tech
from shunt_tiles.driver.sizing.chain import device_line

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
WN_UNIT_UM = 1.0

CORNERS = (("tt", 27, 3.3), ("ss", 100, 2.97))

# delay against fanout, stage h^2 of five measured
FANOUTS = (1, 2, 3, 4, 5, 6)
STAGE_COUNT = 5
MEASURED_STAGE = 2

# gamma sweep at one fanout
GAMMA_FANOUT = 4
GAMMAS = (1.5, 2.0, 2.5, 3.0, 3.5, 4.0)
GAMMA_DIGITS = 2

# charges, in the fanout run
CHARGE_FANOUT = 4
DRAIN_COPIES = 16

# a chain the fit never saw: a shaping stage, fanouts of 2, 5 and 3, and a load with its own load
CHECK_UNITS = (1, 3, 6, 30, 90, 360)
CHECK_FIRST = 1
CHECK_LAST = 3
CHECK_LIMIT = 0.10

# The kit's continuous PMOS model at L = 0.5 um runs up to twice its current per um for a finger
# just over 3 um wide at tt and ff, so a unit PMOS in that band is drawn as two halves.
PFET_BAND_UM = (3.0, 3.5)

# sense limits of a calibration
P_RANGE = (0.3, 5.0)
GAMMA_RANGE = (1.5, 4.0)
RESIDUAL_LIMIT = 0.05

# input square wave and transient, in ns
EDGE_START_NS = 0.2
EDGE_NS = 0.05
HIGH_NS = 2.0
STOP_NS = 4.5
STEP_NS = 0.001
# the drain ramp sits on the first high level, and every charge window closes before the input falls
DRAIN_RAMP_NS = (0.5, 1.5)
CHARGE_WINDOW_NS = (0.1, 2.2)


class CalibrationError(ValueError):
    pass


# pure figures

def fit_delay(fanouts, delays):
    """Least-squares fit of d = tau (h + p); returns tau, p and the worst residual, in the units of delays."""
    fanouts, delays = list(fanouts), list(delays)
    if len(fanouts) != len(delays):
        raise CalibrationError(f"{len(fanouts)} fanouts against {len(delays)} delays")
    if len(fanouts) < 2:
        raise CalibrationError(f"a fit of d = tau (h + p) needs at least 2 points, not {len(fanouts)}")
    values = fanouts + delays
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise CalibrationError(f"a fanout or delay is not a finite number: h {fanouts}, d {delays}")

    count = len(fanouts)
    mean_h = sum(fanouts) / count
    mean_d = sum(delays) / count
    spread = sum((h - mean_h) ** 2 for h in fanouts)
    if spread == 0:
        raise CalibrationError(f"every point sits at fanout {fanouts[0]}, so the slope is not defined")
    tau = sum((h - mean_h) * (d - mean_d) for h, d in zip(fanouts, delays)) / spread
    if not tau > 0:
        raise CalibrationError(f"the delay does not grow with fanout (tau = {tau:.4g}): h {fanouts}, d {delays}")

    p = (mean_d - tau * mean_h) / tau
    worst = max(abs(tau * (h + p) - d) for h, d in zip(fanouts, delays))
    return tau, p, worst


def gamma_crossing(gammas, differences):
    """Gamma where the rise delay minus the fall delay crosses zero, interpolated between its bracketing pair."""
    gammas, differences = list(gammas), list(differences)
    if len(gammas) != len(differences) or len(gammas) < 2:
        raise CalibrationError(f"{len(gammas)} gammas against {len(differences)} differences; at least 2 of each are needed")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in gammas + differences):
        raise CalibrationError(f"a gamma or difference is not a finite number: {gammas}, {differences}")
    if any(later <= earlier for earlier, later in zip(gammas, gammas[1:])):
        raise CalibrationError(f"the gammas {gammas} do not rise strictly")

    crossings = set()
    for index in range(len(gammas) - 1):
        low, high = differences[index], differences[index + 1]
        if low * high > 0:
            continue
        if low == high:
            raise CalibrationError(f"rise and fall are equal over gamma {gammas[index]} to {gammas[index + 1]}")
        span = gammas[index + 1] - gammas[index]
        crossings.add(round(gammas[index] + span * low / (low - high), 9))
    if not crossings:
        raise CalibrationError(
            f"rise minus fall delay keeps its sign over gamma {gammas[0]} to {gammas[-1]}: {differences}")
    if len(crossings) > 1:
        raise CalibrationError(f"rise minus fall delay changes sign more than once, at gamma {sorted(crossings)}")
    return crossings.pop()


def predicted_delay(tau, p, fanouts):
    """Delay of a path of inverters with the given fanouts."""
    return tau * (sum(fanouts) + len(fanouts) * p)


def check_prediction(simulated, predicted, limit=CHECK_LIMIT):
    """Relative error of a predicted path delay, refused past the limit."""
    if not (math.isfinite(simulated) and math.isfinite(predicted) and simulated > 0 and predicted > 0):
        raise CalibrationError(f"a path delay that is not a positive number: simulated {simulated}, predicted {predicted}")
    error = predicted / simulated - 1
    if abs(error) > limit:
        raise CalibrationError(
            f"the fit predicts {predicted:.1f} ps against {simulated:.1f} ps simulated, "
            f"{100 * error:+.1f} % where {100 * limit:.0f} % is allowed")
    return error


def problems(result):
    """Figures of a calibration outside their sense limits, as sentences."""
    found = []
    if not result["tau_ps"] > 0:
        found.append(f"tau {result['tau_ps']} ps is not positive")
    if not P_RANGE[0] <= result["p"] <= P_RANGE[1]:
        found.append(f"p {result['p']} is outside {P_RANGE[0]} to {P_RANGE[1]}")
    if not GAMMA_RANGE[0] <= result["gamma"] <= GAMMA_RANGE[1]:
        found.append(f"gamma {result['gamma']} is outside {GAMMA_RANGE[0]} to {GAMMA_RANGE[1]}")
    smallest = min(row["d_ps"] for row in result["delays"])
    if not result["residual_ps"] < RESIDUAL_LIMIT * smallest:
        found.append(f"the worst fit residual {result['residual_ps']} ps is not under "
                     f"{100 * RESIDUAL_LIMIT:.0f} % of the smallest delay {smallest} ps")
    for key in ("cin_ff_um", "cd_n_ff_um", "cd_p_ff_um", "jn_ua_um"):
        if not result[key] > 0:
            found.append(f"{key} {result[key]} is not positive")
    return found


# decks

def unit_widths(gamma):
    if not (isinstance(gamma, (int, float)) and math.isfinite(gamma) and gamma > 0):
        raise CalibrationError(f"gamma {gamma} is not a positive number")
    return WN_UNIT_UM, tech.snap(gamma * WN_UNIT_UM)


def pfet_fingers(wp, count):
    """Finger width and count for count unit PMOS of width wp, kept out of PFET_BAND_UM."""
    low, high = PFET_BAND_UM
    if low < wp < high:
        return tech.snap(wp / 2), 2 * count
    return wp, count


def chain_lines(tag, units, gamma, sense_stage=None):
    """A chain of stages of units[k] unit inverters from the node in; its nets are <tag>_n1 on, the last left free.

    With sense_stage, a zero-volt source v<tag>_sense sits between that stage's input net and its gates.
    """
    wn, wp = unit_widths(gamma)
    nets = ["in"] + [f"{tag}_n{index}" for index in range(1, len(units) + 1)]
    lines = []
    for index, count in enumerate(units):
        if not (isinstance(count, int) and count > 0):
            raise CalibrationError(f"stage {index} of chain {tag} has {count} unit inverters")
        gate, out = nets[index], nets[index + 1]
        if index == sense_stage:
            gate = f"{tag}_g{index}"
            lines.append(f"v{tag}_sense {nets[index]} {gate} 0")
        lines.append(device_line(f"{tag}_s{index}n", out, gate, "0", "0", NFET, wn, count))
        lines.append(device_line(f"{tag}_s{index}p", out, gate, "vdd", "vdd", PFET, *pfet_fingers(wp, count)))
    return lines, nets


def delay_measures(name, node_in, node_out, vdd):
    """Rise and fall delay of an inverting path; each node crosses once each way in the run."""
    half = f"{vdd / 2:.6g}"
    return [
        f".meas tran t_rise_{name} trig v({node_in}) val={half} fall=1 targ v({node_out}) val={half} rise=1",
        f".meas tran t_fall_{name} trig v({node_in}) val={half} rise=1 targ v({node_out}) val={half} fall=1",
    ]


def supply_lines(vdd):
    period = 2 * STOP_NS
    return [
        f"vdd vdd 0 {vdd}",
        f"vin in 0 pulse(0 {vdd} {EDGE_START_NS}n {EDGE_NS}n {EDGE_NS}n {HIGH_NS}n {period}n)",
    ]


def transient():
    return f".tran {STEP_NS}n {STOP_NS}n 0 {STEP_NS}n"


def gamma_body(vdd, gammas=GAMMAS):
    """One chain at fanout GAMMA_FANOUT for each gamma."""
    lines = supply_lines(vdd)
    measures = []
    units = [GAMMA_FANOUT ** index for index in range(STAGE_COUNT)]
    for index, gamma in enumerate(gammas):
        chain, nets = chain_lines(f"g{index}", units, gamma)
        lines += ["", f"* gamma {gamma}", *chain]
        measures += delay_measures(f"g{index}", nets[MEASURED_STAGE], nets[MEASURED_STAGE + 1], vdd)
    return "\n".join([*lines, "", transient(), *measures])


def fanout_body(vdd, gamma):
    """Chains at fanouts 1 to 6, the input charge of the stage at CHARGE_FANOUT, and the drains held off."""
    wn, wp = unit_widths(gamma)
    lines = supply_lines(vdd)
    measures = []
    for h in FANOUTS:
        units = [h ** index for index in range(STAGE_COUNT)]
        sense = MEASURED_STAGE if h == CHARGE_FANOUT else None
        chain, nets = chain_lines(f"f{h}", units, gamma, sense_stage=sense)
        lines += ["", f"* fanout {h}", *chain]
        measures += delay_measures(f"h{h}", nets[MEASURED_STAGE], nets[MEASURED_STAGE + 1], vdd)

    start, end = DRAIN_RAMP_NS
    lines += [
        "",
        "* drain capacitance, devices off",
        f"vdrain_n drain_n 0 pwl(0 0 {start}n 0 {end}n {vdd})",
        device_line("drain_n", "drain_n", "0", "0", "0", NFET, wn, DRAIN_COPIES),
        f"vdrain_p drain_p 0 pwl(0 {vdd} {start}n {vdd} {end}n 0)",
        device_line("drain_p", "drain_p", "vdd", "vdd", "vdd", PFET, *pfet_fingers(wp, DRAIN_COPIES)),
    ]

    window = f"from={CHARGE_WINDOW_NS[0]}n to={CHARGE_WINDOW_NS[1]}n"
    measures += [
        f".meas tran q_in integ i(vf{CHARGE_FANOUT}_sense) {window}",
        f".meas tran q_dn integ i(vdrain_n) {window}",
        f".meas tran q_dp integ i(vdrain_p) {window}",
    ]
    return "\n".join([*lines, "", transient(), *measures])


def current_body(vdd):
    """The unit NMOS at |Vgs| = |Vds| = VDD."""
    return "\n".join([
        f"vdd vdd 0 {vdd}",
        "vsat vdd sat 0",
        device_line("sat", "sat", "sat", "0", "0", NFET, WN_UNIT_UM, 1),
        ".tran 10p 200p 0 10p",
        ".meas tran id_n find i(vsat) at=100p",
    ])


def check_body(vdd, gamma):
    """The chain of CHECK_UNITS, timed from the input of stage CHECK_FIRST to the output of stage CHECK_LAST."""
    chain, nets = chain_lines("c", list(CHECK_UNITS), gamma)
    measures = delay_measures("check", nets[CHECK_FIRST], nets[CHECK_LAST + 1], vdd)
    return "\n".join([*supply_lines(vdd), "", *chain, "", transient(), *measures])


def check_fanouts():
    return [after // before for before, after in zip(CHECK_UNITS[CHECK_FIRST:CHECK_LAST + 1], CHECK_UNITS[CHECK_FIRST + 1:])]


# figures from measures

def take(measured, name):
    value = measured.get(name)
    if value is None:
        raise spice.SpiceError(f"measure {name} printed nothing")
    if not math.isfinite(value):
        raise spice.SpiceError(f"measure {name} is {value}")
    return value


def delay_row(measured, name):
    rise = take(measured, f"t_rise_{name}") * 1e12
    fall = take(measured, f"t_fall_{name}") * 1e12
    if not (rise > 0 and fall > 0):
        raise spice.SpiceError(f"delays of {name} are not positive: rise {rise:.4g} ps, fall {fall:.4g} ps")
    return rise, fall


def gamma_measures(gammas=GAMMAS):
    return [f"t_{edge}_g{index}" for index in range(len(gammas)) for edge in ("rise", "fall")]


def fanout_measures():
    return [f"t_{edge}_h{h}" for h in FANOUTS for edge in ("rise", "fall")] + ["q_in", "q_dn", "q_dp"]


def gamma_figures(measured, gammas=GAMMAS):
    sweep, differences = [], []
    for index, gamma in enumerate(gammas):
        rise, fall = delay_row(measured, f"g{index}")
        sweep.append({"gamma": gamma, "t_rise_ps": round(rise, 2), "t_fall_ps": round(fall, 2)})
        differences.append(rise - fall)
    return round(gamma_crossing(gammas, differences), GAMMA_DIGITS), sweep


def fanout_figures(measured, vdd, gamma):
    wn, wp = unit_widths(gamma)
    delays = []
    for h in FANOUTS:
        rise, fall = delay_row(measured, f"h{h}")
        delays.append({"h": h, "t_rise_ps": round(rise, 2), "t_fall_ps": round(fall, 2), "d_ps": round((rise + fall) / 2, 2)})
    tau, p, worst = fit_delay([row["h"] for row in delays], [row["d_ps"] for row in delays])

    gate_um = CHARGE_FANOUT ** MEASURED_STAGE * (wn + wp)
    finger_p, count_p = pfet_fingers(wp, DRAIN_COPIES)
    figures = {
        "tau_ps": round(tau, 3),
        "p": round(p, 4),
        "residual_ps": round(worst, 3),
        "cin_ff_um": round(take(measured, "q_in") / vdd / gate_um * 1e15, 4),
        "cd_n_ff_um": round(-take(measured, "q_dn") / vdd / (DRAIN_COPIES * wn) * 1e15, 4),
        "cd_p_ff_um": round(take(measured, "q_dp") / vdd / (count_p * finger_p) * 1e15, 4),
    }
    return figures, delays


# runs

def run_gamma(folder, corner, temp, vdd, gammas=GAMMAS, env=None):
    deck = spice.compose(f"gamma sweep {corner} {temp} C {vdd} V", corner, gamma_body(vdd, gammas), temp=temp)
    return gamma_figures(spice.run(deck, folder, gamma_measures(gammas), env=env), gammas)


def run_fanout(folder, corner, temp, vdd, gamma, env=None):
    deck = spice.compose(f"delay against fanout {corner} {temp} C {vdd} V", corner, fanout_body(vdd, gamma), temp=temp)
    return fanout_figures(spice.run(deck, folder, fanout_measures(), env=env), vdd, gamma)


def run_current(folder, corner, temp, vdd, env=None):
    deck = spice.compose(f"saturated current {corner} {temp} C {vdd} V", corner, current_body(vdd), temp=temp)
    current = take(spice.run(deck, folder, ["id_n"], env=env), "id_n") / WN_UNIT_UM * 1e6
    if not current > 0:
        raise spice.SpiceError(f"the saturated NMOS current is {current:.4g} uA/um")
    return round(current, 2)


def calibrate(folder, corner, temp, vdd, env=None):
    """Gamma first, then tau, p and the capacitances at that gamma, then J_n, each run in its own subfolder."""
    folder = Path(folder)
    gamma, sweep = run_gamma(folder / "gamma", corner, temp, vdd, env=env)
    figures, delays = run_fanout(folder / "fanout", corner, temp, vdd, gamma, env=env)
    result = {"corner": corner, "temp_c": temp, "vdd": vdd, "gamma": gamma, **figures}
    result["jn_ua_um"] = run_current(folder / "current", corner, temp, vdd, env=env)
    result["delays"] = delays
    result["gamma_sweep"] = sweep

    found = problems(result)
    if found:
        raise CalibrationError(f"calibration at {corner}, {temp} C, {vdd} V: " + "; ".join(found))
    return result


def calibrate_corners(folder, corners=CORNERS, env=None):
    """Each corner in its own subfolder, two at a time; keyed by corner name."""
    folder = Path(folder)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {corner: pool.submit(calibrate, folder / corner, corner, temp, vdd, env)
                   for corner, temp, vdd in corners}
        return {corner: future.result() for corner, future in futures.items()}


def run_check(folder, calibration, env=None):
    """The chain of CHECK_UNITS against the fit of the same corner."""
    corner, temp, vdd = calibration["corner"], calibration["temp_c"], calibration["vdd"]
    deck = spice.compose(f"fanout check {corner} {temp} C {vdd} V", corner, check_body(vdd, calibration["gamma"]), temp=temp)
    rise, fall = delay_row(spice.run(deck, folder, ["t_rise_check", "t_fall_check"], env=env), "check")
    simulated = (rise + fall) / 2
    predicted = predicted_delay(calibration["tau_ps"], calibration["p"], check_fanouts())
    return {
        "t_rise_ps": round(rise, 2),
        "t_fall_ps": round(fall, 2),
        "delay_ps": round(simulated, 2),
        "predicted_ps": round(predicted, 2),
        "error": round(check_prediction(simulated, predicted), 4),
    }
