"""What signoff hands a bench's post command, the run's folder and its supply, and a reader of the files its deck writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np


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


def report(module, error, figures_of):
    """Print what figures_of(folder, vdd) returns as 'name = value' lines and return 0, or print why it can not and return 1."""
    try:
        folder, vdd = run_folder_and_vdd(error)
        results = figures_of(folder, vdd)
    except error as problem:
        print(f"{module}: {problem}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def parse_number(text, where, error):
    try:
        number = float(text)
    except ValueError:
        raise error(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(number):
        raise error(f"{where}: {text} is not a finite number")
    return number


def read_columns(path, error, names, deck, least=1, purpose=""):
    """The named columns of a file that ngspice's wrdata wrote with wr_vecnames and wr_singlescale.

    Returns a dict of arrays and the file's line number of each row. A missing or unreadable file,
    fewer than least rows, a missing or repeated column, a short row and a number that does not
    parse or is not finite are refused through error (an exception class).
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise error(f"{path} does not exist; the {deck} deck writes it") from None
    except (OSError, UnicodeDecodeError) as problem:
        raise error(f"{path} can not be read: {problem}") from None
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise error(f"{path} is empty")

    # header
    header_line, header = numbered[0][0], [name.lower() for name in numbered[0][1]]
    for name in names:
        if name not in header:
            raise error(f"{path} line {header_line} has no column {name}, only {' '.join(header)}; "
                        "the deck must set wr_vecnames and write it")
    for name in header:
        if header.count(name) > 1:
            raise error(f"{path} line {header_line} names {name} twice; the deck must set wr_singlescale")

    # rows
    rows = numbered[1:]
    if len(rows) < least:
        raise error(f"{path} holds {len(rows)} rows, too few {purpose}".rstrip())
    for number, row in rows:
        if len(row) != len(header):
            raise error(f"{path} line {number} has {len(row)} values, the header names {len(header)}")
    data = np.array([[parse_number(text, f"{path} line {number}", error) for text in row] for number, row in rows])
    data = data.reshape(len(rows), len(header))
    return {name: data[:, header.index(name)] for name in names}, np.array([number for number, _ in rows])
