"""Quick figures per um of device width at the slow corner, from one ngspice run."""

from shunt_tiles import spice
from shunt_tiles.driver.sizing.chain import device_line

CORNER = "ss"
TEMP_C = 100
VDD = 2.97

FINGER_UM = 4.0
FINGERS = 2
RAMP_START_NS = 1.0
RAMP_NS = 1.0
LOAD_FF = 60.0
MEASURES = ("id_n", "id_p", "q_dn", "q_dp", "q_gn", "q_gp")


def body(vdd=VDD):
    """One transient that holds every calibration device side by side.

    The current devices sit at |Vgs| = |Vds| = VDD. The drain devices are held off while a
    source ramps their drain across the supply. The inverter's gate charge is taken from
    separate sources on its NMOS and PMOS gates over a whole input swing, so it holds the
    Miller charge of the overlap, and being a change of state it does not depend on the ramp.
    """
    w, nf = FINGER_UM, FINGERS
    start, end = RAMP_START_NS, RAMP_START_NS + RAMP_NS
    ramp_up = f"pwl(0 0 {start}n 0 {end}n {vdd})"
    ramp_down = f"pwl(0 {vdd} {start}n {vdd} {end}n 0)"
    settled = RAMP_START_NS / 2
    window = f"from={settled}n to={end + 0.8}n"
    nfet, pfet = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
    lines = [
        f"vdd vdd 0 {vdd}",
        "",
        "* saturated current",
        "vin_n vdd sat_n 0",
        device_line("sat_n", "sat_n", "vdd", "0", "0", nfet, w, nf),
        "vip_p sat_p 0 0",
        device_line("sat_p", "sat_p", "0", "vdd", "vdd", pfet, w, nf),
        "",
        "* drain capacitance, devices off",
        f"vdrain_n drain_n 0 {ramp_up}",
        device_line("drain_n", "drain_n", "0", "0", "0", nfet, w, nf),
        f"vdrain_p drain_p 0 {ramp_down}",
        device_line("drain_p", "drain_p", "vdd", "vdd", "vdd", pfet, w, nf),
        "",
        "* gate charge of a switching inverter",
        f"vin in 0 {ramp_up}",
        "vgate_n in gate_n 0",
        "vgate_p in gate_p 0",
        device_line("gate_n", "out", "gate_n", "0", "0", nfet, w, nf),
        device_line("gate_p", "out", "gate_p", "vdd", "vdd", pfet, w, nf),
        f"cout out 0 {LOAD_FF}f",
        "",
        f".tran 5p {end + 1.0}n",
        f".meas tran id_n find i(vin_n) at={settled}n",
        f".meas tran id_p find i(vip_p) at={settled}n",
        f".meas tran q_dn integ i(vdrain_n) {window}",
        f".meas tran q_dp integ i(vdrain_p) {window}",
        f".meas tran q_gn integ i(vgate_n) {window}",
        f".meas tran q_gp integ i(vgate_p) {window}",
    ]
    return "\n".join(lines)


def figures(measured, vdd=VDD):
    """Per-um figures from the raw measures; currents in uA/um, capacitances in fF/um."""
    width = FINGER_UM * FINGERS
    per_um = {
        "jn_ua_um": measured["id_n"] / width * 1e6,
        "jp_ua_um": measured["id_p"] / width * 1e6,
        "cd_n_ff_um": -measured["q_dn"] / vdd / width * 1e15,
        "cd_p_ff_um": measured["q_dp"] / vdd / width * 1e15,
        "cg_n_ff_um": measured["q_gn"] / vdd / width * 1e15,
        "cg_p_ff_um": measured["q_gp"] / vdd / width * 1e15,
    }
    wrong = [name for name, value in per_um.items() if not value > 0]
    if wrong:
        raise spice.SpiceError(f"calibration gave a figure that is not positive: {', '.join(wrong)} {per_um}")
    return per_um


def calibrate(folder, corner=CORNER, temp=TEMP_C, vdd=VDD):
    deck = spice.compose(f"calibration {corner} {temp} C {vdd} V", corner, body(vdd), temp=temp)
    measured = spice.run(deck, folder, MEASURES)
    result = {"corner": corner, "temp_c": temp, "vdd": vdd}
    result.update({name: round(value, 4) for name, value in figures(measured, vdd).items()})
    return result
