"""ngspice runs for the command benches, in the corner that signoff sets."""

import os
import pathlib
import re
import subprocess
from dataclasses import dataclass, field

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DONE = "gismon_run_complete"
FIRST_POINT = 1e-13     # stop of the transient whose first point operating_point() reads

# ngspice can abort and still exit 0, so its log is read for these
FATAL = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|singular matrix|aborted|"
    r"no such (vector|file)|could not find|unknown (model|subckt|parameter)|"
    r"gmin stepping failed|source stepping failed|simulation\(s\) aborted|"
    r"instance line, ignored",
    re.IGNORECASE | re.MULTILINE,
)


STEPPING = re.compile(r"gmin stepping failed|gmin stepping completed|source stepping completed|"
                      r"starting dynamic gmin stepping|source stepping failed", re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def unrecovered_stepping(text):
    """The first failed gmin stepping that no later gmin or source stepping of the same
    operating point completes, as a match, or None."""
    found = list(STEPPING.finditer(text))
    for index, match in enumerate(found):
        if match.group(0).lower() != "gmin stepping failed":
            continue
        later = [item.group(0).lower() for item in found[index + 1:]
                 if item.group(0).lower() != "gmin stepping failed"]
        if not (later and later[0].endswith("completed")):
            return match
    return None


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    seed: int | None
    params: dict = field(default_factory=dict)


def corner():
    """The corner of this run, from signoff's environment."""
    env = os.environ
    need = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
            "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [key for key in need if not env.get(key)]
    if missing:
        raise SimulationError("not started by signoff, missing " + ", ".join(missing))
    params = {}
    for key in ["RSCALE", "CSCALE", "RLOAD", "CWIRE", "VT_SIGMA"]:
        value = env.get("SIGNOFF_" + key)
        if value is None:
            raise SimulationError(f"corner parameter {key.lower()} is not set")
        params[key.lower()] = float(value)
    seed = env.get("SIGNOFF_SEED")
    return Corner(
        name=env["SIGNOFF_CORNER"],
        process=env["SIGNOFF_PROCESS"],
        vdd=float(env["SIGNOFF_VDD"]),
        temp=float(env["SIGNOFF_TEMP"]),
        header=pathlib.Path(env["SIGNOFF_HEADER"]),
        netlist=pathlib.Path(env["SIGNOFF_NETLIST"]),
        folder=pathlib.Path(env["SIGNOFF_DIR"]),
        seed=int(seed) if seed else None,
        params=params,
    )


def includes(where, *blocks):
    """Header, the bench's leaf cells, and the levels above them by file."""
    lines = [f".include {where.header}", f".include {where.netlist}"]
    lines += [f".include {ROOT / 'blocks' / (block + '.spice')}" for block in blocks]
    return "\n".join(lines)


def spiceinit(folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SimulationError("PDK_ROOT is not set")
    osdi = pathlib.Path(kit) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not osdi.exists():
        raise SimulationError(f"{osdi} is missing")
    # Two runs can share a folder at once, so the file is replaced whole and only when it
    # differs, to avoid an ngspice reading it half written.
    text = f"set num_threads=1\nset ng_nomodcheck\nset numdgt=12\nosdi {osdi}\n"
    target = folder / ".spiceinit"
    if target.exists() and target.read_text() == text:
        return
    staged = folder / f".spiceinit.{os.getpid()}"
    staged.write_text(text)
    os.replace(staged, target)


def transient(folder, name, body, step, stop, vectors, start=0.0, maxstep=None,
              options="method=trap reltol=1e-4", uic=True, timeout=3600, control=()):
    """Run one transient and return the saved vectors, keyed by name, with 'time'.

    body holds the title-less netlist; vectors are ngspice expressions such as
    v(xdut.out) or i(vdd), and control holds lines for the control block before the
    run. A run whose log shows an error, or that never reaches the end of its control
    block, raises SimulationError.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    maxstep = maxstep or step
    deck = "\n".join([
        f"* {name}",
        body,
        f".options {options}",
        f".tran {step:.6g} {stop:.6g} {start:.6g} {maxstep:.6g}" + (" uic" if uic else ""),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        *control,
        "save " + " ".join(vectors),
        "run",
        f"wrdata {data.name} " + " ".join(vectors),
        "rusage totiter trantime",
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ])
    (folder / f"{name}.sp").write_text(deck)
    return run(folder, name, data, len(vectors), timeout)


def run(folder, name, data, count, timeout, command=None, env=None):
    """Run ngspice on folder/name.sp, or the given command line, in folder, and read data."""
    log = folder / f"{name}.log"
    command = command or ["ngspice", "-b", f"{name}.sp"]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=env)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {result.returncode}, see {log}")
    bad = FATAL.search(text)
    if bad:
        raise SimulationError(f"{name}: '{bad.group(0).strip()}' in {log}")
    if DONE not in text:
        raise SimulationError(f"{name}: control block did not finish, see {log}")
    return read_wrdata(data, count)


def read_wrdata(path, count):
    """Columns written by wrdata with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
        table = np.loadtxt(handle, ndmin=2)
    if not names or names[0] != "time":
        raise SimulationError(f"{path}: no line of vector names")
    if len(names) != count + 1 or table.shape[1] != count + 1 or len(table) < 2:
        raise SimulationError(f"{path}: expected {count} vectors, read {names} and {table.shape}")
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: non-finite values")
    columns = {"time": table[:, 0]}
    for index, vector in enumerate(names[1:], start=1):
        columns[vector.lower()] = table[:, index]
    return columns


def cpu_seconds(folder, name):
    """Transient time that ngspice reported in the run's log."""
    text = (pathlib.Path(folder) / f"{name}.log").read_text()
    found = re.findall(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise SimulationError(f"{name}: no analysis time in the log")
    return float(found[-1])


def figure(name, value):
    """One figure line in the form signoff reads."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no finite value")
    print(f"{name} = {value:.6g}", flush=True)


def operating_point(folder, name, body, options="reltol=1e-4", timeout=600, transient=False):
    """Run .op and return every circuit node's voltage, keyed by its name.

    With transient, the point is a transient's own first point, for which every
    node that an .ic line names is held at its value. Nodes inside compiled
    device models (names holding '#') are left out, since an .ic line cannot
    set them.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    raw = folder / f"{name}.raw"
    if raw.exists():
        raw.unlink()
    deck = "\n".join([
        f"* {name}",
        body,
        f".options {options}",
        ".control",
        f"tran {FIRST_POINT:g} {FIRST_POINT:g}" if transient else "op",
        "set filetype=ascii",
        f"write {raw.name} all",
        f"echo {DONE}",
        ".endc",
        ".end",
        "",
    ])
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    # Gmin stepping can meet a singular matrix on its way, or fail, and a later stepping
    # still find the point (source stepping for seed 10 at ff, rough tolerances, with the
    # sampler's dummies in the deck).
    stepping = re.search(r"gmin stepping completed|source stepping completed", text, re.IGNORECASE)
    judged = text
    if stepping:
        judged = re.sub(r"^Warning: singular matrix.*$", "", judged, flags=re.MULTILINE)
        judged = re.sub(r"^.*gmin stepping failed.*$", "", judged, flags=re.MULTILINE | re.IGNORECASE)
    if (result.returncode != 0 or FATAL.search(judged) or unrecovered_stepping(text)
            or DONE not in text):
        raise SimulationError(f"{name}: operating point failed, see {log}")
    return read_operating_point(raw)


def read_operating_point(path):
    """Node voltages from an ASCII raw file of one operating point, or of a transient's
    first point."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError) as error:
        raise SimulationError(f"{path}: not an ASCII raw file") from error
    names = [line.split() for line in lines[names_at:names_at + count]]
    values = " ".join(lines[values_at:]).split()
    if points < 1 or len(names) != count or len(values) != points * (count + 1):
        raise SimulationError(f"{path}: {count} variables at {points} points, read "
                              f"{len(names)} names and {len(values)} values with the indices")
    if values[0] != "0":
        raise SimulationError(f"{path}: the first point's index is {values[0]}, not 0")
    nodes = {}
    for (_, vector, kind), value in zip(names, values[1:count + 1]):
        number = float(value)
        if not np.isfinite(number):
            raise SimulationError(f"{path}: {vector} is {value}")
        if kind == "voltage" and vector.startswith("v(") and "#" not in vector:
            nodes[vector[2:-1].lower()] = number
    return nodes
