#!/usr/bin/env python3
"""Adds the pump currents and offsets of codes that a logic-bench blocks file lacks."""

import argparse
import datetime
import json
import pathlib
import resource
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import blocks as block_benches, model, ngspice, spur  # noqa: E402
from model import pump_table  # noqa: E402
from model.blocks import check  # noqa: E402

LIMITS = ROOT / "signoff" / "gismon.limits.toml"


class CodesError(RuntimeError):
    pass


def driven_codes(table=pump_table.TABLE):
    """Every code the logic can drive: the integer and the fractional table."""
    return sorted(set(pump_table.codes(table)) | set(pump_table.fractional_codes(table)))


def corner(name, folder, run_folder):
    corners = {entry["name"]: entry for entry in tomllib.loads(LIMITS.read_text())["corner"]}
    if name not in corners:
        raise CodesError(f"no corner {name} in {LIMITS}")
    entry = corners[name]
    run_folder = pathlib.Path(run_folder)
    header, cells = run_folder / "header.spice", run_folder / "cells.spice"
    for path in (header, cells):
        if not path.is_file():
            raise CodesError(f"{path} is missing")
    if header.read_text().splitlines()[0].strip() != f"* {name}":
        raise CodesError(f"{header} is not the header of corner {name}")
    return ngspice.Corner(name=name, process=entry["process"], vdd=float(entry["vdd"]),
                          temp=float(entry["temp"]), header=header, netlist=cells,
                          folder=pathlib.Path(folder), seed=None,
                          params={key: float(value) for key, value in entry["params"].items()})


def merge(blocks, pump, offsets):
    """blocks with the codes of pump and offsets that it lacks; returns (blocks, added codes).

    pump is a pump entry on the file's own voltages, offsets a dict by code.
    """
    old = blocks["pump"]
    if [float(value) for value in pump["voltages"]] != [float(value) for value in old["voltages"]]:
        raise CodesError(f"pump voltages {pump['voltages']} are not the file's {old['voltages']}")
    if sorted(pump["codes"]) != sorted(int(code) for code in offsets):
        raise CodesError(f"pump codes {pump['codes']} and offset codes {sorted(offsets)} differ")
    added = sorted(set(pump["codes"]) - set(old["codes"]))
    rows = {code: (up, dn) for code, up, dn in zip(old["codes"], old["up"], old["dn"])}
    for code in added:
        row = pump["codes"].index(code)
        rows[code] = (pump["up"][row], pump["dn"][row])
    codes = sorted(rows)
    merged = dict(blocks)
    merged["pump"] = {"codes": codes, "voltages": old["voltages"],
                      "up": [rows[code][0] for code in codes],
                      "dn": [rows[code][1] for code in codes]}
    detector = dict(blocks["detector"])
    offset = {int(code): value for code, value in detector["offset"].items()}
    for code in added:
        offset[code] = float(offsets[code])
    detector["offset"] = {str(code): offset[code] for code in sorted(offset)}
    merged["detector"] = detector
    check(merged)
    return merged, added


def measure(where, codes, voltages):
    pump = model.pump_entry(block_benches.pump_currents(where, codes, voltages))
    offsets = {}
    for code in codes:
        offsets[code] = spur.static_offset(where, code, where.vdd / 2, ripple=False)["offset_s"]
    return pump, offsets


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("run_folder", help="spec/cases/CORNER of a cases run, for its header.spice "
                                           "and cells.spice")
    parser.add_argument("--blocks", help="default tests/cases/blocks_CORNER.json")
    parser.add_argument("--out", required=True, help="folder for the ngspice runs")
    options = parser.parse_args()
    path = pathlib.Path(options.blocks or ROOT / "tests" / "cases" / f"blocks_{options.corner}.json")
    blocks = json.loads(path.read_text())
    check(blocks)
    where = corner(options.corner, options.out, options.run_folder)

    codes = driven_codes()
    pump, offsets = measure(where, codes, blocks["pump"]["voltages"])
    merged, added = merge(blocks, pump, offsets)

    # the codes already held, against this run
    middle = len(pump["voltages"]) // 2
    for code in blocks["pump"]["codes"]:
        row, new = blocks["pump"]["codes"].index(code), pump["codes"].index(code)
        for side in ("up", "dn"):
            ratio = pump[side][new][middle] / blocks["pump"][side][row][middle]
            ngspice.figure(f"{side}_ratio_code_{code}", ratio)
        held = float(blocks["detector"]["offset"][str(code)])
        ngspice.figure(f"offset_change_ps_code_{code}", 1e12 * (offsets[code] - held))
    for code in added:
        row = pump["codes"].index(code)
        ngspice.figure(f"up_ua_code_{code}", 1e6 * pump["up"][row][middle])
        ngspice.figure(f"dn_ua_code_{code}", 1e6 * pump["dn"][row][middle])
        ngspice.figure(f"offset_ps_code_{code}", 1e12 * offsets[code])

    if added:
        date = datetime.date.today().isoformat()
        merged["generated_by"] = (f"{blocks['generated_by']}; codes "
                                  f"{', '.join(map(str, added))} added by tools/pump_codes.py, "
                                  f"corner {options.corner}, {date}, schematic")
        text = json.dumps(merged, indent=1)
        path.write_text(text.replace("{\n ", "{", 1) + "\n")
    print(f"# {path}: codes {', '.join(map(str, added)) or 'none'} added")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    ngspice.figure("pump_codes_cpu_s", usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime)
    return 0


if __name__ == "__main__":
    sys.exit(main())
