"""Linear phase model of the loop, with the detector's sampling."""

import math

import numpy as np

from model import loop_filter, search
from model.blocks import BlocksError, check

SPREAD = [(r, c) for r in (0.8, 1.2) for c in (0.9, 1.1)]
CHANNELS = range(20, 33)
MARGIN = 0.2            # tuning window inside the rails, V
DUTIES = (0.45, 0.55)   # the reference's duty cycle window


class LoopError(ValueError):
    pass


def _positive(value, name, zero=False):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise LoopError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and not zero):
        raise LoopError(f"{name} must be finite and positive, got {value!r}")
    return value


class Loop:
    """Type-II loop with R in series with C1 and C2 across both.

    kvco is in Hz/V of output frequency and icp in A. Frequencies are in Hz. hold is
    the fractional sampler's delay in s, from the pump pulses to the reference's
    falling edge, on top of the detector's own sampling.
    """

    def __init__(self, n, kvco, icp, r, c1, c2, reference=250e6, sampling=True, hold=0.0):
        self.n = _positive(n, "n")
        self.kvco = _positive(kvco, "kvco")
        self.icp = _positive(icp, "icp")
        self.r = _positive(r, "r")
        self.c1 = _positive(c1, "c1")
        self.c2 = _positive(c2, "c2", zero=True)
        self.reference = _positive(reference, "reference")
        self.sampling = bool(sampling)
        self.hold = _positive(hold, "hold", zero=True)

    def impedance(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        total = self.c1 + self.c2
        pole = self.r * self.c1 * self.c2 / total
        return (1 + s * self.r * self.c1) / (s * total * (1 + s * pole))

    def open_loop(self, f):
        s = 2j * math.pi * np.asarray(f, dtype=float)
        detector = self.icp / (2 * math.pi)
        oscillator = 2 * math.pi * self.kvco / s
        gain = detector * self.impedance(f) * oscillator / self.n
        if self.sampling:
            # detector sampling as a zero-order hold, half a reference period of delay
            gain = gain * np.exp(-s / (2 * self.reference))
        if self.hold:
            gain = gain * np.exp(-s * self.hold)
        return gain

    def closed_loop(self, f):
        gain = self.open_loop(f)
        return gain / (1 + gain)

    def error_transfer(self, f):
        return 1 / (1 + self.open_loop(f))

    def crossover(self):
        """Frequency at which |G| falls through 1."""
        return _solve(lambda f: abs(self.open_loop(f)) - 1, 1.0, 1e3 * self.reference)

    def phase_margin(self):
        """Degrees by which the phase of G at crossover lies above -180."""
        return math.degrees(np.angle(-self.open_loop(self.crossover())))

    def bandwidth(self):
        """Lowest frequency at which |H| falls through 1/sqrt(2)."""
        level = 1 / math.sqrt(2)
        grid = np.logspace(0, math.log10(1e3 * self.reference), 2401)
        below = np.nonzero(np.abs(self.closed_loop(grid)) < level)[0]
        if len(below) == 0 or below[0] == 0:
            raise LoopError("closed loop has no -3 dB point")
        index = below[0]
        return _solve(lambda f: abs(self.closed_loop(f)) - level, grid[index - 1], grid[index])

    def step_response(self, times, step):
        """Feedback edge time less reference edge time after a reference phase step.

        The error is step at time 0 and the loop pulls it toward zero. The pump
        current is held over sub-steps of a hundredth of the reference period,
        taken from the error half a period back when sampling (none before the
        step, as the loop was in lock), and the filter
        and oscillator are advanced exactly over each sub-step. A hold adds its
        delay to that lag, rounded to a whole sub-step.
        """
        if self.c2 == 0:
            raise LoopError("the time response needs c2 above zero")
        times = np.asarray(times, dtype=float)
        if times.ndim != 1 or len(times) == 0 or np.any(np.diff(times) < 0) or times[0] < 0:
            raise LoopError("times must be increasing from zero")
        period = 1 / self.reference
        lag = 50 if self.sampling else 0
        dt = period / 100
        if self.hold:
            lag += int(round(self.hold / dt))
        count = int(math.ceil(times[-1] / dt)) + 1

        # zero node, vctrl and timing error, driven by the pump current
        system = np.zeros((4, 4))
        system[0, :2] = [-1 / (self.r * self.c1), 1 / (self.r * self.c1)]
        system[1, :2] = [1 / (self.r * self.c2), -1 / (self.r * self.c2)]
        system[1, 3] = 1 / self.c2
        system[2, 1] = -self.kvco * period / self.n
        advance = _expm(system * dt)
        state = np.array([0.0, 0.0, step])
        error = np.empty(count + 1)
        error[0] = step
        for k in range(count):
            pump = self.icp * error[k - lag] / period if k >= lag else 0.0
            state = advance[:3, :3] @ state + advance[:3, 3] * pump
            error[k + 1] = state[2]
        return np.interp(times, dt * np.arange(count + 1), error)


def _expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm))) + 1) if norm > 0 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for k in range(1, 20):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _solve(function, low, high, iterations=200):
    """Root of function between low and high by bisection on a log scale."""
    f_low, f_high = function(low), function(high)
    if not (f_low > 0 > f_high or f_low < 0 < f_high):
        raise LoopError(f"no crossing between {low:.4g} and {high:.4g} Hz")
    for _ in range(iterations):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
        if high / low - 1 < 1e-12:
            break
    return math.sqrt(low * high)
def crossing(voltages, curve, target, name, low=None, high=None):
    """Voltage at which a measured curve reaches target between low and high, and its slope there.

    The curve is taken as straight pieces between its points, and the slope is that of
    the piece holding the crossing.
    """
    voltages = np.asarray(voltages, dtype=float)
    curve = np.asarray(curve, dtype=float)
    low = voltages[0] if low is None else low
    high = voltages[-1] if high is None else high
    inside = (voltages > low) & (voltages < high)
    window = np.concatenate([[low], voltages[inside], [high]])
    values = np.interp(window, voltages, curve)

    # crossings of the straight pieces inside the window
    found = set()
    for k in range(len(window) - 1):
        f0, f1 = values[k] - target, values[k + 1] - target
        if f0 == 0:
            found.add(window[k])
        elif f1 == 0:
            found.add(window[k + 1])
        elif (f0 < 0) != (f1 < 0):
            found.add(window[k] + f0 * (window[k + 1] - window[k]) / (f0 - f1))
    if not found:
        raise LoopError(f"{name}: the curve spans {values.min() / 1e9:.4f} to "
                        f"{values.max() / 1e9:.4f} GHz in {low:.3f} to {high:.3f} V, "
                        f"not {target / 1e9:.4f} GHz")
    if len(found) > 1:
        raise LoopError(f"{name}: the curve reaches {target / 1e9:.4f} GHz more than once")
    vctrl = found.pop()

    # slope of the measured piece holding vctrl
    k = piece(voltages, vctrl)
    kvco = (curve[k + 1] - curve[k]) / (voltages[k + 1] - voltages[k])
    if kvco <= 0:
        raise LoopError(f"{name}: frequency falls with vctrl at {vctrl:.3f} V")
    return float(vctrl), float(kvco)


def piece(voltages, vctrl):
    """Index of the first point of the measured piece that holds vctrl."""
    return int(np.clip(np.searchsorted(voltages, vctrl, side="right") - 1, 0, len(voltages) - 2))


def lock_point(blocks, band, target, n=None):
    """Control voltage at which band reaches target, and the curve's slope there."""
    blocks = check(blocks)
    name = f"N = {n}, band {band}" if n is not None else f"band {band}"
    return crossing(blocks.voltages, blocks.curves[blocks.row(band)], target, name,
                    MARGIN, blocks.vdd - MARGIN)


def channels(blocks, reference=250e6, values=CHANNELS, middle=None):
    """(n, band, vctrl, kvco) of every channel at the corner's own curves.

    values are the channels' N, which may be fractional. middle holds every band's
    frequency at vdd/2 from a band search, for blocks that hold only some bands' curves.
    """
    blocks = check(blocks)
    if middle is None:
        middle = [float(blocks.frequency(band, blocks.vdd / 2)) for band in range(16)]
    found = []
    for n in values:
        target = n * reference
        band = search.choose_band(middle, target)
        found.append((n, band) + lock_point(blocks, band, target, n))
    return found


def swept_points(blocks, reference=250e6, values=CHANNELS, middle=None):
    """Band and vctrl steps for the ring runs at the swept resistor scales.

    Each channel's band is run at both ends of the measured piece that holds its lock
    voltage, so that a ring whose curves do not follow R gives the corner's own slope.
    """
    blocks = check(blocks)
    steps = {}
    for _, band, vctrl, _ in channels(blocks, reference, values, middle):
        k = piece(blocks.voltages, vctrl)
        steps.setdefault(band, set()).update(float(value) for value in blocks.voltages[k:k + 2])
    return {band: sorted(voltages) for band, voltages in sorted(steps.items())}


def swept_rscales(blocks):
    """The resistor scales of the sweep other than the corner's own."""
    blocks = check(blocks)
    return sorted({r for r, _ in SPREAD if not math.isclose(r, blocks.rscale, rel_tol=1e-9)})


def swept_lock(blocks, r, band, target, n):
    """Lock voltage and slope of band at resistor scale r, from the ring run at that scale."""
    blocks = check(blocks)
    if math.isclose(r, blocks.rscale, rel_tol=1e-9):
        return lock_point(blocks, band, target, n)
    run = (blocks.swept or {}).get((round(r, 9), band))
    if run is None:
        raise LoopError(f"N = {n}: no ring run of band {band} at rscale {r}")
    voltages, frequencies = run
    return crossing(voltages, frequencies, target, f"N = {n}, band {band} at rscale {r}")


def cases(blocks, reference=250e6, nominal=None, values=CHANNELS, middle=None, codes=None,
          hold=0.0):
    """Every channel and passive combination at one corner, as a list of dicts.

    Every resistor moves together: the filter's R, the pump's reference resistor and
    any in the ring. The ring's slope and lock voltage and the pump's current come from
    their runs at that scale.
    nominal holds the filter's r, c1 and c2, read from its netlist by default. values
    and middle go to channels(). codes, the pump code of each band, is the blocks'
    table unless given. hold is the sampler's delay in s (Loop).
    """
    blocks = check(blocks)
    nominal = loop_filter.read() if nominal is None else nominal
    codes = blocks.table if codes is None else tuple(int(code) for code in codes)
    if len(codes) != 16:
        raise LoopError(f"the pump codes hold {len(codes)} bands, not 16")
    table = []
    for n, band, own_vctrl, own_kvco in channels(blocks, reference, values, middle):
        target = n * reference
        code = codes[band]
        for r, c in SPREAD:
            vctrl, kvco = swept_lock(blocks, r, band, target, n)
            # The pump's reference current is set across a resistor of the filter's kind,
            # so icp*R stays roughly put as the resistor spreads; the pump run at r says
            # how far, since the mirror's output does not follow its reference exactly.
            try:
                up, dn = blocks.currents(code, vctrl, r)
            except BlocksError as error:
                raise LoopError(f"N = {n}: {error}") from None
            icp = 0.5 * (up + dn)
            loop = Loop(n, kvco, icp, nominal["r"] * r, nominal["c1"] * c, nominal["c2"] * c,
                        reference, hold=hold)
            table.append(dict(n=n, band=band, code=code, vctrl=vctrl, kvco=kvco,
                              own_kvco=own_kvco, icp=icp, r=r, c=c,
                              bandwidth_mhz=loop.bandwidth() / 1e6,
                              phase_margin_deg=loop.phase_margin()))
    return table


def slope_spread(table):
    """Largest |swept slope / own slope - 1| over the cases, and the case that gives it."""
    if not table:
        raise LoopError("no cases")
    spreads = [abs(case["kvco"] / case["own_kvco"] - 1) for case in table]
    if not all(math.isfinite(value) for value in spreads):
        raise LoopError("a slope is not finite")
    index = int(np.argmax(spreads))
    return spreads[index], table[index]


def worst(table, key, pick):
    """The case with the least (pick=min) or greatest (pick=max) value of key."""
    if not table:
        raise LoopError("no cases")
    values = [case[key] for case in table]
    if not all(math.isfinite(value) for value in values):
        raise LoopError(f"{key} holds non-finite values")
    case = table[values.index(pick(values))]
    found = dict(value=case[key], n=case["n"], band=case["band"], code=case["code"],
                 kvco=case["kvco"], r=case["r"], c=case["c"])
    if "duty" in case:
        found["duty"] = case["duty"]
    return found


def _worst_of(table):
    spread, case = slope_spread(table)
    return dict(bandwidth_min_mhz=worst(table, "bandwidth_mhz", min),
                bandwidth_max_mhz=worst(table, "bandwidth_mhz", max),
                phase_margin_deg=worst(table, "phase_margin_deg", min),
                slope_spread=dict(value=spread, n=case["n"], band=case["band"], r=case["r"]),
                cases=table)


def sweep(blocks, reference=250e6, nominal=None, values=CHANNELS, middle=None, codes=None,
          hold=0.0):
    """Least and greatest bandwidth and least phase margin over N and passive spread."""
    table = cases(blocks, reference, nominal, values, middle, codes, hold)
    return _worst_of(table)


# fractional mode's sampler

def hold_delay(duty, reference=250e6):
    """The sampler's delay at a reference duty cycle, s.

    The pulses start at the reference's rising edge and their charge reaches the
    filter when it falls, so the delay is the time the reference is high.
    """
    if isinstance(duty, (bool, str)):
        raise LoopError(f"duty {duty!r} is not a number")
    duty = _positive(duty, "duty")
    if not duty < 1:
        raise LoopError(f"duty {duty!r} must lie between 0 and 1")
    return duty / _positive(reference, "reference")


def held_sweep(blocks, reference=250e6, nominal=None, values=CHANNELS, middle=None, codes=None,
               duties=DUTIES):
    """sweep() with the sampler's hold, over N, passive spread and the duty cycles given.

    The longest hold (55%) gives the least margin and the most peaking, so the widest
    loop, while the shortest (45%) gives the narrowest, so both ends are taken.
    """
    try:
        duties = [] if isinstance(duties, (str, bytes)) else list(duties)
    except TypeError:
        duties = []
    if not duties:
        raise LoopError("the sweep needs one or more duty cycles")
    table = []
    for duty in duties:
        hold = hold_delay(duty, reference)
        for case in cases(blocks, reference, nominal, values, middle, codes, hold):
            table.append(dict(case, duty=float(duty), hold_s=hold))
    return _worst_of(table)
