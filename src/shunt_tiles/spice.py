"""ngspice runner for the project's own simulations.

Each run writes its deck into a folder of its own and runs `ngspice -b` there with one
thread, reading the committed `.spiceinit` through SPICE_USERINIT_DIR. The deck echoes
the start-up settings from a control block, and the run is refused unless the log shows
every `set` line of the committed `.spiceinit`, has no error line and prints every
measure that the caller asked for.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

REPO_ROOT = Path(__file__).resolve().parents[2]
SPICEINIT = REPO_ROOT / ".spiceinit"
KIT_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"
SETTING_TAG = "spiceinit_setting"

ERROR_PATTERNS = (
    re.compile(r"^\s*error\b", re.IGNORECASE),
    re.compile(r"^\s*fatal\b", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
)
# a SPICE number with its scale suffix, as extracted netlists write them
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg])?$", re.IGNORECASE)
SUFFIXES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
            "g": 1e9}
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
FAILED_LINES = (
    re.compile(r"^\s*\.meas\w*\s+\w+\s+([A-Za-z_][\w.]*)\b.*\bfailed", re.IGNORECASE),
    re.compile(r"^\s*error:\s*measure\s+([A-Za-z_][\w.]*)", re.IGNORECASE),
)



def number(text):
    """A SPICE number such as 4.5f or 1meg in SI units; ValueError when it is none or not finite."""
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"{text!r} is not a number")
    amount = float(match.group(1)) * SUFFIXES[(match.group(2) or "").lower()]
    if not math.isfinite(amount):
        raise ValueError(f"{text!r} is not finite")
    return amount

class SpiceError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set, it must name the folder that holds sky130A")
    path = Path(root) / KIT_LIB
    if not path.is_file():
        raise SpiceError(f"the kit library {path} does not exist, so PDK_ROOT={root} is wrong")
    return Path(root)


def model_lib(corner):
    return f".lib {pdk_root() / KIT_LIB} {corner}"


def expected_settings(spiceinit=SPICEINIT):
    """The `set` lines of the committed .spiceinit, as name to value (None for a flag)."""
    path = Path(spiceinit)
    if not path.is_file():
        raise SpiceError(f"{path} is missing, and the project's runs need its start-up settings")
    settings = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if len(words) < 2 or words[0] != "set":
            continue
        name, _, value = words[1].strip().partition("=")
        settings[name.strip()] = value.strip() or None
    for name in ("ngbehavior", "num_threads"):
        if name not in settings:
            raise SpiceError(f"{path} does not set {name}")
    return settings


def settings_echo(settings):
    """Control lines that print each start-up setting in a form that missing_settings reads."""
    lines = []
    for name, value in settings.items():
        if value is None:
            lines += [f"if $?{name}", f"echo {SETTING_TAG} {name} on", "end"]
        else:
            lines.append(f'echo "{SETTING_TAG} {name} ${name}"')
    return lines


def missing_settings(log, settings):
    """Settings that the log does not show with their committed value."""
    seen = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == SETTING_TAG:
            seen[words[1]] = words[2] if len(words) > 2 else ""
    missing = []
    for name, value in settings.items():
        want = "on" if value is None else value
        if seen.get(name) != want:
            missing.append(f"{name} (want {want}, log shows {seen.get(name, 'nothing')})")
    return missing


def error_lines(log):
    return [line.strip() for line in log.splitlines() if any(p.search(line) for p in ERROR_PATTERNS)]


def failed_measures(log):
    failed = []
    for line in log.splitlines():
        for pattern in FAILED_LINES:
            match = pattern.match(line)
            if match and match.group(1).lower() not in failed:
                failed.append(match.group(1).lower())
    return failed


def parse_measures(log, names):
    failed = failed_measures(log)
    values = {}
    for line in log.splitlines():
        match = MEASURE_LINE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    result = {}
    for name in names:
        key = name.lower()
        if key in failed:
            raise SpiceError(f"measure {name} failed")
        if key not in values:
            raise SpiceError(f"measure {name} printed nothing")
        result[name] = values[key]
    return result


def compose(title, corner, body, temp=None, control=()):
    """A whole deck: title, kit models at the corner, the circuit and its analyses, and the echo.

    In batch mode ngspice runs the dot analyses only after the control block, so an analysis
    whose vectors must be written goes into control, ahead of the echo.
    """
    settings = expected_settings()
    lines = [f"* {title}", model_lib(corner)]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines += [body.rstrip(), ".control", *control, *settings_echo(settings), ".endc", ".end", ""]
    return "\n".join(lines)


def run(deck, folder, measures=(), userinit_dir=REPO_ROOT, env=None, timeout=900):
    """Run deck in folder and return the asked measures as a dict of floats."""
    settings = expected_settings()
    executable = shutil.which("ngspice", path=(env or os.environ).get("PATH"))
    if executable is None:
        raise SpiceError("ngspice is not on PATH")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if (folder / ".spiceinit").exists():
        raise SpiceError(f"{folder} holds a .spiceinit of its own, which ngspice would read instead")
    deck_path = folder / "deck.cir"
    log_path = folder / "ngspice.log"
    deck_path.write_text(deck)

    run_env = dict(os.environ if env is None else env)
    run_env["SPICE_USERINIT_DIR"] = str(userinit_dir)
    run_env["OMP_NUM_THREADS"] = "1"
    try:
        done = subprocess.run(
            [executable, "-b", deck_path.name],
            cwd=folder, env=run_env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
            text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice in {folder} ran over {timeout} s") from error
    log_path.write_text(done.stdout)

    log = done.stdout
    problems = []
    if done.returncode != 0:
        problems.append(f"ngspice exited with code {done.returncode}")
    failed = failed_measures(log)
    if failed:
        problems.append("measure(s) failed: " + ", ".join(failed))
    missing = missing_settings(log, settings)
    if missing:
        problems.append("the .spiceinit settings were not in force: " + ", ".join(missing))
    errors = error_lines(log)
    if errors:
        problems.append(f"{len(errors)} error line(s) in the log: " + "; ".join(errors[:5]))
    if problems:
        raise SpiceError("; ".join(problems) + f" (log in {log_path})")

    try:
        return parse_measures(log, measures)
    except SpiceError as error:
        raise SpiceError(f"{error} (log in {log_path})") from None
