# ==============================================================================
# spice.py : batch ngspice runs inside a command bench
# ==============================================================================
import os
import pathlib
import re
import shutil
import subprocess

FAILURE = re.compile(r"^\s*(error|fatal)\b|failed!|simulation\(s\) aborted|timestep too small",
                     re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def setting(name):
    """One of the SIGNOFF_ variables that signoff sets for a command bench."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SpiceError(f"SIGNOFF_{name} is not set; run this through "
                         "'signoff sim signoff/haalo.toml BENCH --corner CORNER'")
    return value


def header():
    path = pathlib.Path(setting("HEADER"))
    if not path.is_file():
        raise SpiceError(f"no model header at {path}")
    return path


def run(deck_text, folder, timeout=1800):
    """Write a deck into folder, run ngspice on it there, return its log."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SpiceError(f"ngspice ran past {timeout} s in {folder}") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise SpiceError(f"ngspice failed in {folder} ({bad[0] if bad else 'exit ' + str(result.returncode)})")
    return log


def figures(log):
    """Lines printed as 'name = number'."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, text = parts[0].strip(), parts[1].strip().split()
        if not name or not text or " " in name:
            continue
        try:
            values[name] = float(text[0])
        except ValueError:
            continue
    return values
