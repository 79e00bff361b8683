"""Phase noise and random jitter at the lock point: an estimate, see NOTE."""

import math

import numpy as np

from model import checks

BOLTZMANN = 1.380649e-23
BAND = (10e3, 100e6)
OFFSETS = 801               # log-spaced offsets over the band
REFERENCE_FLOOR_DBC = -150.0
STAGES = 3
SPREAD = [(r, c) for r in (0.8, 1.2) for c in (0.9, 1.1)]
FLICKER_SENSITIVITY = 10    # every flicker coefficient over BSIM-CMG's default, rj_flicker10_ps
SOURCES = ("ring", "bias", "pump", "filter", "divider", "detector", "reference")
NOTE = ("estimate from .noise and the ring's ISF, shaped by the loop model; "
        "BSIM-CMG default noise parameters, since the ASAP7 cards carry none")


class NoiseError(ValueError):
    pass


def _vector(values, name, least=1):
    return checks.series(values, name, least, NoiseError)


def _positive(value, name):
    return checks.positive(value, name, NoiseError)


def _scale(value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"flicker_scale must be a number, got {value!r}") from None
    if not math.isfinite(value) or value < 0:
        raise NoiseError(f"flicker_scale must be finite and not negative, got {value!r}")
    return value


# ISF

def cycle_mean(phase, values):
    """Mean over one cycle of samples at phases in cycles, wrapping round the cycle."""
    phase = _vector(phase, "phase", 2)
    values = _vector(values, "values", 2)
    if phase.shape != values.shape:
        raise NoiseError("phase and values differ in length")
    if np.any(phase < 0) or np.any(phase >= 1):
        raise NoiseError("phases must lie in [0, 1)")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    if np.any(np.diff(phase) <= 0):
        raise NoiseError("phases repeat")
    x = np.append(phase, phase[0] + 1)
    y = np.append(values, values[0])
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def periodic(phase, values, at):
    """Linear interpolation of samples round the cycle."""
    phase = _vector(phase, "phase", 2)
    values = _vector(values, "values", 2)
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    x = np.concatenate([phase[-1:] - 1, phase, phase[:1] + 1])
    y = np.concatenate([values[-1:], values, values[:1]])
    return np.interp(np.mod(at, 1.0), x, y)


def isf_moments(phase, gamma):
    """Gamma_rms and Gamma_dc of ISF samples."""
    return (math.sqrt(cycle_mean(phase, np.square(gamma))), cycle_mean(phase, gamma))


def hajimiri(offset, gamma_rms, noise_psd, q_max):
    """L(offset) of white current noise noise_psd (A^2/Hz) into a node: Hajimiri and Lee."""
    offset = np.asarray(offset, dtype=float)
    return gamma_rms ** 2 * noise_psd / (8 * math.pi ** 2 * q_max ** 2 * offset ** 2)


def white_flicker(frequency, psd):
    """White level and flicker coefficient of psd = white + flicker / f, fitted in ratio."""
    frequency = _vector(frequency, "frequency", 3)
    psd = _vector(psd, "psd", 3)
    if frequency.shape != psd.shape or np.any(frequency <= 0) or np.any(psd <= 0):
        raise NoiseError("a spectrum needs positive frequencies and levels of one length")
    design = np.column_stack([1 / psd, 1 / (frequency * psd)])
    target = np.ones(len(psd))
    (white, flicker), *_ = np.linalg.lstsq(design, target, rcond=None)

    # neither part may be negative: refit with the other alone
    if white < 0 or flicker < 0:
        column = 1 if white < 0 else 0
        only = design[:, column] @ target / (design[:, column] @ design[:, column])
        white, flicker = (0.0, only) if column else (only, 0.0)
    return float(white), float(flicker)


DEVICE_TYPES = ("pmos", "nmos")


def flicker_coefficient(frequency, psd):
    """c of a flicker spectrum c / f, as the mean of f times the level over the band."""
    frequency = _vector(frequency, "frequency", 2)
    psd = _vector(psd, "flicker psd", 2)
    if psd.shape != frequency.shape or np.any(psd < 0):
        raise NoiseError("a flicker spectrum needs levels of zero or more at its frequencies")
    band = (frequency >= BAND[0] * (1 - 1e-9)) & (frequency <= BAND[1] * (1 + 1e-9))
    if band.sum() < 2:
        raise NoiseError("a flicker spectrum needs two frequencies inside the band")
    return float(np.mean(frequency[band] * psd[band]))


def flicker_groups(stage, frequency, total):
    """Each device group's flicker coefficient at the bias points, checked against the stage.

    stage["flicker"] maps a group (one device, or one side) to its type and its flicker
    PSD rows, one a bias point. Both device types must be there, since a stage that lost
    one side would quietly lose its largest flicker term.
    """
    groups = stage.get("flicker")
    if not isinstance(groups, dict) or not groups:
        raise NoiseError("the stage has no flicker groups")
    coefficients, types, summed = {}, {}, np.zeros_like(total)
    for name, group in groups.items():
        if not isinstance(group, dict) or "type" not in group or "psd" not in group:
            raise NoiseError(f"flicker group {name!r} needs a type and a psd")
        if group["type"] not in DEVICE_TYPES:
            raise NoiseError(f"flicker group {name!r} has type {group['type']!r}, "
                             f"not one of {', '.join(DEVICE_TYPES)}")
        try:
            rows = np.asarray(group["psd"], dtype=float)
        except (TypeError, ValueError):
            raise NoiseError(f"flicker group {name!r} must be numbers") from None
        if rows.shape != total.shape or not np.all(np.isfinite(rows)):
            raise NoiseError(f"flicker group {name!r} has shape {rows.shape}, expected "
                             f"{total.shape} and finite")
        coefficients[name] = np.array([flicker_coefficient(frequency, row) for row in rows])
        types[name] = group["type"]
        summed += rows
    missing = [kind for kind in DEVICE_TYPES if kind not in types.values()]
    if missing:
        raise NoiseError(f"the stage has no {' or '.join(missing)} flicker group")
    band = frequency <= BAND[1] * (1 + 1e-9)
    if np.any(summed[:, band] > total[:, band] * (1 + 1e-3)):
        raise NoiseError("the flicker groups hold more noise than the whole stage")
    return coefficients, types


def flicker_weights(isf, stage):
    """Effective Gamma_dc of every group: the cycle mean of Gamma times its flicker amplitude."""
    gamma = _vector(isf["gamma"], "gamma", 8)
    phase = _vector(isf["phase"], "isf phase", 8)
    frequency = _vector(stage["frequency"], "frequency", 3)
    points = _vector(stage["phase"], "bias phase", 2)
    try:
        total = np.asarray(stage["current_psd"], dtype=float)
    except (TypeError, ValueError):
        raise NoiseError("current_psd must be numbers") from None
    if total.shape != (len(points), len(frequency)):
        raise NoiseError(f"current_psd has shape {total.shape}, expected "
                         f"{(len(points), len(frequency))}")
    coefficients, types = flicker_groups(stage, frequency, total)
    weights = {}
    for name, coefficient in coefficients.items():
        amplitude = periodic(points, np.sqrt(coefficient), phase)
        weights[name] = dict(type=types[name], gamma_dc=cycle_mean(phase, gamma * amplitude),
                             amplitude=math.sqrt(cycle_mean(phase, amplitude ** 2)))
    return weights


def side_summary(weights, isf):
    """Per device type, the flicker power that reaches phase (the sum of its groups'
    Gamma_dc squared) and that side's effective Gamma_dc, the root of its power over the
    flicker amplitude's mean square, with the sign of its groups' sum."""
    gamma = np.asarray(isf["gamma"], dtype=float)
    phase = np.asarray(isf["phase"], dtype=float)
    summary = {}
    for kind in DEVICE_TYPES:
        chosen = [weight for weight in weights.values() if weight["type"] == kind]
        power = sum(weight["gamma_dc"] ** 2 for weight in chosen)
        amplitude = sum(weight["amplitude"] ** 2 for weight in chosen)
        sign = math.copysign(1.0, sum(weight["gamma_dc"] for weight in chosen))
        summary[kind] = dict(power=power, gamma_dc=sign * math.sqrt(power / amplitude)
                             if amplitude > 0 else 0.0)
    summary["gamma_rms"] = isf_moments(phase, gamma)[0]
    return summary


def ring_noise(offset, isf, stage, flicker_scale=1.0):
    """L(offset) of the ring from its ISF and one stage's cyclostationary noise current.

    White noise enters through the mean of Gamma^2 times the white level at each phase.
    White noise reaches the phase near the oscillation's harmonics, so its level is read
    at the fundamental where the spectrum reaches it, and from the fit over the band
    otherwise. Flicker enters group by group: each group's own effective Gamma_dc (the
    cycle mean of Gamma times its flicker amplitude) squared, the groups adding in power.
    One mean over the summed stage would let the PMOS side, which injects while Gamma is
    of one sign, cancel the NMOS side. flicker_scale multiplies every flicker coefficient.
    The three stages are taken as equal and uncorrelated.
    """
    gamma = _vector(isf["gamma"], "gamma", 8)
    phase = _vector(isf["phase"], "isf phase", 8)
    q_max = _positive(isf["q_max"], "q_max")
    frequency = _vector(stage["frequency"], "frequency", 3)
    psd = np.asarray(stage["current_psd"], dtype=float)
    points = _vector(stage["phase"], "bias phase", 2)
    if psd.shape != (len(points), len(frequency)):
        raise NoiseError(f"current_psd has shape {psd.shape}, expected "
                         f"{(len(points), len(frequency))}")
    flicker_scale = _scale(flicker_scale)
    band = frequency <= BAND[1] * (1 + 1e-9)
    fits = np.array([white_flicker(frequency[band], row[band]) for row in psd])
    period = isf.get("period")
    fundamental = math.inf if period is None else 1 / _positive(period, "period")
    if fundamental <= BAND[1]:
        raise NoiseError(f"a period of {period!r} s puts the fundamental inside the band")
    if frequency.max() >= fundamental and np.all(psd > 0):
        fits[:, 0] = [np.exp(np.interp(math.log(fundamental), np.log(frequency), np.log(row)))
                      for row in psd]
    white = periodic(points, fits[:, 0], phase)
    white_effective = cycle_mean(phase, gamma ** 2 * white)
    weights = flicker_weights(isf, stage)
    flicker_effective = flicker_scale * sum(weight["gamma_dc"] ** 2 for weight in weights.values())
    offset = np.asarray(offset, dtype=float)
    return STAGES * hajimiri(offset, 1.0, white_effective + flicker_effective / offset, q_max)


def _with_flicker(frequency, psd, flicker, flicker_scale, name):
    """A spectrum with its flicker part, given on the same frequencies, scaled."""
    flicker_scale = _scale(flicker_scale)
    if flicker is None:
        raise NoiseError(f"the {name} has no flicker spectrum")
    flicker = _vector(flicker, f"{name} flicker", 2)
    if flicker.shape != frequency.shape or np.any(flicker < 0):
        raise NoiseError(f"the {name} flicker spectrum needs levels of zero or more at its "
                         "frequencies")
    if np.any(flicker > psd * (1 + 1e-3)):
        raise NoiseError(f"the {name} flicker part exceeds its whole spectrum")
    return psd + (flicker_scale - 1) * np.minimum(flicker, psd)


def bias_noise(offset, bias, kvco, flicker_scale=1.0):
    """L(offset) of the ring's bias chain as FM noise through Kvco, from its noise
    referred to vctrl."""
    frequency = _vector(bias["bias_frequency"], "bias_frequency", 2)
    referred = _vector(bias["bias_psd"], "bias_psd", 2)
    if referred.shape != frequency.shape or np.any(referred <= 0) or np.any(frequency <= 0):
        raise NoiseError("the bias spectrum needs positive levels at its frequencies")
    referred = _with_flicker(frequency, referred, bias.get("bias_flicker_psd"), flicker_scale,
                             "bias chain")
    offset = np.asarray(offset, dtype=float)
    level = np.exp(np.interp(np.log(offset), np.log(frequency), np.log(referred)))
    return kvco ** 2 * level / (2 * offset ** 2)


# loop shaping

def edge_noise(jitter, reference):
    """L at the reference of white edge jitter (s rms) once a reference cycle."""
    return (2 * math.pi * reference) ** 2 * jitter ** 2 / reference


def pump_noise(offset, pump, icp, on_time, reference, flicker_scale=1.0):
    """L referred to the reference of the pump's current noise, gated by the reset pulse."""
    frequency = _vector(pump["frequency"], "frequency", 2)
    psd = _vector(pump["current_psd"], "pump psd", 2)
    if psd.shape != frequency.shape or np.any(psd <= 0) or np.any(frequency <= 0):
        raise NoiseError("the pump spectrum needs positive levels at its frequencies")
    psd = _with_flicker(frequency, psd, pump.get("flicker_psd"), flicker_scale, "pump")
    duty = on_time * reference
    if not 0 < duty < 1:
        raise NoiseError(f"the pump's on-time share {duty:.3g} lies outside (0, 1)")
    level = np.exp(np.interp(np.log(offset), np.log(frequency), np.log(psd)))
    return 0.5 * duty * level * (2 * math.pi / icp) ** 2


def filter_noise(offset, r, c1, c2, kvco, temp):
    """Free-running L of the filter resistor's 4kTR reaching vctrl, before the loop."""
    s = 2j * math.pi * np.asarray(offset, dtype=float)
    to_vctrl = c1 / (c1 + c2 + s * r * c1 * c2)
    kelvin = temp + 273.15
    return 0.5 * 4 * BOLTZMANN * kelvin * r * np.abs(to_vctrl) ** 2 * kvco ** 2 / offset ** 2


def shaped(offset, loop, n, free):
    """Each source at the output: oscillator sources through 1/(1+G), inputs through N H."""
    error = np.abs(loop.error_transfer(offset)) ** 2
    closed = n ** 2 * np.abs(loop.closed_loop(offset)) ** 2
    return {
        "ring": free["ring"] * error,
        "bias": free["bias"] * error,
        "filter": free["filter"] * error,
        "pump": free["pump"] * closed,
        "divider": free["divider"] * closed,
        "detector": free["detector"] * closed,
        "reference": free["reference"] * closed,
    }


def rms_jitter(offset, level, carrier):
    """sqrt(2 integral of L) / (2 pi f0), integrated over the offsets given."""
    offset = _vector(offset, "offset", 2)
    level = _vector(level, "phase noise", 2)
    if offset.shape != level.shape or np.any(np.diff(offset) <= 0):
        raise NoiseError("offsets must rise and match the phase noise in length")
    if np.any(level < 0):
        raise NoiseError("phase noise must not be negative")
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(offset))
    return math.sqrt(2 * area) / (2 * math.pi * carrier)


def largest(shares):
    """The source with the largest share, as (name, value)."""
    if not shares:
        raise NoiseError("no sources")
    values = {name: float(value) for name, value in shares.items()}
    if not all(math.isfinite(value) for value in values.values()):
        raise NoiseError("shares must be finite")
    name = max(values, key=values.get)
    return name, values[name]


def offsets(band=BAND, count=OFFSETS):
    return np.logspace(math.log10(band[0]), math.log10(band[1]), count)


def free_running(offset, sources, kvco, icp, on_time, r, c1, c2, temp, reference,
                 flicker_scale=1.0):
    """Every source's L before the loop, oscillator sources at the output and the rest
    at the reference input. flicker_scale multiplies the flicker of the ring's devices,
    its bias chain and the pump."""
    edges = sources["edges"]
    # the detector's fb input is the same inverter as its reference input, so it counts twice
    detector = math.sqrt(2) * _positive(edges["detector"]["jitter"], "detector jitter")
    divider = _positive(edges["divider"]["jitter"], "divider jitter")
    flat = np.ones_like(offset)
    return {
        "ring": ring_noise(offset, sources["isf"], sources["ring"], flicker_scale),
        "bias": bias_noise(offset, sources["ring"], kvco, flicker_scale),
        "filter": filter_noise(offset, r, c1, c2, kvco, temp),
        "pump": pump_noise(offset, sources["pump"], icp, on_time, reference, flicker_scale),
        "divider": edge_noise(divider, reference) * flat,
        "detector": edge_noise(detector, reference) * flat,
        "reference": 10 ** (REFERENCE_FLOOR_DBC / 10) * flat,
    }


def estimate(sources, n=32, filter=None, rscale=1.0, reference=250e6, loop_class=None,
             flicker_scale=1.0):
    """Random jitter at n times the reference over the band, worst of the passive spread.

    sources is benches/noise.py's measure() result; its setting gives the lock's kvco,
    icp and the detector's on_time. filter holds the nominal R, C1 and C2 (read from the
    filter's netlist when not given), which the spread moves by 20% and 10%; the pump
    current follows rscale over R as in the linear model. flicker_scale multiplies every
    flicker coefficient of the ring, its bias chain and the pump. Returns rj_ps, each
    source's own jitter, the figures for the bench, the passive combination used, the
    phase noise of every source and the ring's flicker weights by device type.
    """
    if loop_class is None:
        from model.linear import Loop as loop_class
    if not isinstance(sources, dict):
        raise NoiseError("the sources must be a dict from benches/noise.py's measure()")
    missing = [key for key in ("setting", "temp", "isf", "ring", "pump", "edges")
               if key not in sources]
    if missing:
        raise NoiseError(f"the sources have no {', '.join(missing)}")
    try:
        setting = sources["setting"]
        kvco = _positive(setting["kvco"], "kvco")
        icp = _positive(setting["icp"], "icp")
        on_time = _positive(setting["on_time"], "on_time")
        temp = float(sources["temp"])
    except (KeyError, TypeError) as error:
        raise NoiseError(f"the sources have no {error}") from None
    if filter is None:
        from model import loop_filter
        filter = loop_filter.read()
    filter = dict(filter)
    carrier = n * reference
    offset = offsets()

    cases = []
    for r_spread, c_spread in SPREAD:
        r = filter["r"] * r_spread
        c1, c2 = filter["c1"] * c_spread, filter["c2"] * c_spread
        pump_current = icp * rscale / r_spread
        loop = loop_class(n, kvco, pump_current, r, c1, c2, reference=reference)
        try:
            free = free_running(offset, sources, kvco, pump_current, on_time, r, c1, c2, temp,
                                reference, flicker_scale)
        except (KeyError, TypeError) as error:
            raise NoiseError(f"a noise source has no {error}") from None
        curves = shaped(offset, loop, n, free)
        shares = {name: rms_jitter(offset, curves[name], carrier) for name in SOURCES}
        total = math.sqrt(sum(value ** 2 for value in shares.values()))
        cases.append(dict(rj=total, shares=shares, curves=curves, r=r_spread, c=c_spread,
                          bandwidth=loop.bandwidth()))
    worst = max(cases, key=lambda case: case["rj"])

    figures = {"rj_ps": 1e12 * worst["rj"]}
    figures.update({f"rj_{name}_ps": 1e12 * value for name, value in worst["shares"].items()})
    gamma_rms, gamma_dc = isf_moments(sources["isf"]["phase"], sources["isf"]["gamma"])
    sides = side_summary(flicker_weights(sources["isf"], sources["ring"]), sources["isf"])
    return dict(rj=worst["rj"], rj_ps=1e12 * worst["rj"], sources=worst["shares"],
                figures=figures, r=worst["r"], c=worst["c"], bandwidth=worst["bandwidth"],
                largest=largest(worst["shares"])[0], gamma_rms=gamma_rms, gamma_dc=gamma_dc,
                sides=sides, flicker_scale=flicker_scale,
                offset=offset, curves=worst["curves"],
                all=[dict(r=case["r"], c=case["c"], rj=case["rj"], rj_ps=1e12 * case["rj"],
                          bandwidth=case["bandwidth"]) for case in cases])


def case_jitter(result):
    """Random jitter (s) of every passive combination of SPREAD, by (r, c), from estimate().

    The bench adds each case's own edge terms to these, so a case that is missing,
    repeated or not a finite positive jitter fails rather than dropping out of the worst.
    """
    if not isinstance(result, dict) or not isinstance(result.get("all"), list):
        raise NoiseError("the estimate holds no passive cases")
    found = {}
    for case in result["all"]:
        try:
            key = (float(case["r"]), float(case["c"]))
            value = float(case["rj"])
        except (KeyError, TypeError, ValueError) as error:
            raise NoiseError(f"a passive case of the estimate is unreadable ({error})") from None
        if key in found:
            raise NoiseError(f"the estimate holds R {key[0]:g}, C {key[1]:g} twice")
        if not (math.isfinite(value) and value > 0):
            raise NoiseError(f"the random jitter at R {key[0]:g}, C {key[1]:g} is {value!r}")
        found[key] = value
    missing = [key for key in SPREAD if key not in found]
    if missing or len(found) != len(SPREAD):
        raise NoiseError(f"the estimate holds cases {sorted(found)}, not {SPREAD}")
    return found
