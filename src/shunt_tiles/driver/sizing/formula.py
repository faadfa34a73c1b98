"""The bit-rate-first width of the last stage, and the chain it implies."""

from shunt_tiles.driver.sizing.chain import LOAD_FF, STAGES, WIRE_FF

T_TRANSITION_PS = 200.0


def last_stage_width(calibration, load_ff=LOAD_FF + WIRE_FF, t_f_ps=T_TRANSITION_PS, gamma=None):
    """Last-stage NMOS width in um from t_f = (C_L + C_par,N) * VDD / (J_n * W_n,N).

    C_par,N is the drain capacitance of both devices, (c_dn + gamma * c_dp) * W_n,N, so the
    relation solves in closed form. Gamma defaults to J_n / J_p, which gives equal rise
    and fall by the same relation.
    """
    vdd = calibration["vdd"]
    jn = calibration["jn_ua_um"] * 1e-6
    if gamma is None:
        gamma = calibration["jn_ua_um"] / calibration["jp_ua_um"]
    c_drain = (calibration["cd_n_ff_um"] + gamma * calibration["cd_p_ff_um"]) * 1e-15
    charge_per_um = jn * t_f_ps * 1e-12 - c_drain * vdd
    if charge_per_um <= 0:
        raise ValueError("the drain capacitance alone takes longer than t_f; no width meets it")
    return load_ff * 1e-15 * vdd / charge_per_um, gamma


def formula(calibration, load_ff=LOAD_FF + WIRE_FF, t_f_ps=T_TRANSITION_PS, gamma=None):
    """The formula's last stage and the chain sized back from it at the thesis effort."""
    wn, gamma = last_stage_width(calibration, load_ff, t_f_ps, gamma)
    c_par = (calibration["cd_n_ff_um"] + gamma * calibration["cd_p_ff_um"]) * wn
    c_in_last = (calibration["cg_n_ff_um"] + gamma * calibration["cg_p_ff_um"]) * wn
    effort = (load_ff + c_par) / c_in_last
    return {
        "t_f_ps": t_f_ps,
        "c_load_ff": load_ff,
        "vdd": calibration["vdd"],
        "jn_ua_um": calibration["jn_ua_um"],
        "gamma": round(gamma, 4),
        "wn_last_um": round(wn, 3),
        "wp_last_um": round(gamma * wn, 3),
        "c_par_last_ff": round(c_par, 2),
        "c_in_last_ff": round(c_in_last, 2),
        "effort": round(effort, 4),
        "c_in_first_ff": round(c_in_last / effort ** (STAGES - 1), 3),
    }
