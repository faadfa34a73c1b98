"""Logical-effort optimum of an inverter chain, and the figures that go with any chain."""

import math

from shunt_tiles.driver.sizing import parasitics
from shunt_tiles.driver.sizing.chain import LOAD_FF, WIRE_FF, Shape, counts

BISECTIONS = 200


def optimum_effort(p):
    """The stage effort rho that solves p + rho * (1 - ln rho) = 0.

    The left side falls for every rho above 1 and equals p at rho = e, so there is exactly
    one root at or above e for p >= 0, and bisection between e and a bound past it finds it.
    """
    if isinstance(p, bool) or not isinstance(p, (int, float)) or not math.isfinite(p) or p < 0:
        raise ValueError(f"parasitic delay p = {p!r}; it must be a finite number of 0 or more")

    def residual(rho):
        return p + rho * (1 - math.log(rho))

    low, high = math.e, 2 * math.e
    while residual(high) > 0:
        high *= 2
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if residual(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def stage_count(path_effort, rho):
    """ln F / ln rho, and the even count nearest to it, at least 2, so that the output follows the input.

    Halfway between two even counts the larger is taken.
    """
    if not path_effort > 1 or not math.isfinite(path_effort):
        raise ValueError(f"path effort F = {path_effort!r}; the load must be larger than the input")
    if not rho > 1 or not math.isfinite(rho):
        raise ValueError(f"stage effort rho = {rho!r} must be larger than 1")
    ideal = math.log(path_effort) / math.log(rho)
    return ideal, max(2, 2 * math.floor(ideal / 2 + 0.5 + 1e-9))


def optimum(calibration, c_in_first_ff, load_ff=LOAD_FF + WIRE_FF):
    """The optimum chain from an input capacitance to the load, as its gate capacitances and widths.

    calibration holds tau_ps, p, gamma and cin_ff_um, the gate capacitance per um of Wn + Wp.
    Every stage has the effort F^(1/N), and the delay is N (F^(1/N) + p) tau.
    """
    path_effort = load_ff / c_in_first_ff
    rho = optimum_effort(calibration["p"])
    ideal, count = stage_count(path_effort, rho)
    effort = path_effort ** (1 / count)
    gamma = calibration["gamma"]
    gates = [c_in_first_ff * effort ** index for index in range(count)]
    widths = [gate / (calibration["cin_ff_um"] * (1 + gamma)) for gate in gates]
    return {
        "path_effort": round(path_effort, 4),
        "rho": round(rho, 4),
        "stages_ideal": round(ideal, 3),
        "stage_count": count,
        "effort": round(effort, 4),
        "gamma": gamma,
        "c_in_ff": [round(gate, 3) for gate in gates],
        "wn_um": [round(width, 3) for width in widths],
        "delay_ps": round(count * (effort + calibration["p"]) * calibration["tau_ps"], 1),
        "shape": Shape(widths[-1], (effort,) * (count - 1), (gamma,) * count),
    }


def max_bit_rate_gbps(calibration, gamma):
    """The slew-limited bit rate for infinitely wide last-stage transistors.

    The fall time then tends to the drain's own C V / I, (c_dn + gamma c_dp) VDD / J_n, and a
    transition may take half a bit.
    """
    c_drain = (calibration["cd_n_ff_um"] + gamma * calibration["cd_p_ff_um"]) * 1e-15
    t_fall = c_drain * calibration["vdd"] / (calibration["jn_ua_um"] * 1e-6)
    return 1 / (2 * t_fall) / 1e9


def analytic_energy_pj(chain, calibration, vdd, wiring=parasitics.LAYOUT, load_ff=LOAD_FF):
    """PRBS energy per bit, (C_L + C_wire + sum C_par + sum C_in) VDD^2 / 4, and its parts in fF.

    C_wire is the wiring of every net to the rails, with each stage's input-output coupling
    counted twice because both its ends swing. calibration holds cin_ff_um, cd_n_ff_um and cd_p_ff_um.
    """
    gates = sum(calibration["cin_ff_um"] * (item.wn_total + item.wp_total) for item in chain)
    drains = sum(calibration["cd_n_ff_um"] * item.wn_total + calibration["cd_p_ff_um"] * item.wp_total for item in chain)
    pairs = [(0, 0)] + [counts(item) for item in chain] + [(0, 0)]
    nets = [parasitics.net_ff(driver, load, wiring) for driver, load in zip(pairs, pairs[1:])]
    wire = sum(nets) + 2 * sum(parasitics.coupling_ff(*counts(item), wiring) for item in chain)
    total = load_ff + wire + drains + gates
    return {
        "load_ff": load_ff,
        "wire_ff": round(wire, 2),
        "drain_ff": round(drains, 2),
        "gate_ff": round(gates, 2),
        "energy_pj_bit": round(total * 1e-15 * vdd ** 2 / 4 * 1e12, 4),
    }
