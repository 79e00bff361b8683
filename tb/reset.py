#!/usr/bin/env python3
"""Icarus reset test of gismon_logic: which output bits are not 0 or 1 after reset."""

import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP_FILE = ROOT / "rtl" / "gismon_logic.sv"
FILES = ROOT / "rtl" / "gismon_logic.f"
TESTBENCH = ROOT / "tb" / "reset_tb.sv"
TOP = "gismon_logic"
TIMEOUT = 120

PORT = re.compile(r"^(input|output)\s+(?:logic|wire)?\s*(?:\[(\d+):(\d+)\])?\s*(\w+)\s*,?$")
LINE = re.compile(r"^(\w+) ([01xzXZ]+)$")


class ResetError(RuntimeError):
    pass


def outputs(top=TOP_FILE):
    """(name, width) of every output in the top's ANSI port list."""
    top = pathlib.Path(top)
    if not top.exists():
        raise ResetError(f"{top} is missing")
    header = re.search(rf"^module\s+{TOP}\s*\((.*?)\);", top.read_text(), re.MULTILINE | re.DOTALL)
    if not header:
        raise ResetError(f"{top}: no port list for {TOP}")
    ports = []
    for line in header.group(1).splitlines():
        line = line.split("//")[0].strip()
        if not line:
            continue
        match = PORT.match(line)
        if not match:
            raise ResetError(f"{top}: unparsed port line {line!r}")
        direction, high, low, name = match.groups()
        if direction == "output":
            width = abs(int(high) - int(low)) + 1 if high is not None else 1
            ports.append((name, width))
    if not ports:
        raise ResetError(f"{top}: no outputs")
    return ports


def read_result(path, ports):
    """Count and names of the output bits in a result file that are not 0 or 1."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ResetError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ResetError(f"{path}:{number}: unreadable line {line!r}")
        name, bits = match.groups()
        if name in values:
            raise ResetError(f"{path}:{number}: {name} is listed twice")
        values[name] = bits.lower()

    unknown = []
    for name, width in ports:
        if name not in values:
            raise ResetError(f"{path}: output {name} is not listed")
        bits = values.pop(name)
        if len(bits) != width:
            raise ResetError(f"{path}: {name} has {len(bits)} bits, the port has {width}")
        for position, bit in enumerate(bits):
            if bit not in "01":
                unknown.append(f"{name}[{width - 1 - position}]" if width > 1 else name)
    if values:
        raise ResetError(f"{path}: {', '.join(sorted(values))} are not outputs of {TOP}")
    return {"count": len(unknown), "names": unknown}


def run(folder):
    """Compile and run the reset testbench in folder and return the result file's path."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetError(f"{tool} is not on PATH")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not FILES.exists():
        raise ResetError(f"{FILES} is missing")
    sources = [str(ROOT / line.strip()) for line in FILES.read_text().splitlines() if line.strip()]
    image = folder / "reset_tb.vvp"
    result = folder / "reset_outputs.txt"
    for stale in (image, result):
        stale.unlink(missing_ok=True)

    steps = [(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), *sources, str(TESTBENCH)],
              "compile.log"),
             (["vvp", "-n", str(image), f"+result={result}"], "run.log")]
    for command, log in steps:
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                  timeout=TIMEOUT)
        except subprocess.TimeoutExpired as error:
            raise ResetError(f"{command[0]} ran over {TIMEOUT} s") from error
        (folder / log).write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise ResetError(f"{command[0]} exited with {done.returncode}, see {folder / log}")
    return result


def unknown_outputs(folder):
    return read_result(run(folder), outputs())


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 tb/reset.py FOLDER")
    result = unknown_outputs(sys.argv[1])
    print(f"unknown_outputs = {result['count']}")
    if result["count"]:
        print(f"# not 0 or 1 after reset: {', '.join(result['names'])}")
        sys.exit(1)


if __name__ == "__main__":
    main()
