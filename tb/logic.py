#!/usr/bin/env python3
"""Logic bench: latches, unknown outputs after reset and the closed-loop cocotb cases."""

import argparse
import ast
import json
import os
import pathlib
import resource
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

CASES = ROOT / "tb" / "test_logic.py"
TOP = "gismon_logic"


class BenchError(RuntimeError):
    pass


def defined_cases(path=CASES):
    """Names of the cocotb cases in a test module, read from its source."""
    tree = ast.parse(pathlib.Path(path).read_text())
    names = []
    for node in tree.body:
        if not isinstance(node, ast.AsyncFunctionDef):
            continue
        for decorator in node.decorator_list:
            target = decorator.func if isinstance(decorator, ast.Call) else decorator
            label = ast.unparse(target)
            if label in ("case", "cocotb.test"):
                names.append(node.name)
    return names


def read_results(path):
    """(name, passed, simulated ns) of every case in a cocotb results.xml."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path} is not readable XML: {error}") from None
    cases = []
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        try:
            simulated = float(testcase.get("sim_time_ns"))
        except (TypeError, ValueError):
            raise BenchError(f"{path}: case {name!r} has no simulated time") from None
        if not name:
            raise BenchError(f"{path}: a case has no name")
        # a skipped case or an error counts as a failure
        passed = not any(child.tag in ("failure", "error", "skipped") for child in testcase)
        cases.append((name, passed, simulated))
    if not cases:
        raise BenchError(f"{path} holds no cases")
    return cases


def read_cpu(path):
    """CPU seconds of each case, as the cases noted them."""
    cpu = {}
    path = pathlib.Path(path)
    if path.is_file():
        for line in path.read_text().splitlines():
            record = json.loads(line)
            cpu[record["case"]] = float(record["cpu_s"])
    return cpu


def simulate(folder):
    from cocotb.runner import get_runner

    # packages ahead of the modules that import them
    sources = sorted((ROOT / "rtl").glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"),
                                                                     path.name))
    sources = [str(path) for path in sources]
    if not sources:
        raise BenchError("rtl/ holds no .sv sources")
    sim = folder / "sim"
    sim.mkdir(parents=True, exist_ok=True)
    cpu_file = sim / "cases_cpu.jsonl"
    cpu_file.unlink(missing_ok=True)
    environment = {
        "PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
        "LOGIC_CPU_FILE": str(cpu_file),
    }
    if "GISMON_BLOCKS" in os.environ:
        environment["GISMON_BLOCKS"] = os.environ["GISMON_BLOCKS"]

    runner = get_runner("icarus")
    try:
        runner.build(verilog_sources=sources, hdl_toplevel=TOP, build_dir=sim,
                     timescale=("1ps", "1fs"), always=True, log_file=sim / "build.log")
        results = runner.test(hdl_toplevel=TOP, test_module="tb.test_logic", build_dir=sim,
                              test_dir=sim, extra_env=environment, seed=1,
                              log_file=sim / "test.log")
    except SystemExit as error:
        raise BenchError(f"Icarus run failed ({error}), see {sim}") from None
    return read_results(results), read_cpu(cpu_file)


def structure(folder):
    """Latches from synthesis and outputs unknown after reset, from the RTL's own checks."""
    from tb import reset, synth

    latches = synth.latches(folder)["latches"]
    unknown = reset.unknown_outputs(folder)
    for name in unknown["names"]:
        print(f"# unknown after reset: {name}")
    return latches, unknown["count"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", help="run folder, default $SIGNOFF_DIR")
    options = parser.parse_args()
    folder = options.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give a run folder or set SIGNOFF_DIR")
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        blocks = pathlib.Path(os.environ.get("GISMON_BLOCKS", ROOT / "tests" / "cases"))
        for corner in ("tt", "ss", "ff"):
            if not (blocks / f"blocks_{corner}.json").is_file():
                raise BenchError(f"{blocks / f'blocks_{corner}.json'} is missing")
        latches, unknown = structure(folder)
        cases, cpu = simulate(folder)
        expected = defined_cases()
        found = [name for name, _, _ in cases]
        if sorted(found) != sorted(expected):
            raise BenchError(f"results.xml has cases {found}, tb/test_logic.py defines {expected}")
    except BenchError as error:
        print(f"# logic bench failed: {error}")
        return 1

    failures = sum(1 for _, passed, _ in cases if not passed)
    print(f"latches = {latches}")
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    for name, passed, simulated in cases:
        spent = f"{cpu[name]:.1f} s CPU" if name in cpu else "CPU not noted"
        print(f"# {name}: {'pass' if passed else 'FAIL'}, {simulated / 1e3:.2f} us simulated, "
              f"{spent}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"logic_cpu_s = {total:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
