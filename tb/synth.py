#!/usr/bin/env python3
"""Generic Yosys synthesis of gismon_logic, counting its cells and any latches."""

import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FILES = ROOT / "rtl" / "gismon_logic.f"
TOP = "gismon_logic"
TIMEOUT = 300

# word-level and gate-level latch cells, with their set/reset forms
LATCH = re.compile(r"^\$(_?dlatch|adlatch|_?dlatchsr|sr|_sr_)", re.IGNORECASE)


class SynthError(RuntimeError):
    pass


def sources(files=FILES):
    files = pathlib.Path(files)
    if not files.exists():
        raise SynthError(f"{files} is missing")
    paths = [ROOT / line.strip() for line in files.read_text().splitlines() if line.strip()]
    missing = [str(path) for path in paths if not path.exists()]
    if not paths or missing:
        raise SynthError(f"{files}: missing sources {missing}" if missing else f"{files} is empty")
    return paths


def parse_log(text):
    """Cells and latches from the last statistics section of a Yosys log."""
    sections = re.split(r"^\s*=== (\S+) ===\s*$", text, flags=re.MULTILINE)
    # split gives [before, name, body, name, body, ...]; the last section of the top wins
    bodies = [sections[i + 1] for i in range(1, len(sections) - 1, 2) if sections[i] == TOP]
    if not bodies:
        raise SynthError(f"the log has no statistics section for {TOP}")
    body = bodies[-1]

    total = re.search(r"^\s*(\d+)\s+cells\s*$", body, re.MULTILINE)
    if not total:
        raise SynthError("the statistics section has no cell count")
    cells = {}
    for match in re.finditer(r"^\s*(\d+)\s+(\$\S+)\s*$", body, re.MULTILINE):
        cells[match.group(2)] = int(match.group(1))
    if sum(cells.values()) != int(total.group(1)):
        raise SynthError(f"cell types add up to {sum(cells.values())}, "
                         f"not the {total.group(1)} cells listed")

    latch_cells = {name: count for name, count in cells.items() if LATCH.match(name)}
    return {"cells": int(total.group(1)), "latches": sum(latch_cells.values()),
            "latch_cells": sorted(latch_cells)}


def latches(folder):
    """Synthesise the top in folder (synth.log there) and return its cell and latch counts."""
    yosys = shutil.which("yosys")
    if yosys is None:
        raise SynthError("yosys is not on PATH")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "synth.log"
    log.unlink(missing_ok=True)

    files = " ".join(str(path) for path in sources())
    script = f"read_slang {files} --top {TOP}; synth -top {TOP}; stat"
    try:
        result = subprocess.run([yosys, "-q", "-l", str(log), "-p", script], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise SynthError(f"yosys ran over {TIMEOUT} s") from error
    if result.returncode != 0:
        raise SynthError(f"yosys exited with {result.returncode}: {result.stderr.strip()[-2000:]}")
    if not log.exists():
        raise SynthError(f"yosys wrote no {log}")
    return parse_log(log.read_text())


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tb/synth.py FOLDER")
    result = latches(sys.argv[1])
    print(f"cells = {result['cells']}")
    print(f"latches = {result['latches']}")
    if result["latches"]:
        print(f"# latch cells: {', '.join(result['latch_cells'])}")
        sys.exit(1)


if __name__ == "__main__":
    main()
