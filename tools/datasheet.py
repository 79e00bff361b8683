"""Writes doc/datasheet.rst from the last signoff run, the limits and the recorded make-target runs."""

import argparse
import csv
import datetime
import fnmatch
import json
import math
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATOR = "tools/datasheet.py"

REFERENCE_GHZ = 0.25
BENCH_ORDER = ("ring", "divider", "spur", "model", "loop", "logic", "flow")
FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")

# Where each figure comes from, by BENCH.NAME, first match wins. A figure that matches no
# entry stops the datasheet, so that a new bench figure is given its source before it is printed.
SCHEMATIC = "schematic"
CPU = "CPU of the run"
SOURCES = (
    ("ring.ring_cpu_s", CPU),
    ("ring.*", SCHEMATIC),

    ("divider.divider_cpu_s", CPU),
    ("divider.ratios_correct", SCHEMATIC),
    ("divider.ratios_correct_fast", SCHEMATIC),
    ("divider.headroom_mv", SCHEMATIC),
    ("divider.frac_periods_wrong*", SCHEMATIC),

    ("spur.*_cpu_s", CPU),
    ("spur.spur_dbc", "schematic with mismatch, loop open"),
    ("spur.nominal_spur_dbc", "schematic, loop open"),
    ("spur.samples", SCHEMATIC),
    ("spur.worst_seed", SCHEMATIC),
    ("spur.offset_*_ps", "schematic with mismatch, loop open"),
    ("spur.nominal_offset_ps", "schematic, loop open"),
    ("spur.charge_drift_ac", "schematic, loop open"),
    ("spur.kvco_ghz_per_v", SCHEMATIC),
    ("spur.band", SCHEMATIC),
    ("spur.code", SCHEMATIC),
    ("spur.vctrl_v", SCHEMATIC),

    # block runs that the model and loop benches share
    ("model.cpu_s_*", CPU),
    ("model.model_cpu_s", CPU),
    ("loop.cpu_s_*", CPU),
    ("loop.*_cpu_s", CPU),
    ("*.reset_delay_ps", SCHEMATIC),
    ("*.divider_delay_ps", SCHEMATIC),
    ("*.hold_settle_ns", SCHEMATIC),
    ("*.offset_ps_code_*", "schematic, loop open"),
    ("*.offset_ps_max", "schematic, loop open"),

    ("model.bandwidth_min_mhz", "model"),
    ("model.bandwidth_max_mhz", "model"),
    ("model.phase_margin_deg", "model"),
    ("model.kvco_swept_diff_pct", SCHEMATIC),
    ("model.rj_ps", "model, estimate from .noise and the ISF"),
    ("model.rj_*_ps", "model, estimate from .noise and the ISF"),
    ("model.cold_lock_us", "model with the logic"),
    ("model.monitor_*", "model with the logic"),

    ("loop.offset_ps_lock", "schematic, loop open"),
    ("loop.phase_error_ps", "settling run"),
    ("loop.step_ps", "settling run"),
    ("loop.settling_points", "settling run"),
    ("loop.step_error_pct", "model against the settling run"),
    ("loop.fout_ghz", "transistor run"),
    ("loop.power_mw", "transistor run"),
    ("loop.count_error", "transistor run"),
    ("loop.sign_ok", "transistor run"),
    ("loop.frac_count_error", "fractional transistor run"),
    ("loop.frac_periods_off", "fractional transistor run"),

    ("frac.*cpu_s*", CPU),
    ("frac.bandwidth_*_mhz", "model"),
    ("frac.phase_margin_deg", "model"),
    ("frac.frac_jitter_ps", "model, estimate from .noise, the ISF and the modulator's quantization"),
    ("frac.frac_jitter_random_ps", "model, estimate from .noise and the ISF"),
    ("frac.frac_jitter_edge_ps", "model on the pump's charge curve, schematic with mismatch"),
    ("frac.frac_spur_dbc", "model on the pump's charge curve, schematic with mismatch"),
    ("frac.frac_spur_floor_dbc", "model on the pump's charge curve, schematic with mismatch"),
    ("frac.frac_spur_ssc_*", "model on the pump's charge curve, schematic with mismatch"),
    ("frac.frac_jitter_ssc_edge_ps", "model on the pump's charge curve, schematic with mismatch"),
    ("frac.frac_jitter_ssc_ps", "model, estimate from .noise, the ISF and the modulator's quantization"),
    ("frac.frac_edge_ps", "model on the pump's charge curve, schematic with mismatch"),
    ("frac.frac_quantization_ps", "model on the pump's charge curve, schematic with mismatch"),
    ("frac.frac_quantization_linear_ps", "model, linear formula"),
    ("frac.frac_folding_ps", "model on the pump's charge curve, schematic with mismatch"),
    ("frac.rj_ps", "model, estimate from .noise and the ISF"),
    ("frac.ref_spur_dbc", "schematic with mismatch, loop open, at the fractional lock point"),
    ("frac.ref_spur_nominal_dbc", "schematic, loop open, at the fractional lock point"),
    ("frac.ref_spur_samples", "schematic with mismatch, loop open, at the fractional lock point"),
    ("frac.ref_spur_worst_seed", "schematic with mismatch, loop open, at the fractional lock point"),
    ("frac.charge_*_nominal", "schematic, loop open"),
    ("frac.charge_*_worst", "schematic with mismatch, loop open"),
    ("frac.worst_seed", "schematic with mismatch, loop open"),
    ("frac.frac_cold_lock_us", "model with the logic"),
    ("frac.ssc_*", "model with the logic"),

    ("logic.logic_cpu_s", CPU),
    ("logic.failures", "logic bench, Icarus and cocotb"),
    ("logic.cases", "logic bench, Icarus and cocotb"),
    ("logic.unknown_outputs", "reset test, Icarus"),
    ("logic.latches", "synthesis, Yosys"),

    ("flow.*cpu_s*", CPU),
    ("flow.*wall_s", "wall time of the run"),
    ("flow.setup_slack*", "OpenROAD flow, OpenSTA"),
    ("flow.hold_slack*", "OpenROAD flow, OpenSTA"),
    ("flow.violations", "OpenROAD flow, detailed router"),
    ("flow.slew_violations*", "OpenROAD flow, OpenSTA"),
    ("flow.capacitance_violations*", "OpenROAD flow, OpenSTA"),
    ("flow.area_um2", "routed layout, klayout"),
)

WHOLE_FIGURES = ("phase_error_ps", "dj_pp_ps", "fout_ghz", "power_mw", "whole_cpu_s")
WIRELOAD_KEYS = ("bench", "row", "figure", "corner", "unit", "nominal", "scaled", "limit_kind",
                 "limit", "margin_nominal", "margin_scaled", "holds")

PLOTS = (
    ("ring_tuning_tt.png", "Tuning curves of the 16 bands across the window at tt (ring bench, schematic)."),
    ("lock_tt.png", "Lock transient after the 205 ps step at tt, N = 32 (whole transistor run, schematic)."),
    ("step_response_tt.png", "The model's phase-step response over the loop bench's settling run at tt."),
    ("phase_noise_tt.png", "Phase noise at 8 GHz by source at tt (model, estimate from .noise and the ISF)."),
    ("phase_noise_ss.png", "Phase noise at 8 GHz by source at ss, the worst corner for jitter."),
    ("model_step_tt_n20.png", "The model with the logic over the whole transistor run's step at tt, N = 20."),
    ("lock_frac_tt.png", "Lock transient in fractional mode at tt, N = 31 + 0.5 + 2^-9, with the modulator's RTL in the loop (whole transistor run, schematic)."),
    ("phase_noise_frac_ss.png", "Phase noise in fractional mode by source at ss, with the modulator's quantization and folding (model on the measured charge curve)."),
    ("logic_routed.png", "The control logic after detailed routing (OpenROAD flow)."),
)
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"

PIN_FUNCTIONS = {
    "ref": "reference input, 250 MHz CMOS",
    "clkout": "output clock to the serializer, 5.0 to 8.0 GHz",
    "vdd": "supply, 0.7 V",
    "vss": "ground",
}


class DatasheetError(Exception):
    pass


# sources

def source_of(figure):
    for pattern, source in SOURCES:
        if fnmatch.fnmatchcase(figure, pattern):
            return source
    raise DatasheetError(f"figure {figure} has no source entry in {GENERATOR}")


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def read_json(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{path} is missing") from None


# limits

def load_config(config, root):
    """The configuration's rows and corners, with every included file."""
    merged = {"corner": [], "spec": [], "bench": []}
    files = []
    path = pathlib.Path(config)
    while path is not None:
        try:
            data = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        files.insert(0, (path, data))
        path = pathlib.Path(root) / data["include"] if "include" in data else None
        if len(files) > 8:
            raise DatasheetError(f"{config} includes too deep")

    # the included limits first, so that the specification's rows lead
    for index, (path, data) in enumerate(files):
        for key in merged:
            merged[key].extend(data.get(key, []))
        for row in data.get("spec", []):
            row["own"] = index == len(files) - 1 and len(files) > 1
    if not merged["corner"]:
        raise DatasheetError(f"{config} names no corner")
    names = [row.get("name") for row in merged["spec"]]
    for row in merged["spec"]:
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise DatasheetError(f"a row of {config} has no name or no BENCH.NAME figure: {row}")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"row {row['name']} has neither min nor max")
        if names.count(row["name"]) > 1:
            raise DatasheetError(f"row {row['name']} is given twice")
    return merged


def judged_corners(row, corners):
    every = [corner["name"] for corner in corners]
    chosen = row.get("corners", every)
    unknown = [name for name in chosen if name not in every]
    if unknown:
        raise DatasheetError(f"row {row['name']} names unknown corners {unknown}")
    return chosen


def margin(row, value):
    """Distance from the limit in the row's unit, positive inside it."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def with_unit(text, unit):
    if not unit:
        return text
    return text + unit if unit == "%" else f"{text} {unit}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return with_unit(", ".join(parts), row.get("unit", "")).replace("-", "−")


# the signoff run

def read_values(path):
    """Each row's figure at each corner, from signoff's spec/values.csv."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path}: unexpected header {header}")
    values = {}
    for line, fields in enumerate(reader, start=2):
        if len(fields) != 5:
            raise DatasheetError(f"{path}:{line}: expected five fields, got {fields}")
        row, corner, value, _, netlist = fields
        values[(row, corner)] = (number(value, f"{path}:{line}"), netlist)
    return values


def read_figures(path):
    """The figures that a bench printed, as name = number lines."""
    figures = {}
    for line, text in enumerate(read_text(path).splitlines(), start=1):
        found = FIGURE_LINE.match(text.strip())
        if found:
            figures[found[1]] = number(found[2], f"{path}:{line}")
    return figures


def read_benches(spec_folder):
    """Every figure of every bench folder, keyed by BENCH.NAME, then corner."""
    figures = {}
    for folder in sorted(path for path in pathlib.Path(spec_folder).glob("*/*") if path.is_dir()):
        bench, corner = folder.parent.name, folder.name
        for name, value in read_figures(folder / "command.log").items():
            figures.setdefault(f"{bench}.{name}", {})[corner] = value
    for name in figures:
        source_of(name)
    return figures


def row_status(row, items, notes):
    if row.get("stretch"):
        for note in notes:
            found = re.match(rf"stretch row {re.escape(row['name'])}, ([^:]+):", note)
            if found:
                return re.sub(r"^(not met|met) on the \w+$", r"\1", found[1])
        raise DatasheetError(f"signoff's report gives no verdict for stretch row {row['name']}")
    item = items.get(row["name"])
    if item is None:
        raise DatasheetError(f"signoff's report has no item for row {row['name']}")
    if item["status"] == "pass":
        return "met"
    if "pending" in item:
        return "not met, pending"
    return "not met"


def read_run(folder, config):
    report = read_json(pathlib.Path(folder) / "report.json")
    try:
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = spec.get("notes", [])
        verdict = report["verdict"]
        reported = report["figures"]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{folder}/report.json lacks {error}") from None
    values = read_values(pathlib.Path(folder) / "spec" / "values.csv")
    written = datetime.datetime.fromtimestamp((pathlib.Path(folder) / "report.json").stat().st_mtime,
                                              datetime.timezone.utc)

    rows = []
    for row in config["spec"]:
        corners = judged_corners(row, config["corner"])
        status = row_status(row, items, notes)
        item = items.get(row["name"], {})
        measured = {corner: values[(row["name"], corner)][0]
                    for corner in corners if (row["name"], corner) in values}
        missing = [corner for corner in corners if corner not in measured]
        # signoff prints a stretch row with no bench as a note, not measured, and it has no item
        unmeasured = row.get("stretch") and status == "not measured"
        if missing and "pending" not in item and not unmeasured:
            raise DatasheetError(f"row {row['name']} has no figure at {', '.join(missing)}")
        if measured and f"spec.{row['name']}" not in reported:
            raise DatasheetError(f"report.json has no figure spec.{row['name']}")
        margins = {corner: margin(row, value) for corner, value in measured.items()}
        rows.append(dict(row=row, corners=corners, values=measured, margins=margins,
                         status=status, source=source_of(row["figure"]),
                         pending=item.get("pending")))

    faults = report.get("checks", {}).get("faults", {}).get("items", [])
    figures = read_benches(pathlib.Path(folder) / "spec")
    return dict(verdict=verdict, written=written, rows=rows, figures=figures, faults=faults)


# recorded make-target results

def read_whole(path, corners):
    record = read_json(path)
    try:
        corner, n, locked, date = record["corner"], record["n"], record["locked"], record["date"]
        figures = {name: number(record["figures"][name], f"{path}: {name}") for name in WHOLE_FIGURES}
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} lacks {error}") from None
    if corner not in corners or not isinstance(n, int) or not 20 <= n <= 32 or not isinstance(locked, bool):
        raise DatasheetError(f"{path}: corner {corner!r}, N {n!r} or locked {locked!r} is garbled")
    if pathlib.Path(path).name != f"whole_{corner}_n{n}.json":
        raise DatasheetError(f"{path} holds the run at {corner}, N = {n}")
    try:
        datetime.date.fromisoformat(date)
    except (TypeError, ValueError):
        raise DatasheetError(f"{path}: date {date!r} is garbled") from None
    return dict(corner=corner, n=n, locked=locked, date=date, band=record.get("band"), **figures)


def read_wireload(path):
    record = read_json(path)
    try:
        rows, date, commit, generator = record["rows"], record["date"], record["commit"], record["generator"]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path} lacks {error}") from None
    if not isinstance(rows, list) or not rows:
        raise DatasheetError(f"{path} holds no rows")
    checked = []
    for index, row in enumerate(rows):
        where = f"{path}: row {index}"
        if not isinstance(row, dict) or any(key not in row for key in WIRELOAD_KEYS):
            raise DatasheetError(f"{where} lacks one of {', '.join(WIRELOAD_KEYS)}")
        entry = dict(row)
        for key in ("nominal", "scaled"):
            entry[key] = number(row[key], f"{where}: {key}")

        # a printed figure that no row holds carries no limit, margin or verdict
        if row["limit_kind"] is None:
            if any(row[key] is not None for key in ("limit", "margin_nominal", "margin_scaled", "holds")):
                raise DatasheetError(f"{where} has no limit kind but a limit, margin or verdict")
        else:
            if row["limit_kind"] not in ("min", "max") or not row["row"]:
                raise DatasheetError(f"{where}: limit kind {row['limit_kind']!r} or row {row['row']!r}")
            for key in ("limit", "margin_nominal", "margin_scaled"):
                entry[key] = number(row[key], f"{where}: {key}")
            if not isinstance(row["holds"], bool):
                raise DatasheetError(f"{where}: holds is {row['holds']!r}")
        checked.append(entry)
    cpu = [run.get("cpu_s") for run in record.get("runs", [])]
    return dict(rows=checked, date=date, commit=commit, generator=str(generator).split()[0],
                cpu=sum(cpu) if cpu and all(isinstance(value, (int, float)) for value in cpu) else None)


def check_plots(folder):
    for name, _ in PLOTS:
        path = pathlib.Path(folder) / name
        try:
            head = path.read_bytes()[:8]
        except FileNotFoundError:
            raise DatasheetError(f"plot {path} is missing") from None
        if head != PNG_SIGNATURE:
            raise DatasheetError(f"plot {path} is not a PNG")


# ports and registers, copied from the tables of doc/logic.rst and the pin list of blocks/gismon.spice

def section(text, title):
    """The body of a section of a reStructuredText file, up to the next heading."""
    lines = text.splitlines()
    for index in range(len(lines) - 1):
        if lines[index] == title and re.fullmatch(r"-{3,}", lines[index + 1]):
            body = []
            for line in lines[index + 2:]:
                if body and re.fullmatch(r"[-=]{3,}", line):
                    body.pop()
                    break
                body.append(line)
            return body
    raise DatasheetError(f"no section {title!r}")


def list_table(lines, what):
    """The first list-table in lines, as written."""
    for index, line in enumerate(lines):
        if line.startswith(".. list-table::"):
            table = [line]
            for rest in lines[index + 1:]:
                if rest and not rest.startswith(" "):
                    break
                table.append(rest)
            while table and not table[-1].strip():
                table.pop()
            return table
    raise DatasheetError(f"{what} holds no list-table")


def table_rows(table):
    """The cells of a list-table, row by row."""
    rows = []
    for line in table:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return rows


def top_pins(netlist):
    for line in read_text(netlist).splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "gismon":
            return words[2:]
    raise DatasheetError(f"{netlist} has no .subckt gismon line")


def pin_functions(pins, connection):
    """Each pin of the analog top with what drives it, from the logic's connection table."""
    driven = {}
    for logic, wired in table_rows(connection)[1:]:
        signal = re.findall(r"``(\w+)", logic)[0]
        names = re.findall(r"``(\w+)``", wired)
        span = re.fullmatch(r"``([a-z]+)(\d+)`` to ``\1(\d+)``.*", wired)
        if span:
            names = [f"{span[1]}{bit}" for bit in range(int(span[2]), int(span[3]) + 1)]
        for name in names:
            driven[name] = signal

    groups = []
    for pin in pins:
        if pin in PIN_FUNCTIONS:
            groups.append(([pin], None))
        elif pin not in driven:
            raise DatasheetError(f"pin {pin} of the analog top has no function")
        elif groups and groups[-1][1] == driven[pin]:
            groups[-1][0].append(pin)
        else:
            groups.append(([pin], driven[pin]))

    rows = []
    for group, signal in groups:
        if signal is None:
            rows.append([f"``{group[0]}``", PIN_FUNCTIONS[group[0]]])
        elif len(group) > 1:
            rows.append([f"``{group[0]}`` to ``{group[-1]}``",
                         f"``{signal}`` from the logic, least significant bit first"])
        else:
            rows.append([f"``{group[0]}``", f"``{signal}`` from the logic"])
    return rows


# writing

def format_value(value, digits=6):
    return f"{value:.{digits}g}".replace("-", "−")


def rst_table(header, rows):
    """A simple table. Its first column is never empty, since that would join a row to the last."""
    table = [header] + rows
    if any(not cells[0] or len(cells) != len(header) for cells in table):
        raise DatasheetError(f"table {header} has a row with no first cell or a cell too many")
    widths = [max(len(cells[index]) for cells in table) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip() for cells in table]
    return [rule, lines[0], rule] + lines[1:] + [rule, ""]


def commit_name(root, output):
    """HEAD, with +dirty when the tree differs from it (the datasheet itself aside)."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, check=True,
                                capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git can't name the commit: {error}") from None
    own = pathlib.Path(output).resolve().relative_to(pathlib.Path(root).resolve()).as_posix()
    changed = [line for line in status.splitlines() if line[3:].strip('"') != own]
    return head + ("+dirty" if changed else "")


def write(inputs):
    """The datasheet's text. Every input is read and checked before a line is kept."""
    config = load_config(inputs["config"], inputs["root"])
    corners = config["corner"]
    names = [corner["name"] for corner in corners]
    run = read_run(inputs["run"], config)
    wholes = [read_whole(path, names) for path in sorted(pathlib.Path(inputs["runs"]).glob("whole_*.json"))]
    if not wholes:
        raise DatasheetError(f"no whole transistor run is recorded in {inputs['runs']}")
    wireload = read_wireload(pathlib.Path(inputs["runs"]) / "wireload_x2.json")
    check_plots(inputs["plots"])
    pending = read_text(inputs["pending"])
    logic = read_text(inputs["logic"])
    ports = list_table(section(logic, "Ports"), "the Ports section of the logic's description")
    registers = list_table(section(logic, "Registers"), "the Registers section")
    connection = list_table(section(logic, "Connection to the analog top"), "the connection section")
    pins = pin_functions(top_pins(inputs["netlist"]), connection)

    rows = {row["name"]: row for row in config["spec"]}
    low = rows.get("coverage_low", {}).get("max")
    high = rows.get("coverage_high", {}).get("min")
    if low is None or high is None:
        raise DatasheetError("the limits give no coverage_low max or coverage_high min")
    by_name = {corner["name"]: corner for corner in corners}
    typical = by_name.get("tt")
    if typical is None:
        raise DatasheetError("the limits have no tt corner")
    supplies = [corner["vdd"] for corner in corners]
    temperatures = [corner["temp"] for corner in corners]
    spread = max(abs(vdd / typical["vdd"] - 1) for vdd in supplies)
    stamp = run["written"].strftime("%Y-%m-%d %H:%M UTC")
    run_name = f"the signoff run of ``{inputs['config_name']}`` (report.json of {stamp})"

    out = [f".. Generated by {GENERATOR} (make datasheet) from {inputs['run_name']}; do not edit.", ""]
    out += ["Gismon datasheet", "================", ""]
    out += [
        f"Gismon is a charge-pump PLL clock synthesizer IP for the transmit clock of a serial "
        f"link on ASAP7. It multiplies a {REFERENCE_GHZ * 1000:g} MHz reference by N = 3P + S "
        f"(P from 6 to 10, S from 0 to 2) to give {low:.1f} to {high:.1f} GHz in "
        f"{REFERENCE_GHZ * 1000:g} MHz steps. In fractional mode a third-order MASH 1-1-1 "
        f"delta-sigma modulator changes N every reference cycle, so the output is (N + F/2^24) times "
        f"the reference, and a triangle can down-spread it by up to 5000 ppm at about 30.5 kHz. The "
        f"oscillator is a three-stage current-starved inverter "
        f"ring with a 4-bit band bank, and the feedback divider is a 3/4 CML prescaler followed by TSPC "
        f"program and swallow counters. A small logic block finds the band at start-up, reports lock, "
        f"loss of lock and loss of reference, holds the registers, runs a frequency monitor and the "
        f"modulator. The analog blocks are hand-written schematics, and no block is drawn.", "",
        f"Every figure below comes from {run_name}, verdict SIGNOFF {run['verdict']}, and the "
        f"datasheet was made at commit {inputs['commit']}. The recorded make-target runs carry their "
        f"own dates.", "",
    ]

    out += ["Operating range", "---------------", ""]
    out += rst_table(["Quantity", "Range"], [
        ["Supply (vdd)", f"{typical['vdd']:g} V ±{spread * 100:.0f}% ({min(supplies):g} to {max(supplies):g} V)"],
        ["Temperature", f"{min(temperatures):g} to {max(temperatures):g} °C".replace("-", "−")],
        ["Output (clkout)", f"{low:.1f} to {high:.1f} GHz in {REFERENCE_GHZ * 1000:g} MHz steps"],
        ["Reference (ref)", f"{REFERENCE_GHZ * 1000:g} MHz"],
        ["Division ratio N", f"{round(low / REFERENCE_GHZ)} to {round(high / REFERENCE_GHZ)}"],
    ])
    out += ["A row is judged at each corner below unless it names fewer. rscale and cscale scale "
            "the ideal loop-filter and bias resistors and capacitors, rload scales the CML loads, "
            "cwire is the wire load on every net and vt_sigma is the threshold offset of one fin in "
            "mismatch runs.", ""]
    parameters = sorted({key for corner in corners for key in corner.get("params", {})},
                        key=["rscale", "cscale", "rload", "cwire", "vt_sigma"].index)
    out += rst_table(["Corner", "Process", "vdd (V)", "Temperature (°C)"] + parameters, [
        [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}".replace("-", "−")]
        + [f"{corner['params'][key]:g}" for key in parameters] for corner in corners])

    out += ["Pins and registers", "------------------", ""]
    out += ["The analog top (``blocks/gismon.spice``) has the pins below. The band, pump code and "
            "divider pins are driven by the control logic bit for bit.", ""]
    out += rst_table(["Pin", "Function"], pins)
    out += ["The control logic (``rtl/``, top ``gismon_logic``) has these ports.", ""]
    out += ports + [""]
    out += ["Its registers are on the 8-bit bus and are written on the ref_clk rising edge, "
            "from the third rising edge after rst_n rises. A write on the first two is lost and "
            "does not set the write error bit.", ""]
    out += registers + [""]

    out += ["Rows", "----", ""]
    out += [f"The specification's rows come first, then our own (marked own), each with its limit "
            f"from ``{inputs['config_name']}`` and the files it includes. The figures are from "
            f"{run_name}, at each corner where the row is judged. The margin is the least over those "
            f"corners, in the row's unit, and it is negative outside the limit. The Met column is "
            f"signoff's verdict for the row. A stretch row gates nothing.", "",
            "Model figures come from the Python loop model, whose parameters come from block runs "
            "at the same corner in the same bench run. The jitter is an estimate from .noise and the "
            "ring's impulse sensitivity function, since ngspice has no periodic noise analysis. The "
            "loop rows come from two runs, because the whole loop on transistors takes about 50 "
            "minutes of CPU a corner. The settling run has the detector, pump, filter and bias on "
            "transistors with a behavioural oscillator and dividers, and the transistor run puts "
            "every block on transistors for ten reference cycles started in lock.", ""]
    table = []
    for entry in run["rows"]:
        row = entry["row"]
        cells = [row["name"] + (" (stretch)" if row.get("stretch") else " (own)" if row["own"] else ""),
                 f"``{row['figure']}``", limit_text(row)]
        for name in names:
            if name not in entry["corners"]:
                cells.append("")
            elif name in entry["values"]:
                cells.append(format_value(entry["values"][name]))
            else:
                cells.append("not measured")
        if entry["margins"]:
            worst = min(entry["margins"], key=entry["margins"].get)
            cells.append(f"{format_value(entry['margins'][worst], 4)} ({worst})")
        else:
            cells.append("")
        cells.append(entry["status"] + (f": {entry['pending']}" if entry["pending"] else ""))
        cells.append(entry["source"])
        table.append(cells)
    out += rst_table(["Row", "Figure", "Limit"] + names + ["Margin", "Met", "Source"], table)

    if run["faults"]:
        out += ["Each planted fault below is a patch on a copy of the project, and signoff reruns "
                "its row with it in place.", ""]
        out += rst_table(["Fault", "Caught", "Figure"], [
            [fault["name"], "yes" if fault["status"] == "pass" else "no", fault["text"]]
            for fault in run["faults"]])

    out += ["Pending", "-------", ""]
    out += ["Rows and parts that are not met or not built yet stand in ``signoff/pending``, "
            "printed here as it is.", "", "::", ""]
    out += ["   " + line if line else "" for line in pending.rstrip("\n").splitlines()] + [""]

    out += ["Bench figures", "-------------", ""]
    out += [f"The benches also print figures that no row judges, and these are listed by bench "
            f"below, from the same run. A figure that a row judges at every corner where it is "
            f"printed is left out here.", ""]
    judged = {(entry["row"]["figure"], corner) for entry in run["rows"] for corner in entry["corners"]}
    benches = sorted({name.split(".")[0] for name in run["figures"]},
                     key=lambda bench: (BENCH_ORDER.index(bench) if bench in BENCH_ORDER else 99, bench))
    for bench in benches:
        shown = [name for name in run["figures"] if name.split(".")[0] == bench
                 and any((name, corner) not in judged for corner in run["figures"][name])]
        if not shown:
            continue
        out += [f"{bench.capitalize()} bench", "~" * (len(bench) + 6), ""]
        out += rst_table(["Figure"] + names + ["Source"], [
            [f"``{name.split('.', 1)[1]}``"]
            + [format_value(run["figures"][name][corner]) if corner in run["figures"][name] else ""
               for corner in names] + [source_of(name)] for name in shown])

    out += ["Recorded runs", "-------------", ""]
    out += ["``make loop`` runs the whole synthesizer on transistors (schematic, every block) for "
            "360 ns after a 205 ps phase step, which takes too long for CI. Each record in "
            "``doc/runs`` gives the largest phase error over the last ten reference cycles and the "
            "deterministic jitter of that noiseless run (dj_pp, not random jitter).", ""]
    out += rst_table(["Corner", "N", "Band", "Locked", "Phase error (ps)", "dj_pp (ps)", "fout (GHz)",
                      "Power (mW)", "CPU (s)", "Date"], [
        [whole["corner"], str(whole["n"]), "" if whole["band"] is None else str(whole["band"]),
         "yes" if whole["locked"] else "no", f"{whole['phase_error_ps']:.2f}", f"{whole['dj_pp_ps']:.3f}",
         f"{whole['fout_ghz']:.5f}", f"{whole['power_mw']:.2f}", f"{whole['whole_cpu_s']:.0f}", whole["date"]]
        for whole in sorted(wholes, key=lambda whole: (names.index(whole["corner"]), whole["n"]))])
    cpu = "" if wireload["cpu"] is None else f" Its runs took {wireload['cpu']:.0f} s of CPU in all."
    out += [f"``make wireload SCALE=2`` reruns the ring and divider benches with every wire load "
            f"doubled (schematic, {wireload['date']}, commit {wireload['commit']}, record "
            f"``doc/runs/wireload_x2.json`` from ``{wireload['generator']}``). A positive move is "
            f"margin gained, and a figure that no row holds at that corner is shown for how it "
            f"moved.{cpu}", ""]
    table = []
    for row in wireload["rows"]:
        if row["limit_kind"] is None:
            limit, moved, holds = "no limit", "", ""
        else:
            kind = "at least" if row["limit_kind"] == "min" else "at most"
            limit = with_unit(f"{kind} {format_value(row['limit'])}", row["unit"] or "")
            moved = format_value(row["margin_scaled"] - row["margin_nominal"], 4)
            holds = "yes" if row["holds"] else "no"
        table.append([row["bench"], row["row"] or "", f"``{row['figure']}``", row["corner"], limit,
                      format_value(row["nominal"]), format_value(row["scaled"]), moved, holds])
    out += rst_table(["Bench", "Row", "Figure", "Corner", "Limit", "Nominal", "Doubled", "Margin moved",
                      "Holds"], table)

    out += ["Plots", "-----", ""]
    out += rst_table(["File (doc/plots)", "Contents"], [[f"``{name}``", caption] for name, caption in PLOTS])
    return "\n".join(out).rstrip("\n") + "\n"


def run_label(run, root):
    """The run folder as the project names it: relative to the project, or from build/ on."""
    run = pathlib.Path(run).resolve()
    try:
        return run.relative_to(pathlib.Path(root).resolve()).as_posix()
    except ValueError:
        pass
    # a run made in another clone of the project
    parts = run.parts
    if "build" in parts:
        return pathlib.PurePosixPath(*parts[len(parts) - 1 - parts[::-1].index("build"):]).as_posix()
    raise DatasheetError(f"{run} is neither in the project nor under a build folder of a clone")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/gismon", help="folder of the last signoff run")
    parser.add_argument("--config", default="signoff/gismon.toml")
    parser.add_argument("--out", default="doc/datasheet.rst")
    options = parser.parse_args(argv)
    inputs = dict(
        root=ROOT, run=ROOT / options.run, run_name=options.run, config=ROOT / options.config,
        config_name=options.config, runs=ROOT / "doc/runs", plots=ROOT / "doc/plots",
        pending=ROOT / "signoff/pending", logic=ROOT / "doc/logic.rst",
        netlist=ROOT / "blocks/gismon.spice")
    try:
        inputs["run_name"] = run_label(ROOT / options.run, ROOT)
        inputs["commit"] = commit_name(ROOT, ROOT / options.out)
        text = write(inputs)
    except DatasheetError as error:
        print(f"make datasheet: {error}; nothing written", file=sys.stderr)
        return 1
    (ROOT / options.out).write_text(text)
    print(f"make datasheet: {options.out} from {options.run} at commit {inputs['commit']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
