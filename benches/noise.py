"""Noise sources at the lock point for the jitter estimate (BSIM-CMG default noise parameters)."""

import json
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import ngspice  # noqa: E402
import ring  # noqa: E402
import spur  # noqa: E402
from model import measure as edges  # noqa: E402

TARGET = 8e9                # lock frequency of the estimate
KICKS = 30
SPACING = 3.618             # periods between kicks; the fraction walks the phase round the cycle
KICK_CHARGE = 2e-15         # about 2% of the node's swing charge at 8 GHz
KICK_WIDTH = 3e-12          # flat top; 1 ps ramps each side
SETTLE_PERIODS = 1.5        # edges this soon after a kick are left out of the fit
LEAD_EDGES = 3              # unkicked edges fitted before the first kick
LEAD_PERIODS = 10           # start-up before the first kick
POINTS = 12                 # bias points through the cycle for .noise
SPECTRUM = (1e4, 1e8, 10)   # start, stop, points a decade
STAGE_TOP = 4 * TARGET      # the stage's spectrum runs on past the fundamental
EDGE_SPECTRUM = (1e5, 1e12, 5)
EDGE_RAMP = 20e-12          # 0 to vdd ramp into the counters' output stage
REFERENCE_EDGE = 50e-12     # the reference's own edge, behind 100 ohm

# A shunt on every node helps the held decks' operating points at ss and ff; its 4kT/R
# is ten orders below the devices' noise currents.
SHUNT = 1e12

# The held decks can warn of a singular matrix at the first Newton step, cold or hot,
# and ngspice then completes by gmin stepping. That warning alone is not a failure here.
# Nor is a failed gmin stepping that a later stepping of the same operating point
# completes, as source stepping did for the pump with UP off at code 5 at tt; unrecovered
# stepping, an abort or a missing vector still are.
FATAL = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|aborted|no such (vector|file)|could not find|"
    r"unknown (model|subckt|parameter)|source stepping failed|"
    r"instance line, ignored|internal error|no ac value|input not found|not available",
    re.IGNORECASE | re.MULTILINE)


unrecovered_stepping = ngspice.unrecovered_stepping


# ngspice runs of our own, since .noise writes no time column

def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _simulate(folder, name, netlist, control, timeout=600, shunt=SHUNT):
    """Run one deck with a control block; return its log text and the run's CPU seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ngspice.spiceinit(folder)
    options = [f".options rshunt={shunt:g}"] if shunt else []
    deck = "\n".join([f"* {name}", netlist, *options, ".control",
                      "set wr_singlescale", "set wr_vecnames", control, f"echo {ngspice.DONE}",
                      ".endc", ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    begin = _cpu()
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise ngspice.SimulationError(f"{name}: ngspice ran past {timeout} s") from error
    cpu = _cpu() - begin
    text = result.stdout + result.stderr
    log = folder / f"{name}.log"
    log.write_text(text)
    if result.returncode != 0:
        raise ngspice.SimulationError(f"{name}: ngspice exit code {result.returncode}, see {log}")
    bad = FATAL.search(text) or unrecovered_stepping(text)
    if bad:
        raise ngspice.SimulationError(f"{name}: '{bad.group(0).strip()}' in {log}")
    if ngspice.DONE not in text:
        raise ngspice.SimulationError(f"{name}: control block did not finish, see {log}")
    return text, cpu


def read_table(path, columns, vectors=None):
    """A wrdata file of one scale and the named columns, checked for length and values.
    With vectors, each column's name must end in its vector's name, in that order."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ngspice.SimulationError(f"{path} was not written")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            table = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ngspice.SimulationError(f"{path}: {error}") from None
    if len(names) != columns + 1 or table.shape[1] != columns + 1 or len(table) < 2:
        raise ngspice.SimulationError(f"{path}: expected {columns} columns, read {names}")
    if vectors is not None and not all(
            name.lower().endswith(vector.lower()) for name, vector in zip(names[1:], vectors)):
        raise ngspice.SimulationError(f"{path}: columns {names[1:]} are not {list(vectors)}")
    if not np.all(np.isfinite(table)):
        raise ngspice.SimulationError(f"{path}: non-finite values")
    return table


def finfets(text, cell):
    """Device type (pmos or nmos) of every FinFET of a flat subcircuit, by its model."""
    found = re.search(rf"^\.subckt\s+{cell}\s[^\n]*\n(.*?)^\.ends\b",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise ngspice.SimulationError(f"subcircuit {cell} is not in the netlist")
    types = {}
    for line in found.group(1).splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0][0] in "Xx":
            # a nested instance's devices would be missed from the summary's names
            raise ngspice.SimulationError(f"{cell} holds subcircuit {words[0]}; its FinFETs "
                                          "must be listed as well")
        if words[0][0] not in "Nn":
            continue
        if len(words) < 6:
            raise ngspice.SimulationError(f"{cell}: FinFET line '{line.strip()}' has no model")
        kind = words[5].lower()[:4]
        if kind not in ("pmos", "nmos"):
            raise ngspice.SimulationError(f"{cell}: {words[0]} has model {words[5]}, "
                                          "neither pmos nor nmos")
        types[words[0].lower()] = kind
    if not types:
        raise ngspice.SimulationError(f"{cell} has no FinFET")
    return types


def flicker_vector(instance, device):
    """The .noise summary's vector of one device's flicker at the output."""
    return f"onoise_n.{instance}.{device}_1overf"


def flicker_columns(path, instance, types):
    """Each device's flicker PSD from a wrdata file of the summary's _1overf vectors."""
    table = read_table(path, len(types), [flicker_vector(instance, device) for device in types])
    return {device: table[:, column + 1] ** 2 for column, device in enumerate(types)}


def _integrated(text, plot):
    found = re.search(rf"{plot}\.onoise_total\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise ngspice.SimulationError(f"no integrated noise for {plot} in the log")
    return float(found.group(1))


def exposed(text, cell, name, ports):
    """A copy of subcircuit cell from text, named name, with internal nets as extra ports."""
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise ngspice.SimulationError(f"subcircuit {cell} is not in the netlist")
    header, body = found.group(1).split(), found.group(2)
    nets = {word for line in body.splitlines() for word in line.split("$")[0].split()[1:]}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ngspice.SimulationError(f"{cell} has no net {', '.join(missing)}")
    names = [word for word in header if "=" not in word] + list(ports)
    defaults = [word for word in header if "=" in word]
    return f".subckt {name} {' '.join(names + defaults)}\n{body}.ends {name}\n"


def _netlist_text(where):
    try:
        return pathlib.Path(where.netlist).read_text()
    except OSError as error:
        raise ngspice.SimulationError(f"netlist: {error}") from None


def _bits(band):
    if not 0 <= int(band) < ring.BANDS:
        raise ngspice.SimulationError(f"band {band} is outside 0 to {ring.BANDS - 1}")
    return ["vdd" if (int(band) >> index) & 1 else "0" for index in range(4)]


# impulse sensitivity function

OPEN_PORTS = ("s0", "s1", "pbias", "nbias")


def isf(where, band, vctrl, kicks=KICKS, charge=KICK_CHARGE):
    """Phase shifts of the ring from small charge kicks into s1, all in one transient.

    The ring runs with the ring bench's splitter, buffer, prescaler and loads, after the
    ring bench's start-up time. Stage node s1 takes the kicks. The stages are equal apart
    from the splitter's small load on out, so one node stands for all three. Returns the
    ISF samples (phase in cycles from s1's rising crossing of vdd/2, gamma), q_max, the
    period, one unkicked cycle of the stage nodes, the fit's residual and the CPU time.
    """
    period = 1 / TARGET
    head = ring.START + LEAD_PERIODS * period
    gap = SPACING * period
    centres = head + gap * np.arange(kicks)
    stop = centres[-1] + 3 * period
    level = charge / (KICK_WIDTH + 1e-12)
    points = ["0 0"]
    for centre in centres:
        begin = centre - KICK_WIDTH / 2 - 1e-12
        points += [f"{begin:.6e} 0", f"{begin + 1e-12:.6e} {level:.6e}",
                   f"{begin + 1e-12 + KICK_WIDTH:.6e} {level:.6e}",
                   f"{begin + 2e-12 + KICK_WIDTH:.6e} 0"]

    body = ring.deck(where, int(band), float(vctrl))
    line = re.search(r"^xring (.*) ring$", body, re.MULTILINE)
    if not line:
        raise ngspice.SimulationError("the ring bench's deck has no xring line to open")
    nets = " ".join("ring_" + port for port in OPEN_PORTS)
    body = body.replace(line.group(0), f"xring {line.group(1)} {nets} ring_open")
    body += exposed(_netlist_text(where), "ring", "ring_open", OPEN_PORTS)
    body += "* charge kicks into s1\nikick 0 ring_s1 pwl(" + " ".join(points) + ")\n"

    vectors = [f"v(ring_{port})" for port in OPEN_PORTS] + ["i(vring)"]
    name = f"noise_isf_band{int(band):02d}"
    data = ngspice.transient(where.folder, name, body, 1e-12, stop, vectors,
                             options="method=trap reltol=1e-5 abstol=1e-13 klu",
                             control=ring.levels(where.vdd, [(int(band), float(vctrl))]))
    cpu = ngspice.cpu_seconds(where.folder, name)
    result = kick_response(data, centres, charge, where.vdd)
    result["cpu"] = cpu
    return result


def kick_response(data, centres, charge, vdd):
    """ISF samples from the kicked run's s1 crossings; see isf()."""
    time = data["time"]
    rises = edges.crossings(time, data["v(ring_s1)"], vdd / 2, "rise")
    period = (centres[1] - centres[0]) / SPACING
    rises = rises[rises > centres[0] - (LEAD_EDGES + 0.5) * period]
    if len(rises) < 8:
        raise ngspice.SimulationError("the ring did not run before the kicks")
    spans = np.diff(rises)
    typical = np.median(spans)
    if np.any(np.abs(spans / typical - 1) > 0.2):
        raise ngspice.SimulationError("a kick added or lost an s1 crossing")

    # edge n = t0 + n T + d n^2 + sum of the shifts of the kicks before it. The ring's
    # period still creeps by about 20 fs over the run at ss, and the quadratic term keeps
    # that drift out of the shifts. A crossing during a kick's current counts as after it.
    index = np.arange(len(rises))
    begins = centres - KICK_WIDTH / 2 - 1e-12
    after = rises[:, None] > begins[None, :]
    settling = np.any(after & (rises[:, None] < centres[None, :] + SETTLE_PERIODS * typical),
                      axis=1)
    keep = ~settling
    design = np.column_stack([np.ones(len(rises)), index, index ** 2,
                              after.astype(float)])[keep]
    counted = after[keep].sum(axis=0)
    if np.any(np.diff(np.concatenate(([0], counted))) == 0) or counted[-1] == 0:
        raise ngspice.SimulationError("a kick has no settled edge after it")
    solution, *_ = np.linalg.lstsq(design, rises[keep], rcond=None)
    start, period, drift, shifts = solution[0], solution[1], solution[2], solution[3:]
    residual = rises[keep] - design @ solution

    # phase of each kick on the unkicked time line
    cumulative = np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
    cycles = (centres - start - cumulative) / period
    phase = np.mod(cycles - drift * cycles ** 2 / period, 1.0)

    # one cycle before the first kick, from an s1 rising crossing
    first = rises[rises < centres[0] - period]
    if len(first) < 2:
        raise ngspice.SimulationError("no unkicked cycle before the first kick")
    begin, end = first[-2], first[-1]
    inside = (time >= begin) & (time <= end)
    cycle = {"phase": ((time[inside] - begin) / (end - begin)).tolist()}
    for port in OPEN_PORTS:
        cycle[port] = data[f"v(ring_{port})"][inside].tolist()
    supply = edges.average_power(time, -data["i(vring)"], 1.0, begin, end) * (end - begin)
    q_max = supply / 3
    gamma = -2 * np.pi * shifts / period * q_max / charge
    order = np.argsort(phase)
    return dict(phase=phase[order].tolist(), gamma=gamma[order].tolist(), q_max=float(q_max),
                period=float(period), charge=float(charge), cycle=cycle,
                swing=float(np.ptp(cycle["s1"])),
                residual_s=float(np.sqrt(np.mean(residual ** 2))))


# device noise through the cycle

def _bias_points(cycle, points):
    phase = np.asarray(cycle["phase"], dtype=float)
    if phase.ndim != 1 or len(phase) < 8 or np.any(np.diff(phase) < 0):
        raise ngspice.SimulationError("the cycle's phases must rise over at least 8 samples")
    grid = np.arange(points) / points
    values = {port: np.interp(grid, phase, np.asarray(cycle[port], dtype=float))
              for port in ("s0", "s1")}
    return grid, values, {port: float(np.mean(cycle[port])) for port in ("pbias", "nbias")}


def _spectrum_points(stop=None):
    start, top, per_decade = SPECTRUM
    return f"dec {per_decade} {start:g} {stop or top:g}"


def device_noise(where, band, vctrl, cycle, points=POINTS):
    """Noise current of one ring stage into its output at bias points through the cycle.

    Stage 1 is held at the node voltages that the kicked run shows (s0 in, s1 out) with
    the tail gates held at their mean, and the noise is the short-circuit current into
    s1. The bias chain (the V-to-I device and its degeneration, the mirrors and the
    standing current) is a second copy of the ring with its tail gates free. Its noise is referred to vctrl on each side, and
    the PMOS and NMOS tail gates are summed with half of each side's weight, since each
    side sets half the period, so that a device common to both sides adds coherently.
    The stage's spectrum runs past the fundamental, since white noise near the harmonics
    is what the ISF turns into phase. Every .noise run keeps its summary, from which each
    FinFET's own flicker at the output is read. Returns the phases, frequencies, the
    stage's current PSD (A^2/Hz, one row a phase), each stage device's flicker PSD with
    its type (the groups that model/noise.py weights one by one), the bias chain's
    frequencies and vctrl-referred PSD (V^2/Hz; summed, and each side alone) with the
    summed run's flicker part, and the CPU.
    """
    grid, values, bias = _bias_points(cycle, points)
    bits = " ".join(_bits(band))
    text = _netlist_text(where)
    types = finfets(text, "ring")
    netlist = "\n".join([
        ngspice.includes(where),
        exposed(text, "ring", "ring_open", OPEN_PORTS),
        f"vsupply vdd 0 {where.vdd}",
        "* one stage held through the cycle",
        f"vcontrol_stage control_stage 0 {vctrl}",
        f"xstage control_stage {bits} stage_out vdd 0 "
        "stage_s0 stage_s1 stage_pbias stage_nbias ring_open",
        f"vs0 stage_s0 0 {values['s0'][0]:.6f} ac 1",
        f"vs1 stage_s1 0 {values['s1'][0]:.6f}",
        f"vpbias stage_pbias 0 {bias['pbias']:.6f}",
        f"vnbias stage_nbias 0 {bias['nbias']:.6f}",
        "hsense sense 0 vs1 1",
        "* bias chain with its tail gates free",
        f"vcontrol_bias control_bias 0 {vctrl} ac 1",
        f"xbias control_bias {bits} bias_out vdd 0 "
        "bias_s0 bias_s1 bias_pbias bias_nbias ring_open",
        f"vbs0 bias_s0 0 {values['s0'][0]:.6f}",
        f"vbs1 bias_s1 0 {values['s1'][0]:.6f}",
        "* half of each side referred to vctrl, summed; the gains are set from an ac run",
        "eside_p sum_p 0 bias_pbias 0 1",
        "eside_n sum_n sum_p bias_nbias 0 1",
    ])
    # KLU breaks .noise, so the default sparse solver is kept here
    control = []
    for index in range(points):
        plot = f"noise{2 * index + 1}"
        flicker = " ".join(f"{plot}.{flicker_vector('xstage', device)}" for device in types)
        control += [f"alter vs0 dc = {values['s0'][index]:.6f}",
                    f"alter vs1 dc = {values['s1'][index]:.6f}",
                    f"noise v(sense) vs0 {_spectrum_points(STAGE_TOP)} 1",
                    f"wrdata stage{index:02d}.dat {plot}.onoise_spectrum",
                    f"wrdata flicker{index:02d}.dat {flicker}"]
    for side, plot in (("pbias", 2 * points + 1), ("nbias", 2 * points + 3)):
        control += [f"noise v(bias_{side}) vcontrol_bias {_spectrum_points()}",
                    f"wrdata bias_{side}.dat noise{plot}.inoise_spectrum"]
    control += ["ac lin 1 1e5 1e5",
                "let weight_p = 0.5 / real(v(bias_pbias))",
                "let weight_n = 0.5 / real(v(bias_nbias))",
                "print weight_p weight_n",
                'set weight_p = "$&weight_p"',
                'set weight_n = "$&weight_n"',
                "alter eside_p gain = $weight_p",
                "alter eside_n gain = $weight_n",
                f"noise v(sum_n) vcontrol_bias {_spectrum_points()} 1",
                f"wrdata bias.dat noise{2 * points + 5}.onoise_spectrum",
                f"wrdata bias_flicker.dat " + " ".join(
                    f"noise{2 * points + 5}.{flicker_vector('xbias', device)}"
                    for device in types)]
    folder = pathlib.Path(where.folder) / "noise_ring"
    _, cpu = _simulate(folder, "ring_noise", netlist, "\n".join(control))

    stage = [read_table(folder / f"stage{index:02d}.dat", 1) for index in range(points)]
    frequency = stage[0][:, 0]
    current = np.array([table[:, 1] ** 2 for table in stage])
    devices = [flicker_columns(folder / f"flicker{index:02d}.dat", "xstage", types)
               for index in range(points)]
    groups = {device: dict(type=kind, psd=np.array([row[device] for row in devices]).tolist())
              for device, kind in types.items()
              if any(np.any(row[device] > 0) for row in devices)}
    bias_frequency = read_table(folder / "bias.dat", 1)[:, 0]
    sides = {side: read_table(folder / f"bias{'_' if side else ''}{side}.dat", 1)[:, 1] ** 2
             for side in ("pbias", "nbias", "")}
    bias_flicker = sum(flicker_columns(folder / "bias_flicker.dat", "xbias", types).values())
    return dict(phase=grid.tolist(), frequency=frequency.tolist(), current_psd=current.tolist(),
                flicker=groups, bias_frequency=bias_frequency.tolist(), bias_psd=sides[""].tolist(),
                bias_flicker_psd=bias_flicker.tolist(), bias_psd_p=sides["pbias"].tolist(),
                bias_psd_n=sides["nbias"].tolist(), bias_voltages=bias, cpu=cpu)


# charge pump at lock

def _bias_nets(text):
    return spur.connect(text, "bias", dict(iref="iref", vbn="vbn", vdd="vdd", vss="0"))


def _pump_nets(text, code):
    code = int(code)
    if not 0 <= code < 16:
        raise ngspice.SimulationError(f"pump code {code} is outside 0 to 15")
    nets = dict(up="up", upb="upb", dn="dn", dnb="dnb", hold="0", iref="iref", out="out",
                vdd="vdd", vss="0")
    nets.update({f"c{index}": "vdd" if (code >> index) & 1 else "0" for index in range(4)})
    return spur.connect(text, "pump", nets)


def _pump_deck(where, text, code, vctrl, up, dn):
    """Bias and pump with the switches held, up and dn 1 for a side on, out held at vctrl."""
    level = {1: (f"{where.vdd}", "0"), 0: ("0", f"{where.vdd}")}
    return "\n".join([
        ngspice.includes(where),
        f"vsupply vdd 0 {where.vdd}",
        f"xbias {_bias_nets(text)} bias",
        f"xpump {_pump_nets(text, code)} pump",
        f"vup up 0 {level[up][0]}",
        f"vupb upb 0 {level[up][1]}",
        f"vdn dn 0 {level[dn][0]}",
        f"vdnb dnb 0 {level[dn][1]}",
        f"vout out 0 {vctrl} ac 1",
        "hsense sense 0 vout 1",
    ])


def pump_noise(where, code, vctrl):
    """Output current noise of the pump with UP and DN both on and out held at vctrl.

    The pump is fed by the bias block, so the reference current's noise is included.
    In lock both sources reach the filter only while the detector's reset pulse lasts,
    which model/noise.py accounts for. Two more operating points, each with one side
    off, give the UP and DN currents. Returns frequencies, the PSD (A^2/Hz) and its
    flicker part (every FinFET's from the .noise summary), the net DC current into out
    with both on, the UP and DN currents and the CPU.
    """
    text = _netlist_text(where)
    devices = {"xbias": finfets(text, "bias"), "xpump": finfets(text, "pump")}
    flicker = " ".join(f"noise1.{flicker_vector(instance, device)}"
                       for instance, types in devices.items() for device in types)
    netlist = _pump_deck(where, text, code, vctrl, 1, 1)
    control = "\n".join([
        "op",
        "print i(vout)",
        f"noise v(sense) vout {_spectrum_points()} 1",
        "wrdata pump.dat noise1.onoise_spectrum",
        f"wrdata pump_flicker.dat {flicker}",
        "alter vdn dc = 0",
        f"alter vdnb dc = {where.vdd}",
        "op",
        "print i(vout)",
        "alter vup dc = 0",
        f"alter vupb dc = {where.vdd}",
        f"alter vdn dc = {where.vdd}",
        "alter vdnb dc = 0",
        "op",
        "print i(vout)",
    ])
    folder = pathlib.Path(where.folder) / "noise_pump"
    # No shunt here: with it the operating point fails at ss, 0.665 V, -40 C (gmin and
    # source stepping both stop on the bias block's vsr), and without it the deck finds
    # the same currents at tt, ss and ff within 0.02%.
    text, cpu = _simulate(folder, "pump_noise", netlist, control, shunt=None)
    found = [float(value) for value in re.findall(r"i\(vout\)\s*=\s*([0-9.eE+-]+)", text)]
    if len(found) != 3:
        raise ngspice.SimulationError("pump_noise: expected three operating point currents")
    both, up, dn = found[0], found[1], -found[2]
    if up <= 0 or dn <= 0:
        raise ngspice.SimulationError(f"pump_noise: UP {up:.3g} A and DN {dn:.3g} A "
                                      "must be positive")
    table = read_table(folder / "pump.dat", 1)
    vectors = [flicker_vector(instance, device)
               for instance, types in devices.items() for device in types]
    flicker = (read_table(folder / "pump_flicker.dat", len(vectors), vectors)[:, 1:] ** 2
               ).sum(axis=1)
    return dict(frequency=table[:, 0].tolist(), current_psd=(table[:, 1] ** 2).tolist(),
                flicker_psd=flicker.tolist(), dc_current=both, up=up, dn=dn, cpu=cpu)


def switch_noise(where, code, vctrl, states, name):
    """Output current noise of the pump in each switch state, out held at vctrl.

    states maps a name to (up, dn), 1 for a side on. Returns each state's frequencies,
    PSD (A^2/Hz), flicker part and DC current into out, and the CPU.
    """
    text = _netlist_text(where)
    devices = {"xbias": finfets(text, "bias"), "xpump": finfets(text, "pump")}
    vectors = [flicker_vector(instance, device)
               for instance, types in devices.items() for device in types]
    folder = pathlib.Path(where.folder) / name
    result = dict(cpu=0.0)
    for state, (up, dn) in states.items():
        if {up, dn} - {0, 1}:
            raise ngspice.SimulationError(f"{name}: state {state} is ({up}, {dn}), not 0 or 1")
        netlist = _pump_deck(where, text, code, vctrl, up, dn)
        control = "\n".join([
            "op",
            "print i(vout)",
            f"noise v(sense) vout {_spectrum_points()} 1",
            "wrdata noise.dat noise1.onoise_spectrum",
            "wrdata flicker.dat " + " ".join(f"noise1.{vector}" for vector in vectors),
        ])
        log, cpu = _simulate(folder / state, f"{name}_{state}", netlist, control, shunt=None)
        result["cpu"] += cpu
        found = [float(value) for value in re.findall(r"i\(vout\)\s*=\s*([0-9.eE+-]+)", log)]
        if len(found) != 1:
            raise ngspice.SimulationError(f"{name}_{state}: expected one operating point current")
        table = read_table(folder / state / "noise.dat", 1)
        flicker = read_table(folder / state / "flicker.dat", len(vectors), vectors)[:, 1:] ** 2
        result[state] = dict(frequency=table[:, 0].tolist(),
                             current_psd=(table[:, 1] ** 2).tolist(),
                             flicker_psd=flicker.sum(axis=1).tolist(), dc_current=found[0])
    return result


def gated_entry(parts, durations, on_time, reference=250e6):
    """A pump entry of the form pump_noise() gives, from the switch states of one cycle.

    model/noise.py weights the pump's PSD by the reset pulse's on_time a cycle, so a
    cycle that spends durations[state] in each state of parts gives an entry whose PSD
    is each state's PSD times its duration over on_time.
    """
    if not (on_time > 0 and set(durations) <= set(parts) and durations):
        raise ngspice.SimulationError(f"durations for {sorted(durations)} and an on-time of "
                                      f"{on_time:.3g} s do not fit states {sorted(parts)}")
    if any(value < 0 for value in durations.values()) or sum(durations.values()) * reference > 1 + 1e-9:
        raise ngspice.SimulationError("the states' durations do not fit in a reference cycle")
    first = next(iter(durations))
    frequency = np.asarray(parts[first]["frequency"], dtype=float)
    for name in durations:
        if not np.allclose(parts[name]["frequency"], frequency):
            raise ngspice.SimulationError(f"the pump's {name} spectrum is at other frequencies")
    entry = dict(parts[first])
    for key in ("current_psd", "flicker_psd"):
        entry[key] = sum(durations[name] / on_time * np.asarray(parts[name][key], dtype=float)
                         for name in durations).tolist()
    return entry


def on_time(where, code, vctrl, period=1e-9):
    """Width of the UP and DN pulses when ref and fb rise together, loaded by the pump.

    In lock both pump currents reach the filter for about this long each reference cycle.
    Three edges a side at 1 GHz, each 50 ps behind 100 ohm, from rest (the detector has
    no clean operating point); the third pair is measured. The pump's currents have not
    settled by then, but they barely load the detector's drivers.
    """
    text = _netlist_text(where)
    edge = REFERENCE_EDGE
    wave = (f"pulse(0 {where.vdd} {0.2 * period:.4e} {edge:.4e} {edge:.4e} "
            f"{0.5 * period - edge:.4e} {period:.4e})")
    body = "\n".join([
        ngspice.includes(where),
        f"vsupply vdd 0 {where.vdd}",
        f"vref ref_source 0 {wave}",
        "rref ref_source ref 100",
        f"vfb fb_source 0 {wave}",
        "rfb fb_source fb 100",
        "xpfd " + spur.connect(text, "pfd", dict(ref="ref", fb="fb", clear="0", frac="0",
                                                  vctrl="out", b0="0", b1="0", b2="0", b3="0",
                                                  up="up", upb="upb", dn="dn", dnb="dnb",
                                                  vdd="vdd", vss="0")) + " pfd",
        f"xbias {_bias_nets(text)} bias",
        f"xpump {_pump_nets(text, code)} pump",
        f"vout out 0 {vctrl}",
    ])
    stop = 3.2 * period
    name = "noise_on_time"
    data = ngspice.transient(where.folder, name, body, 1e-12, stop, ["v(up)", "v(dn)"],
                             options="method=trap reltol=1e-4")
    widths = []
    for vector in ("v(up)", "v(dn)"):
        rises = edges.crossings(data["time"], data[vector], where.vdd / 2, "rise")
        falls = edges.crossings(data["time"], data[vector], where.vdd / 2, "fall")
        rises = rises[rises > 2.1 * period]
        if len(rises) != 1:
            raise ngspice.SimulationError(f"{vector} made {len(rises)} pulses in the third cycle")
        after = falls[falls > rises[0]]
        if len(after) == 0:
            raise ngspice.SimulationError(f"{vector} did not fall after its third pulse")
        widths.append(after[0] - rises[0])
    return dict(on_time=float(np.mean(widths)), up=float(widths[0]), dn=float(widths[1]),
                cpu=ngspice.cpu_seconds(where.folder, name))


# edge jitter of the detector's input and the divider's output stage

def fragment(text, cell, net, name, ports):
    """The devices of subcircuit cell that touch net, as their own subcircuit name."""
    found = re.search(rf"^\.subckt\s+{cell}\s[^\n]*\n(.*?)^\.ends\b",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not found:
        raise ngspice.SimulationError(f"subcircuit {cell} is not found")
    lines = [line.split("$")[0].split() for line in found.group(1).splitlines()
             if re.match(r"^[NC]\w*\s", line) and net in line.split("$")[0].split()[1:4]]
    if not any(words[0].startswith("N") for words in lines):
        raise ngspice.SimulationError(f"{cell} has no device on {net}")

    # a gate load whose channel nets nothing here drives is tied to its bulk
    drains = [words[1] for words in lines if words[0].startswith("N")]
    known = set(ports) | {"vdd", "vss"}
    for words in lines:
        if words[0].startswith("N") and words[2] == net and words[1] != net:
            for position in (1, 3):
                if words[position] not in known and drains.count(words[position]) < 2:
                    words[position] = words[4]
    lines = [" ".join(words) for words in lines]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}", ""])


def edge_noise(where):
    """Voltage noise at the switching threshold and edge slope of two stages.

    The stages are the detector's reference input inverter (output up_inb) and the
    counters' fb inverter loading the detector's fb input. Each is held with its input
    at the level that puts its output at vdd/2, and .noise gives the output's rms noise
    integrated to 1 THz with the output free. A transient with the reference's 50 ps edge
    behind 100 ohm, and a 20 ps ramp into the fb inverter, gives each output's slope at
    vdd/2. The edge jitter is the rms noise over the slope, which overstates it since the
    output spends only part of the noise's settling time near the threshold.
    """
    text = _netlist_text(where)
    counters = (ngspice.ROOT / "blocks" / "counters.spice").read_text()
    cells = (fragment(text, "pfd", "up_inb", "detector_reference", ("ref", "up_inb", "vdd", "vss"))
             + fragment(text, "pfd", "dn_inb", "detector_feedback", ("fb", "vdd", "vss"))
             + fragment(counters, "counters", "fb", "counters_output", ("fq", "fb", "vdd", "vss")))
    half = where.vdd / 2
    common = [ngspice.includes(where), cells, f"vsupply vdd 0 {where.vdd}",
              "xreference ref up_inb vdd 0 detector_reference",
              "xfeedback fb vdd 0 detector_feedback",
              "xcounters fq fb vdd 0 counters_output"]
    folder = pathlib.Path(where.folder) / "noise_edges"

    # thresholds
    netlist = "\n".join(common + ["vref ref 0 0", "vfq fq 0 0"])
    control = "\n".join([f"dc vref 0 {where.vdd} 1m", "wrdata detector.dat v(up_inb)",
                         f"dc vfq 0 {where.vdd} 1m", "wrdata divider.dat dc2.v(fb)"])
    _, cpu = _simulate(folder, "edge_threshold", netlist, control)
    inputs = {}
    for stage in ("detector", "divider"):
        table = read_table(folder / f"{stage}.dat", 1)
        sweep, output = table[:, 0], table[:, 1]
        if not (output[0] > half > output[-1]) or np.any(np.diff(output) > 1e-6):
            raise ngspice.SimulationError(f"{stage} stage does not fall through vdd/2")
        inputs[stage] = float(np.interp(half, output[::-1], sweep[::-1]))

    # noise at the thresholds, then the edges
    start, stop, per_decade = EDGE_SPECTRUM
    ramp = f"pwl(0 0 100p 0 {100e-12 + EDGE_RAMP:.4e} {where.vdd})"
    reference = f"pwl(0 0 100p 0 {100e-12 + REFERENCE_EDGE:.4e} {where.vdd})"
    netlist = "\n".join(common + [
        f"vref ref_source 0 dc {inputs['detector']:.6f} ac 1 {reference}",
        "rref ref_source ref 100",
        f"vfq fq 0 dc {inputs['divider']:.6f} ac 1 {ramp}"])
    control = "\n".join([
        f"noise v(up_inb) vref dec {per_decade} {start:g} {stop:g}",
        "print noise2.onoise_total",
        f"noise v(fb) vfq dec {per_decade} {start:g} {stop:g}",
        "print noise4.onoise_total",
        "tran 0.2p 300p 0 0.2p",
        "wrdata edges.dat v(up_inb) v(fb)",
    ])
    text, more = _simulate(folder, "edge_noise", netlist, control)
    cpu += more
    sigma = {"detector": _integrated(text, "noise2"), "divider": _integrated(text, "noise4")}
    table = read_table(folder / "edges.dat", 2)
    result = {}
    for column, stage in ((1, "detector"), (2, "divider")):
        time, value = table[:, 0], table[:, column]
        falls = edges.crossings(time, value, half, "fall")
        if len(falls) != 1:
            raise ngspice.SimulationError(f"{stage} stage made {len(falls)} edges, not one")
        slope = abs(np.interp(falls[0], time[1:], np.diff(value) / np.diff(time)))
        result[stage] = dict(input=inputs[stage], sigma_v=sigma[stage], slope=float(slope),
                             jitter=float(sigma[stage] / slope))
    result["cpu"] = cpu
    return result


# everything the estimate reads

def measure(where, setting, folder=None):
    """Every noise source at one lock point.

    setting holds band, vctrl, kvco (Hz/V) and the pump code of the lock at 8 GHz. It may
    hold icp (A), the pump current, and on_time (s), the detector's pulse width in lock;
    either is measured here when it is absent. The sources are also written to
    noise_sources.json in the run folder, which the plot reads.
    """
    for key in ("band", "vctrl", "kvco", "code"):
        if key not in setting:
            raise ngspice.SimulationError(f"the lock setting has no {key}")
    sources = {"corner": where.name, "temp": where.temp, "rscale": where.params["rscale"],
               "setting": dict(setting), "commit": commit()}
    if "on_time" not in setting:
        sources["on_time"] = on_time(where, setting["code"], setting["vctrl"])
        sources["setting"]["on_time"] = sources["on_time"]["on_time"]
    sources["isf"] = isf(where, setting["band"], setting["vctrl"])
    sources["ring"] = device_noise(where, setting["band"], setting["vctrl"],
                                   sources["isf"]["cycle"])
    sources["pump"] = pump_noise(where, setting["code"], setting["vctrl"])
    if "icp" not in setting:
        sources["setting"]["icp"] = 0.5 * (sources["pump"]["up"] + sources["pump"]["dn"])
    sources["edges"] = edge_noise(where)
    path = pathlib.Path(folder or where.folder) / "noise_sources.json"
    path.write_text(json.dumps(sources, default=_plain) + "\n")
    return sources


def commit():
    """The project's commit, marked when the worktree holds changes, for the plot's title."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ngspice.ROOT,
                              capture_output=True, text=True, timeout=30)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                cwd=ngspice.ROOT, capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.TimeoutExpired):
        return None
    if head.returncode != 0 or status.returncode != 0:
        return None
    return head.stdout.strip() + (" with local changes" if status.stdout.strip() else "")


def _plain(value):
    if isinstance(value, np.generic):
        return value.item()
    if isinstance(value, np.ndarray):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} is not written to noise_sources.json")


def read_sources(path):
    try:
        return json.loads(pathlib.Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ngspice.SimulationError(f"{path}: {error}") from None


# phase noise plot from a run folder

LABELS = {"ring": "ring devices", "bias": "ring bias chain", "pump": "charge pump",
          "filter": "filter resistor", "divider": "divider output stage",
          "detector": "detector input stages", "reference": "reference, -150 dBc/Hz floor"}


def plot(path, result, bench, corner, date, commit=None, louder=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from model import noise as model

    offset = np.asarray(result["offset"])
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    total = np.zeros_like(offset)
    for name in model.SOURCES:
        level = np.asarray(result["curves"][name])
        total = total + level
        axes.semilogx(offset, 10 * np.log10(level), lw=1.0,
                      label=f"{LABELS[name]}, {1e12 * result['sources'][name]:.2f} ps")
    axes.semilogx(offset, 10 * np.log10(total), "k", lw=1.6,
                  label=f"total, {result['rj_ps']:.2f} ps rms")
    if louder is not None:
        level = sum(np.asarray(louder["curves"][name]) for name in model.SOURCES)
        axes.semilogx(offset, 10 * np.log10(level), "k--", lw=1.0,
                      label=f"total, flicker x{louder['flicker_scale']:g}, "
                            f"{louder['rj_ps']:.2f} ps rms")
    axes.set_xlim(offset[0], offset[-1])
    axes.set_ylim(max(-200, 10 * np.log10(total.min()) - 40), 10 * np.log10(total.max()) + 5)
    axes.set_xlabel("offset from 8 GHz (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    run = f"commit {commit}" if commit else "commit not recorded"
    axes.set_title(f"{bench} at {corner}, {date}, {run}: phase noise at 8 GHz by source\n"
                   f"estimate, BSIM-CMG default noise parameters, ring flicker device by "
                   f"device; "
                   f"R {100 * (result['r'] - 1):+.0f}%, C {100 * (result['c'] - 1):+.0f}%",
                   fontsize=7.5)
    axes.legend(fontsize=6.5, loc="lower left")
    axes.grid(lw=0.3, which="both")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def replot(folder, path, bench="model bench"):
    """Estimate and plot again from a finished run's noise_sources.json."""
    import datetime

    from model import noise as model

    source = pathlib.Path(folder) / "noise_sources.json"
    sources = read_sources(source)
    rscale = float(sources.get("rscale", 1.0))
    result = model.estimate(sources, rscale=rscale)
    louder = model.estimate(sources, rscale=rscale, flicker_scale=model.FLICKER_SENSITIVITY)
    date = datetime.datetime.fromtimestamp(source.stat().st_mtime, datetime.timezone.utc)
    plot(path, result, bench, sources["corner"], date.strftime("%Y-%m-%d"), sources.get("commit"),
         louder)
    result["figures"]["rj_flicker10_ps"] = louder["rj_ps"]
    return result


def model_note():
    from model import noise as model
    return model.NOTE


def main():
    import argparse
    parser = argparse.ArgumentParser(description="phase noise by source from a run folder")
    parser.add_argument("folder", help="run folder holding noise_sources.json")
    parser.add_argument("png")
    parser.add_argument("--bench", default="model bench", help="the run, for the title")
    options = parser.parse_args()
    try:
        result = replot(options.folder, options.png, options.bench)
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"noise plot: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"# random jitter at 8 GHz, 10 kHz to 100 MHz, R {100 * (result['r'] - 1):+.0f}%, "
          f"C {100 * (result['c'] - 1):+.0f}%: {model_note()}")
    for name, value in result["figures"].items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
