"""What signoff hands a bench's post command: the run's folder and its supply."""

import math
import os
from pathlib import Path


def run_folder_and_vdd(error):
    """SIGNOFF_DIR as a folder and SIGNOFF_VDD in V, or error (an exception class) saying which is wrong."""
    values = {}
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD"):
        values[name] = os.environ.get(name)
        if not values[name]:
            raise error(f"{name} is not set; signoff sets it for the post command")
    folder = Path(values["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise error(f"SIGNOFF_DIR={folder} is not a folder")
    text = values["SIGNOFF_VDD"]
    try:
        vdd = float(text)
    except ValueError:
        raise error(f"SIGNOFF_VDD={text!r} is not a number") from None
    if not math.isfinite(vdd) or vdd <= 0:
        raise error(f"SIGNOFF_VDD={text} must be a positive supply in V")
    return folder, vdd
