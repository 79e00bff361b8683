"""Icarus builds of gismon_logic and cocotb runs of it around the loop model."""

import contextlib
import pathlib
import sys
import warnings

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = "gismon_logic"

# the cocotb process gets this path, so the model, the harness and tb/ must be on it
for folder in (ROOT, ROOT / "tb"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

from tb.rows import RowError, read_result  # noqa: E402


class CosimError(RuntimeError):
    pass


def sources():
    """The RTL in the order of its file list, or packages first when there is none."""
    listed = ROOT / "rtl" / f"{TOP}.f"
    if listed.exists():
        files = [ROOT / line.strip() for line in listed.read_text().splitlines()
                 if line.strip() and not line.lstrip().startswith(("#", "//"))]
        missing = [str(path) for path in files if not path.exists()]
        if missing:
            raise CosimError(f"{listed} lists missing files: {', '.join(missing)}")
        return files
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise CosimError(f"rtl/ has no {TOP}.sv")
    return sorted(files, key=lambda path: (not path.stem.endswith("_pkg"), path.name))


def _runner():
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        from cocotb.runner import get_runner
        return get_runner("icarus")


@contextlib.contextmanager
def _quiet(folder):
    """The runner's own messages go to runner.log, away from the bench's figures."""
    with open(folder / "runner.log", "a") as log, contextlib.redirect_stdout(log):
        yield


def _tail(path, lines=20):
    try:
        return "\n".join(pathlib.Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return f"(no {path})"


def build(folder):
    """Compile the RTL into folder/build; returns the runner for simulate()."""
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = _runner()
    log = folder / "build.log"
    try:
        with _quiet(folder):
            runner.build(sources=[str(path) for path in sources()], hdl_toplevel=TOP,
                         build_dir=folder / "build", timescale=("1ps", "1fs"), always=True,
                         log_file=log)
    except SystemExit as error:
        raise CosimError(f"Icarus build failed ({error}):\n{_tail(log)}") from None
    return runner


def simulate(runner, folder, module, name, environment, keys):
    """Run a cocotb module in folder; the JSON result name.json that it writes, read and checked."""
    folder = pathlib.Path(folder).resolve()
    result = folder / f"{name}.json"
    if result.exists():
        result.unlink()
    log = folder / f"{name}.log"
    # the simulator runs in folder, so paths go as absolute paths
    environment = {key: str(value.resolve() if isinstance(value, pathlib.Path) else value)
                   for key, value in environment.items()}
    environment["GISMON_RESULT"] = str(result)
    try:
        with _quiet(folder):
            runner.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "build",
                        test_dir=folder, extra_env=environment, results_xml=f"{name}.xml",
                        log_file=log)
    except SystemExit as error:
        raise CosimError(f"{module} ({name}) crashed ({error}):\n{_tail(log)}") from None
    try:
        return read_result(result, keys)
    except RowError as error:
        raise CosimError(f"{module} ({name}) left no result: {error}\n{_tail(log)}") from None

