"""Size checks of the inverter and the driver, on top of check_mos from shunt_tiles.params."""

from shunt_tiles.params import ParameterError, check_mos

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


def check_inverter(nf, wn, wp, l, finger_max):
    for device, w, side in ((NFET, wn, "NMOS"), (PFET, wp, "PMOS")):
        try:
            check_mos(device, w, l, nf, finger_max)
        except ParameterError as error:
            raise ParameterError(f"{side}: {error}") from None


def check_stages(stages, l, finger_max):
    if not stages:
        raise ParameterError("stages is empty; the driver needs at least one stage")
    if len(stages) % 2:
        raise ParameterError(f"stages: {len(stages)} stages invert the signal; the driver needs an even count")
    for index, (nf, wn, wp) in enumerate(stages, start=1):
        try:
            check_inverter(nf, wn, wp, l, finger_max)
        except ParameterError as error:
            raise ParameterError(f"stage {index} {error}") from None
