"""Wire-load study: the ring and divider benches at nominal and scaled cwire."""

import argparse
import concurrent.futures
import csv
import datetime
import io
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/gismon.toml"
BENCHES = ("ring", "divider")
CORNERS = ("tt", "ss", "ff")

# Printed figures that no row holds, kept in the table to show what moved. The ring's 8 GHz
# power is left out because it is read at the grid point nearest 8 GHz, which can change band.
UNLIMITED = {
    "ring": {"kvco_max_ghz_per_v": "GHz/V"},
    "divider": {"ratios_correct": "", "ratios_correct_fast": "", "headroom_mv": "mV"},
}

# longest first, so the last runs to start are short ones
ORDER = [("divider", "ss"), ("divider", "ff"), ("divider", "tt"),
         ("ring", "ff"), ("ring", "tt"), ("ring", "ss")]

FIGURE_LINE = re.compile(r"^([A-Za-z][A-Za-z0-9_]*) = (.*)$")


class WireloadError(RuntimeError):
    pass


@dataclass
class Limit:
    row: str
    figure: str
    kind: str
    value: float
    unit: str


@dataclass
class Run:
    bench: str
    corner: str
    label: str
    cwire: float
    out: pathlib.Path
    wall_s: float | None = None
    figures: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    cpu_s: float | None = None
    problem: str | None = None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise WireloadError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise WireloadError(f"{what}: {text!r} is not finite")
    return value


# configuration and limits

def read_config(path, root=ROOT, seen=None):
    """Corners and [[spec]] rows of a configuration, its included files' first."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path)
    resolved = path if path.is_absolute() else root / path
    if resolved in seen:
        return {}, []
    seen.add(resolved)
    if not resolved.exists():
        raise WireloadError(f"{path} is missing")
    with resolved.open("rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise WireloadError(f"{path}: {error}") from None
    corners, rows = {}, []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = read_config(name, root, seen)
        corners.update(more_corners)
        rows += more_rows
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    rows += data.get("spec", [])
    return corners, rows


def limits(rows, bench, corner):
    """The rows that hold a figure of this bench at this corner, one Limit for each bound."""
    found = []
    for row in rows:
        owner, _, figure = row["figure"].partition(".")
        if owner != bench or corner not in row.get("corners", CORNERS):
            continue
        for kind in ("min", "max"):
            if kind in row:
                found.append(Limit(row["name"], figure, kind, float(row[kind]), row.get("unit", "")))
    return found


def corner_cwire(corners, corner):
    try:
        return float(corners[corner]["params"]["cwire"])
    except KeyError:
        raise WireloadError(f"corner {corner} has no cwire in the limits file") from None


# bench output

def parse_figures(text):
    """Every 'name = number' line of a bench's output, as name: [values]."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE_LINE.match(line.strip())
        if found:
            name = found.group(1)
            figures.setdefault(name, []).append(number(found.group(2).strip(), name))
    return figures


def parse_values(text):
    """signoff's spec/values.csv as (row, corner, settings): [values]."""
    reader = csv.DictReader(io.StringIO(text))
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise WireloadError("values.csv has no row, where and value columns")
    values = {}
    for line in reader:
        if not line["row"] or not line["where"]:
            raise WireloadError(f"values.csv: incomplete line {line}")
        corner, _, settings = line["where"].partition(" ")
        key = (line["row"], corner, settings.strip())
        values.setdefault(key, []).append(number(line["value"], f"values.csv {line['row']}"))
    return values


def header_cwire(text):
    found = re.findall(r"^\.param\s+cwire\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise WireloadError(f"the header sets cwire {len(found)} times")
    return number(found[0], "header cwire")


def worst(kind, values):
    if not values:
        raise WireloadError("no value to judge")
    return min(values) if kind == "min" else max(values)


def margin(kind, limit, value):
    """Distance inside the limit, in the row's unit; negative where the row is missed."""
    if kind == "min":
        return value - limit
    if kind == "max":
        return limit - value
    raise WireloadError(f"unknown limit kind {kind!r}")


def shown(path):
    path = pathlib.Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def settings(cwire):
    return f"cwire={cwire:g}"


def run_folder(run):
    """The one run folder under spec/BENCH, named tt or, with --at, tt_cwire_3e-16."""
    bench = run.out / "spec" / run.bench
    found = [path for path in bench.glob(f"{run.corner}*") if path.is_dir()
             and (path.name == run.corner or path.name.startswith(run.corner + "_"))]
    if len(found) != 1:
        raise WireloadError(f"{len(found)} run folders for {run.corner} under {shown(bench)}")
    return found[0]


def read_run(run, scaled):
    """Fill a run's figures, row values and CPU from its --out folder, or set its problem."""
    try:
        folder = run_folder(run)
        log = folder / "command.log"
        if not log.exists():
            raise WireloadError(f"no {shown(log)}")
        run.figures = parse_figures(log.read_text())
        cpu = run.figures.get(f"{run.bench}_cpu_s")
        if not cpu:
            raise WireloadError(f"the bench never printed {run.bench}_cpu_s, so it did not finish")
        run.cpu_s = cpu[-1]

        # the decks include this header, so it is what ngspice saw
        header = folder / "header.spice"
        if not header.exists():
            raise WireloadError(f"no {shown(header)}")
        seen = header_cwire(header.read_text())
        if not math.isclose(seen, run.cwire, rel_tol=1e-6):
            raise WireloadError(f"the header sets cwire = {seen:g}, not {run.cwire:g}")

        table = run.out / "spec" / "values.csv"
        if not table.exists():
            raise WireloadError(f"no {shown(table)}")
        values = parse_values(table.read_text())
        wanted = settings(run.cwire) if scaled else ""
        run.values = {row: found for (row, corner, where), found in values.items()
                      if corner == run.corner and where == wanted}
    except WireloadError as error:
        run.problem = str(error)
    return run


# the table

def row_value(limit, run):
    """The worst value of a row in one run, which the bench must have printed itself."""
    if limit.row not in run.values:
        raise WireloadError(f"values.csv has no row {limit.row} at {run.corner}")
    value = worst(limit.kind, run.values[limit.row])
    printed = run.figures.get(limit.figure, [])
    if not any(math.isclose(value, figure, rel_tol=1e-5, abs_tol=1e-12) for figure in printed):
        raise WireloadError(f"values.csv gives {limit.row} = {value:g}, but the bench printed "
                            f"{limit.figure} = {printed or 'nothing'}")
    return value


def compare(bench, corner, found, nominal, scaled):
    """Table rows of one bench at one corner, and the problems met."""
    table = []
    problems = [f"{bench} {corner} {run.label}: {run.problem}"
                for run in (nominal, scaled) if run.problem]
    for limit in found:
        entry = dict(bench=bench, row=limit.row, figure=limit.figure, corner=corner,
                     unit=limit.unit, nominal=None, scaled=None, limit_kind=limit.kind,
                     limit=limit.value, margin_nominal=None, margin_scaled=None, holds=None)
        for name, run in (("nominal", nominal), ("scaled", scaled)):
            if run.problem:
                continue
            try:
                entry[name] = row_value(limit, run)
            except WireloadError as error:
                problems.append(f"{bench} {corner} {run.label}: {error}")
                continue
            entry[f"margin_{name}"] = margin(limit.kind, limit.value, entry[name])
        if entry["margin_scaled"] is not None:
            entry["holds"] = entry["margin_scaled"] >= 0
        table.append(entry)

    held = {limit.figure for limit in found}
    for figure, unit in UNLIMITED.get(bench, {}).items():
        if figure in held:
            continue
        pair = [run.figures.get(figure) for run in (nominal, scaled)]
        if not any(pair):
            continue
        for run, values in zip((nominal, scaled), pair):
            if not values and not run.problem:
                problems.append(f"{bench} {corner} {run.label}: no {figure} in the bench's output")
        entry = dict(bench=bench, row=None, figure=figure, corner=corner, unit=unit,
                     nominal=pair[0][-1] if pair[0] else None,
                     scaled=pair[1][-1] if pair[1] else None,
                     limit_kind=None, limit=None, margin_nominal=None, margin_scaled=None,
                     holds=None)
        table.append(entry)
    return table, problems


def ranked(entry, rows):
    """Bench, then rows in the order of the configuration, then printed figures, then corner."""
    names = [row["name"] for row in rows]
    place = names.index(entry["row"]) if entry["row"] in names else len(names)
    return (BENCHES.index(entry["bench"]), place, entry["figure"], CORNERS.index(entry["corner"]))


def show(value, digits=4):
    if value is None:
        return "-"
    if isinstance(value, bool):
        return "yes" if value else "NO"
    return f"{value:.{digits}g}"


def format_table(rows, scale):
    head = ["bench", "row", "figure", "corner", "x1", f"x{scale:g}", "limit",
            "margin x1", f"margin x{scale:g}", "moved", "holds"]
    lines = []
    for entry in rows:
        if entry["limit_kind"] is None:
            limit, moved, holds = "no limit at this corner", "", ""
        else:
            limit = f"{entry['limit_kind']} {entry['limit']:g} {entry['unit']}".rstrip()
            moved = "-"
            if entry["margin_nominal"] is not None and entry["margin_scaled"] is not None:
                moved = f"{entry['margin_scaled'] - entry['margin_nominal']:+.3g}"
            holds = show(entry["holds"])
        lines.append([entry["bench"], entry["row"] or "", entry["figure"], entry["corner"],
                      show(entry["nominal"]), show(entry["scaled"]), limit,
                      show(entry["margin_nominal"]), show(entry["margin_scaled"]), moved, holds])
    widths = [max(len(str(cell)) for cell in column) for column in zip(head, *lines)]
    text = ["  ".join(cell.ljust(width) for cell, width in zip(head, widths)).rstrip()]
    text.append("  ".join("-" * width for width in widths))
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
             for line in lines]
    return "\n".join(text)


# runs

def label(scale):
    return f"x{scale:g}"


def plan(corners, scale, benches=BENCHES, chosen=CORNERS):
    runs = []
    for bench, corner in ORDER:
        if bench not in benches or corner not in chosen:
            continue
        cwire = corner_cwire(corners, corner)
        for factor in (1, scale):
            name = f"wireload_{bench}_{corner}_{label(factor)}"
            runs.append(Run(bench, corner, label(factor), cwire * factor,
                            ROOT / "build" / "signoff" / name))
    return runs


def start(run, scaled):
    command = ["signoff", "sim", CONFIG, run.bench, "--corner", run.corner, "-j", "1",
               "--out", str(run.out.relative_to(ROOT))]
    if scaled:
        command += ["--at", settings(run.cwire)]
    # a folder left by an earlier run must never pass for this one
    shutil.rmtree(run.out, ignore_errors=True)
    began = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run.wall_s = time.monotonic() - began

    # The exit code is kept in the log but not judged. With --corner, signoff holds every row of
    # the bench at that corner, so the divider exits 1 for the row of the other corner that it
    # never prints there. A run is judged on its folder instead.
    run.out.with_suffix(".log").write_text(
        " ".join(command) + "\n" + result.stdout + result.stderr + f"exit code {result.returncode}\n")
    return read_run(run, scaled)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + ("+dirty" if dirty else "")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--scale", type=float, default=2.0, help="factor on every corner's cwire")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="signoff runs at once, one ngspice thread each")
    parser.add_argument("--bench", nargs="*", choices=BENCHES, default=list(BENCHES))
    parser.add_argument("--corner", nargs="*", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--table", action="store_true",
                        help="run nothing, and build the table from the folders of earlier runs")
    options = parser.parse_args(arguments)
    if options.scale <= 0 or options.jobs < 1:
        parser.error("--scale must be positive and --jobs at least 1")

    corners, rows = read_config(CONFIG)
    runs = plan(corners, options.scale, options.bench, options.corner)
    began = datetime.datetime.now(datetime.timezone.utc)
    source = commit()
    wall = time.monotonic()
    if options.table:
        for run in runs:
            read_run(run, run.label != "x1")
    else:
        print(f"# wire-load study, x{options.scale:g} cwire, {len(runs)} runs, "
              f"{options.jobs} at once, commit {source}", flush=True)
        with concurrent.futures.ThreadPoolExecutor(options.jobs) as pool:
            jobs = [pool.submit(start, run, run.label != "x1") for run in runs]
            for job in concurrent.futures.as_completed(jobs):
                run = job.result()
                state = f"failed: {run.problem}" if run.problem else f"{run.cpu_s:.0f} s of CPU"
                print(f"# {run.bench} {run.corner} {run.label} (cwire {run.cwire:g}): "
                      f"{state}, {run.wall_s:.0f} s of wall", flush=True)
    wall = time.monotonic() - wall

    table, problems, notes = [], [], []
    pairs = {}
    for run in runs:
        pairs.setdefault((run.bench, run.corner), []).append(run)
    for (bench, corner), (nominal, scaled) in pairs.items():
        found = limits(rows, bench, corner)
        if not found:
            broken = [run for run in (nominal, scaled) if run.problem]
            for run in broken:
                notes.append(f"{bench} cannot run at {corner} ({run.label}): {run.problem}")
            if broken:
                continue
        entries, trouble = compare(bench, corner, found, nominal, scaled)
        table += entries
        problems += trouble

    table.sort(key=lambda entry: ranked(entry, rows))
    print(f"\nWire-load study, schematic, cwire x1 and x{options.scale:g}, "
          f"started {began:%Y-%m-%d %H:%M} UTC, commit {source}")
    print(format_table(table, options.scale))
    for note in notes:
        print(f"# {note}")
    missed = [entry for entry in table if entry["holds"] is False]
    for entry in missed:
        print(f"# {entry['row']} misses at {entry['corner']} with x{options.scale:g} cwire: "
              f"{entry['figure']} = {entry['scaled']:.4g}, {entry['limit_kind']} {entry['limit']:g}")
    cpu = [run.cpu_s for run in runs if run.cpu_s is not None]
    print(f"# {len(cpu)} of {len(runs)} runs finished, {sum(cpu):.0f} s of CPU"
          + ("" if options.table else f", {wall:.0f} s of wall at --jobs {options.jobs}"))

    if not options.table and options.bench == list(BENCHES) and options.corner == list(CORNERS):
        record = dict(
            generator="benches/wireload.py (generated by make wireload, do not edit)",
            date=began.strftime("%Y-%m-%d %H:%M UTC"),
            commit=source,
            source="schematic",
            scale=options.scale,
            jobs=options.jobs,
            wall_s=round(wall, 1),
            corners={name: dict(process=corner["process"], vdd=corner["vdd"], temp=corner["temp"],
                                **corner["params"])
                     for name, corner in corners.items() if name in options.corner},
            runs=[dict(bench=run.bench, corner=run.corner, load=run.label, cwire=run.cwire,
                       cpu_s=run.cpu_s, wall_s=round(run.wall_s or 0, 1), problem=run.problem)
                  for run in runs],
            rows=table,
        )
        path = ROOT / "doc" / "runs" / f"wireload_x{options.scale:g}.json"
        path.write_text(json.dumps(record, indent=1) + "\n")
        print(f"# record in {shown(path)}")

    if problems:
        print("Wire-load study incomplete:")
        for problem in problems:
            print(f"- {problem}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
