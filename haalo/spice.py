# ==============================================================================
# spice.py : batch ngspice runs for design-time decks
# ==============================================================================
import pathlib
import shutil
import subprocess

from haalo import kit

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def run(deck_text, folder, corner, seed=None, timeout=1800):
    """Write the corner header and a deck into folder, run ngspice, return its log."""
    if shutil.which("ngspice") is None:
        raise SystemExit("ngspice is not on PATH")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "corner.spice").write_text(kit.header(corner, seed))
    (folder / "run.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.strip().lower().startswith(("error", "fatal"))]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:5] or log[-2000:]}")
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
