# ==============================================================================
# flow.py : ORFS flow of the encoder, timed at two corners
# ==============================================================================
import json
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT       = pathlib.Path(__file__).resolve().parent.parent
CONFIG     = ROOT / "flow" / "config.mk"
SDC        = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
TOOLS      = ["make", "yosys", "openroad", "sta", "klayout"]
CORES      = 2
CORNERS    = ["slow", "fast"]

# OpenSTA gives a slack of about 1e30 where no path is timed.
LARGEST_SLACK_NS = 1000.0

VIOLATIONS   = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
ROUTE_DONE   = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
ROUTE_METRIC = "detailedroute__route__drc_errors"
SIZE_METRICS = {
    "cells":         "finish__design__instance__count__stdcell",
    "cell_area_um2": "finish__design__instance__area__stdcell",
    "die_area_um2":  "finish__design__die__area",
}


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
def make_variables(text, names):
    """Values of the NAME: VALUE lines that ORFS prints for print-NAME."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            if name in found:
                raise FlowError(f"make printed {name} twice")
            found[name] = value.strip()
    for name in names:
        if not found.get(name):
            raise FlowError(f"make printed no value for {name}")
    return found


def route_violations(log_text, metrics_text):
    """Violations left by the last detailed route of the log."""
    # Antenna repair can start the router again, so the count that stands is
    # the last one before the last completion.
    count = None
    final = None
    for line in log_text.splitlines():
        match = VIOLATIONS.match(line)
        if match:
            count = int(match.group(1))
        elif ROUTE_DONE.match(line):
            if count is None:
                raise FlowError("the detailed route completes with no violation count")
            final = count
            count = None
    if final is None:
        raise FlowError("the detailed route log never completes routing")

    try:
        metric = json.loads(metrics_text)[ROUTE_METRIC]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"the route metrics hold no {ROUTE_METRIC}") from error
    if isinstance(metric, bool) or not isinstance(metric, int) or metric != final:
        raise FlowError(f"the route log reads {final} violations and its metrics {metric!r}")
    return final


def library_slack(report_text, liberty):
    """Worst setup and hold slack in ns from one sta.tcl report."""
    values = {}
    for line in report_text.splitlines():
        if not line.strip():
            continue
        key, _, value = line.strip().partition(" ")
        if key in values:
            raise FlowError(f"the timing report gives {key} twice")
        values[key] = value.strip()

    if values.get("liberty") != str(liberty):
        raise FlowError(f"the timing report is not for {liberty}")
    if values.get("check_setup") != "clean":
        raise FlowError("check_setup found unconstrained or unclocked paths")
    slack = []
    for key in ("setup_slack_ns", "hold_slack_ns"):
        if key not in values:
            raise FlowError(f"the timing report has no {key}")
        try:
            number = float(values[key])
        except ValueError as error:
            raise FlowError(f"{key} reads {values[key]!r}") from error
        if not math.isfinite(number) or abs(number) >= LARGEST_SLACK_NS:
            raise FlowError(f"{key} reads {values[key]}, so no path was timed")
        slack.append(number)
    return tuple(slack)


def worst_slack(slack_by_library):
    """Least setup and least hold slack over the libraries of one corner."""
    if not slack_by_library:
        raise FlowError("no library was timed")
    setup = min(setup for setup, _ in slack_by_library.values())
    hold = min(hold for _, hold in slack_by_library.values())
    return setup, hold


def design_size(metrics_text):
    """Cell count, cell area and die area of the routed block."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError("the final metrics are not JSON") from error
    size = {}
    for figure, key in SIZE_METRICS.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise FlowError(f"the final metrics give {key} as {value!r}")
        size[figure] = value
    return size


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------
def read_path(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path


def read(path):
    return read_path(path).read_text(errors="replace")


def run(command, log, env, cwd):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if status != 0:
        tail = read(log).splitlines()[-40:]
        raise FlowError(f"{command[0]} exited with {status}; end of {log}:\n" + "\n".join(tail))


def flow_environment(work):
    env = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    env.update(TMPDIR="/tmp", HAALO_ROOT=str(ROOT), NUM_CORES=str(CORES), WORK_HOME=str(work))
    return env


def main():
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    for name in ("FLOW_HOME", "PDK_ROOT", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = pathlib.Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"FLOW_HOME holds no Makefile ({makefile})")

    work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    env = flow_environment(work)
    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]

    # stock flow
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    run(make + ["finish"], work / "flow.log", env, work)

    names = ["RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_TIMING_LIBS" for corner in CORNERS]
    run(make + ["-s"] + [f"print-{name}" for name in names], work / "variables.log", env, work)
    variables = make_variables(read(work / "variables.log"), names)
    results = pathlib.Path(variables["RESULTS_DIR"])
    logs = pathlib.Path(variables["LOG_DIR"])

    # routing
    violations = route_violations(read(logs / "5_2_route.log"), read(logs / "5_2_route.json"))

    # one library a session
    netlist = read_path(results / "6_final.v")
    spef = read_path(results / "6_final.spef")
    slack = {}
    notes = []
    for corner in CORNERS:
        slack_by_library = {}
        for liberty in variables[f"{corner.upper()}_TIMING_LIBS"].split():
            liberty = read_path(pathlib.Path(liberty))
            name = liberty.stem.removeprefix("sky130_fd_sc_hd__")
            report = work / f"sta_{name}.txt"
            report.unlink(missing_ok=True)
            sta_env = dict(env, FLOW_LIBERTY=str(liberty), FLOW_NETLIST=str(netlist), FLOW_SPEF=str(spef),
                           FLOW_SDC=str(SDC), FLOW_REPORT=str(report))
            run(["sta", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], work / f"sta_{name}.log", sta_env, work)
            slack_by_library[name] = library_slack(read(report), liberty)
            notes.append(f"{corner} {name}: setup slack {slack_by_library[name][0]:.4f} ns, "
                         f"hold slack {slack_by_library[name][1]:.4f} ns")
        slack[corner] = worst_slack(slack_by_library)

    size = design_size(read(logs / "6_report.json"))
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    print(f"flow and timing took {cpu:.1f} CPU seconds and {wall:.1f} seconds of wall time")
    print("\n".join(notes))
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slack[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print(f"cells = {size['cells']}")
    print(f"cell_area_um2 = {size['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {size['die_area_um2']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
