#!/usr/bin/env python3
"""gismon_logic through the kit's stock OpenROAD flow, then timed, checked and measured."""

import argparse
import json
import os
import pathlib
import re
import resource
import shutil
import signal
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
TIMING = ROOT / "flow" / "timing.tcl"
AREA = ROOT / "flow" / "area.py"
PLOT = ROOT / "flow" / "plot.py"
PLOT_PNG = ROOT / "doc" / "plots" / "logic_routed.png"

DESIGN = "gismon_logic"
PLATFORM = "asap7"
VARIANT = "base"

# slow = WC libraries, fast = BC libraries, as the flow itself repairs them
CORNERS = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES"}

# Wall time-outs, inside the flow bench's 60 minutes in signoff/gismon.toml. The flow took
# 12.6, 13.1 and 12.4 minutes of wall time, each timing run about a minute, in the CI runs of
# 8d16bad, 0e18512 and af4c1a5 here (10 minutes alone), and it starts when the machine is most
# loaded.
FLOW_TIMEOUT = 55 * 60
STEP_TIMEOUT = 15 * 60

SLACK = re.compile(r"^slack (setup|hold) (slow|fast) (-?\d+(?:\.\d+)?) (\S+)\s*$")
UNITS = {"ps": 1e-3, "ns": 1.0}
CHECK = re.compile(r"^violations (slew|capacitance) (slow|fast) (\d+)\s*$")
CHECK_KINDS = ("slew", "capacitance")
ROUTE_COUNT = "detailedroute__route__drc_errors"
AREA_LINE = re.compile(r"^die_area_um2 = (\d+(?:\.\d+)?)\s*$")


class FlowError(RuntimeError):
    pass


# report parsers

def parse_slacks(text):
    """Slack lines from timing.tcl, in ns, keyed by (check, corner)."""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"unparsed slack line: {line!r}")
        check, corner, value, unit = match.groups()
        if unit not in UNITS:
            raise FlowError(f"slack in unknown unit {unit!r}: {line!r}")
        if (check, corner) in slacks:
            raise FlowError(f"two {check} slacks for {corner}")
        slacks[(check, corner)] = float(value) * UNITS[unit]
    return slacks


def worst(slacks, check):
    """The worse of the slow and fast slacks for one check."""
    missing = [corner for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"no {check} slack for {', '.join(missing)}")
    return min(slacks[(check, corner)] for corner in CORNERS)


def parse_checks(text):
    """Max-slew and max-capacitance violation counts from timing.tcl, keyed by (kind, corner)."""
    counts = {}
    for line in text.splitlines():
        if not line.startswith("violations "):
            continue
        match = CHECK.match(line)
        if not match:
            raise FlowError(f"unparsed violation line: {line!r}")
        kind, corner, count = match.groups()
        if (kind, corner) in counts:
            raise FlowError(f"two {kind} counts for {corner}")
        counts[(kind, corner)] = int(count)
    return counts


def check_total(counts, kind):
    """Violations of one kind summed over the slow and fast corners."""
    missing = [corner for corner in CORNERS if (kind, corner) not in counts]
    if missing:
        raise FlowError(f"no {kind} count for {', '.join(missing)}")
    return sum(counts[(kind, corner)] for corner in CORNERS)


def parse_violations(text):
    """The detailed router's final violation count from the route step's metrics json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not json: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_COUNT not in metrics:
        raise FlowError(f"route metrics have no {ROUTE_COUNT}")
    count = metrics[ROUTE_COUNT]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"{ROUTE_COUNT} is not a count: {count!r}")
    return count


def parse_area(text):
    """The die area printed by area.py."""
    values = [float(match.group(1)) for match in map(AREA_LINE.match, text.splitlines()) if match]
    if len(values) != 1:
        raise FlowError(f"area.py printed {len(values)} die_area_um2 lines, not one")
    if values[0] <= 0:
        raise FlowError(f"die area is {values[0]} um^2")
    return values[0]


# running the tools

def run(command, log, timeout, env=None):
    """Run command with its output in log. Its process group is killed on a time-out."""
    with open(log, "w") as handle:
        process = subprocess.Popen(command, stdout=handle, stderr=subprocess.STDOUT, env=env,
                                   cwd=ROOT, start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from None
    if code != 0:
        tail = "\n".join(pathlib.Path(log).read_text(errors="replace").splitlines()[-15:])
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {code}, see {log}:\n{tail}")
    return pathlib.Path(log).read_text(errors="replace")


def tools():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    if not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME={flow_home} holds no ORFS Makefile")
    for tool in ("openroad", "yosys", "klayout", "make"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    python = os.environ.get("PYTHON_EXE", "")
    if not python or not os.access(python, os.X_OK):
        raise FlowError("PYTHON_EXE (the python with klayout.db) is not set or not executable")
    return pathlib.Path(flow_home), python


def make_command(flow_home, work, cores, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={cores}", *targets]


def library_lists(flow_home, work, out):
    text = run(make_command(flow_home, work, 1, "-s", *(f"print-{name}" for name in CORNERS.values())),
               out / "libraries.log", STEP_TIMEOUT)
    lists = {}
    for corner, name in CORNERS.items():
        match = re.search(rf"^{name}: (.+)$", text, re.MULTILINE)
        if not match or not match.group(1).split():
            raise FlowError(f"the flow gives no {name}")
        lists[corner] = match.group(1).split()
    return lists


def timing(corner, libraries, results, out):
    env = dict(os.environ, GISMON_CORNER=corner, GISMON_LIBS=" ".join(libraries),
               GISMON_ODB=str(results / "6_final.odb"), GISMON_SPEF=str(results / "6_final.spef"),
               GISMON_SDC=str(SDC))
    log = out / f"timing_{corner}.log"
    text = run(["openroad", "-no_init", "-exit", str(TIMING)], log, STEP_TIMEOUT, env=env)

    # A constraint that names nothing is dropped with a warning, so we stop on it.
    unmatched = [line for line in text.splitlines() if "STA-0363" in line]
    if unmatched:
        raise FlowError(f"the SDC names objects the layout lacks, see {log}: {unmatched[0]}")

    slacks = parse_slacks(text)
    if set(slacks) != {("setup", corner), ("hold", corner)}:
        raise FlowError(f"{log} has slacks {sorted(slacks)}, not setup and hold at {corner}")
    counts = parse_checks(text)
    if set(counts) != {(kind, corner) for kind in CHECK_KINDS}:
        raise FlowError(f"{log} has violation counts {sorted(counts)}, not slew and "
                        f"capacitance at {corner}")
    return slacks, counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR)")
    # the detailed router takes most of the flow's time and shares its work over NUM_CORES
    parser.add_argument("--cores", type=int, default=4, help="NUM_CORES for the flow")
    parser.add_argument("--plot", action="store_true", help=f"also draw {PLOT_PNG.relative_to(ROOT)}")
    args = parser.parse_args()

    folder = args.out or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FlowError("give --out or run under signoff (SIGNOFF_DIR)")
    out = pathlib.Path(folder).resolve()
    out.mkdir(parents=True, exist_ok=True)
    work = out / "orfs"
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    flow_home, python = tools()
    start = time.monotonic()

    # whole flow, synthesis to 6_final
    run(make_command(flow_home, work, args.cores), out / "flow.log", FLOW_TIMEOUT)
    wall = time.monotonic() - start
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow finished without {results / name}")

    # routed timing, one corner at a time
    libraries = library_lists(flow_home, work, out)
    slacks, counts = {}, {}
    for corner in CORNERS:
        corner_slacks, corner_counts = timing(corner, libraries[corner], results, out)
        slacks.update(corner_slacks)
        counts.update(corner_counts)

    # detailed router's count
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"no route metrics at {metrics}")
    violations = parse_violations(metrics.read_text())

    # die area from the routed GDS
    area = parse_area(run([python, str(AREA), str(results / "6_final.gds")], out / "area.log", STEP_TIMEOUT))

    if args.plot:
        run([python, str(PLOT), str(results / "6_final.gds"), str(PLOT_PNG)], out / "plot.log", STEP_TIMEOUT)
        print(f"# plot: {PLOT_PNG.relative_to(ROOT)}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# flow: ORFS {PLATFORM}, NUM_CORES={args.cores}, results in {results}")
    for corner in CORNERS:
        for check in ("setup", "hold"):
            print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.4f}")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"violations = {violations}")
    for kind in CHECK_KINDS:
        for corner in CORNERS:
            print(f"{kind}_violations_{corner} = {counts[(kind, corner)]}")
        print(f"{kind}_violations = {check_total(counts, kind)}")
    print(f"area_um2 = {area:.2f}")
    print(f"flow_wall_s = {wall:.1f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
