"""Edge-by-edge time-domain model of the loop, from measured blocks."""

import copy
import heapq
import math

import numpy as np

from model import measure
from model.blocks import check

# Gauss-Legendre nodes and weights on [0, 1]
_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(5)
_NODES = 0.5 * (_NODES + 1)
_WEIGHTS = 0.5 * _WEIGHTS
SUBSTEP = 0.25e-9       # longest quadrature sub-step, s
TOLERANCE = 1e-16       # feedback edge time, s

_GRIDS = {}


def _grid(steps):
    """Quadrature points of steps equal sub-steps on [0, steps], one row a sub-step.

    The short spans of a locked loop come again and again, so their grids are kept.
    """
    if steps > 64:
        return np.arange(steps)[:, None] + _NODES[None, :]
    if steps not in _GRIDS:
        _GRIDS[steps] = np.arange(steps)[:, None] + _NODES[None, :]
    return _GRIDS[steps]


# event order at equal times
_CLEAR, _RELEASE, _REF, _UP, _FB, _SAMPLE, _FALL = range(7)


class ModelError(ValueError):
    pass


def _whole(value, name, low, high):
    try:
        whole = int(value)
    except (TypeError, ValueError, OverflowError):
        raise ModelError(f"{name} {value!r} is not a whole number") from None
    if whole != value or not low <= whole <= high:
        raise ModelError(f"{name} {value!r} must be a whole number from {low} to {high}")
    return whole


def _error(fraction):
    if isinstance(fraction, (bool, str)) or not isinstance(fraction, (int, float, np.floating)):
        raise ModelError(f"frequency error {fraction!r} is not a number")
    fraction = float(fraction)
    if not (math.isfinite(fraction) and fraction > -1):
        raise ModelError(f"frequency error {fraction!r} must be finite and above -1")
    return fraction


def _duty(duty):
    if isinstance(duty, (bool, str)) or not isinstance(duty, (int, float, np.floating)):
        raise ModelError(f"duty {duty!r} is not a number")
    duty = float(duty)
    if not (math.isfinite(duty) and 0 < duty < 1):
        raise ModelError(f"duty {duty!r} must lie between 0 and 1")
    return duty


def _periods(periods):
    if isinstance(periods, (bool, str)) or not isinstance(periods, (int, float, np.floating)):
        raise ModelError(f"stretch {periods!r} is not a number of output periods")
    periods = float(periods)
    if not (math.isfinite(periods) and 0 <= periods <= 16):
        raise ModelError(f"stretch {periods!r} must lie from 0 to 16 output periods")
    return periods


def _band(blocks, band):
    band = _whole(band, "band", 0, 15)
    if band not in blocks.bands:
        raise ModelError(f"band {band} has no measured curve")
    return band


class Segment:
    """The filter from one event to the next, in closed form.

    Both node voltages are a constant, a ramp and up to two decaying
    exponentials in the time since the segment began.
    """

    def __init__(self, r, c1, c2, zero, control, current=0.0, hold=None):
        total = c1 + c2
        if hold is None:
            # charge grows at the pump current, the difference across R settles
            tau = r * c1 * c2 / total
            final = current * r * c1 / total
            charge = c1 * zero + c2 * control
            start = control - zero - final
            self.constant = np.array([(charge + c1 * final) / total,
                                      (charge - c2 * final) / total])
            self.slope = current / total
            self.rates = np.array([-1 / tau])
            self.amplitudes = np.array([[c1 * start / total], [-c2 * start / total]])
        else:
            resistance, voltage = hold
            system = np.array([[-1 / (r * c2) - 1 / (resistance * c2), 1 / (r * c2)],
                               [1 / (r * c1), -1 / (r * c1)]])
            rates, vectors = np.linalg.eig(system)
            weights = np.linalg.solve(vectors, [control - voltage, zero - voltage])
            self.constant = np.array([voltage, voltage])
            self.slope = 0.0
            self.rates = rates.real
            self.amplitudes = (vectors * weights).real
        self._single = None
        if len(self.rates) == 1:
            self._single = (float(self.rates[0]), float(self.amplitudes[0][0]),
                            float(self.amplitudes[1][0]), float(self.constant[0]),
                            float(self.constant[1]))

    def voltages(self, time):
        """vctrl and zero-node voltage at time (s, scalar or array) after the start."""
        if self._single:
            # One exponential: the same products as the matrix form below, taken in floats
            # for a single time, which the edge model asks for at every event.
            rate, control_amplitude, zero_amplitude, first, second = self._single
            if isinstance(time, float):
                decay = math.exp(time * rate)
            else:
                time = np.asarray(time, dtype=float)
                decay = np.exp(time * rate)
            return (first + self.slope * time + decay * control_amplitude,
                    second + self.slope * time + decay * zero_amplitude)
        time = np.asarray(time, dtype=float)
        decay = np.exp(np.multiply.outer(time, self.rates))
        control = self.constant[0] + self.slope * time + decay @ self.amplitudes[0]
        zero = self.constant[1] + self.slope * time + decay @ self.amplitudes[1]
        return control, zero

    def control(self, time):
        """vctrl alone at an array of times after the start, as voltages() gives it."""
        if not self._single:
            return self.voltages(time)[0]
        rate, amplitude, _, first, _ = self._single
        time = np.asarray(time, dtype=float)
        return first + self.slope * time + np.exp(time * rate) * amplitude


class Loop:
    """The loop stepped from one reference or feedback edge to the next.

    The oscillator phase is counted in output cycles since the last feedback
    crossing. Every setter acts at the present time, so a driver moves the
    model to a time with run(until) and then sets band, code, n, hold, the
    detector reset or the reference.

    With sampling, the fractional mode's sampler stands between the pump and the
    filter. It opens at each reference rising edge and closes duty of a period
    later, and while it is open the pump's charge is held and then goes onto C2
    (the total, Cs included) as one step when it closes.

    With a stretch of k output periods, the fractional mode's detector holds DN
    on for k periods of the oscillator's frequency at the clear, so UP and DN
    overlap for the reset and DN alone runs on after it. As in the transistor
    detector, the reset does not touch DN while the stretch runs and only the
    stretch's end clears it: a fb edge in the stretch is lost, and a reference
    edge in it sets UP, which the next reset clears without starting another
    stretch. If the stretch ends before that reset comes, the reset never
    fires and UP runs on to the next fb edge. A stretch under way when the
    stretch is set to 0 runs to its end, and the detector reset (clear) ends
    it at once.
    """

    def __init__(self, blocks, n, band, code, vctrl, zero=None, cycles=0.0,
                 reference=250e6, first_reference=None, error=0.0, sampling=False, duty=0.5,
                 stretch=0.0):
        self.blocks = check(blocks)
        self.reference = float(reference)
        if not (math.isfinite(self.reference) and self.reference > 0):
            raise ModelError(f"reference {reference!r} is not a positive frequency")
        self.period = 1 / self.reference
        self.time = 0.0
        self.control = float(vctrl)
        self.zero = float(vctrl if zero is None else zero)
        if not (math.isfinite(self.control) and math.isfinite(self.zero)):
            raise ModelError("initial voltages must be finite")
        self.n = self._check_n(n)
        self.band = self._check_band(band)
        self.code = self._check_code(code)
        self.cycles = float(cycles)
        if not (0 <= self.cycles < self.n):
            raise ModelError(f"initial cycles {cycles!r} must lie in 0 to n")

        # detector, pump and control inputs
        self.up = self.down = False
        self.hold = False
        self.detector_reset = False
        self.open = False
        self.scale = 1.0 + _error(error)    # oscillator rate over its curve
        self.current = 0.0
        self.pulses = []            # (start, stop, +1 up or -1 down) of each net pump pulse
        self._pulse = None

        # sampler
        self.sampling = bool(sampling)
        self.duty = _duty(duty)
        self.reference_high = False
        self.held = 0.0             # charge on Cs while the switch is open, C

        # DN stretch, output periods past the clear
        self.stretch = _periods(stretch)
        self.stretching = False

        # pending events: (time, order, kind, reference edge it comes from)
        self._events = []
        self._fb_pending = False
        self._next_n = None         # n for the count that starts at the next reload
        self.running = False
        if first_reference is not None:
            self.set_reference(True, first_reference - self.time)
        self._segment()

    # checks

    def _check_n(self, n):
        return _whole(n, "n", 1, 1 << 20)

    def _check_band(self, band):
        return _band(self.blocks, band)

    def _check_code(self, code):
        if code not in self.blocks.codes or code not in self.blocks.offset:
            raise ModelError(f"pump code {code!r} has no measured currents and offset")
        return int(code)

    # state getters

    @property
    def vctrl(self):
        return self.control

    def frequency(self):
        """Output frequency now, Hz."""
        return self.scale * float(self.blocks.frequency(self.band, self.control))

    def state(self):
        return dict(time=self.time, vctrl=self.control, zero=self.zero,
                    frequency=self.frequency(), cycles=self.cycles,
                    up=self.up, down=self.down)

    # setters

    def set_next_n(self, n):
        """Divide by n from the next reload on, while the count under way keeps its own.

        This is how the counters take P and S launched on fb's falling edge,
        which may change every cycle.
        """
        self._next_n = self._check_n(n)

    def set_band(self, band):
        self.band = self._check_band(band)
        self._segment()

    def set_code(self, code):
        self.code = self._check_code(code)
        offset = self.blocks.offset[self.code]
        self._events = [(max(source + offset, self.time), order, kind, source)
                        if kind == "up" else (time, order, kind, source)
                        for time, order, kind, source in self._events]
        heapq.heapify(self._events)
        self._pump(sample=True)

    def set_n(self, n):
        self.n = self._check_n(n)
        self._next_n = None
        if not self._fb_pending and self.cycles >= self.n:
            # the count is already past the new modulus, so the divider fires now
            self.cycles = float(self.n)

    def set_sampling(self, on):
        """Put the sampler in (from the next reference edge on) or take it out."""
        self.sampling = bool(on)
        if not self.sampling and self.reference_high:
            self.reference_high = False
            self._drop(lambda kind, source: kind == "fall")
            self._segment()

    def set_stretch(self, periods):
        """Hold every DN pulse periods output periods past the clear, from the next clear on."""
        self.stretch = _periods(periods)

    def set_hold(self, on):
        if on and self.blocks.hold_resistance is None:
            raise ModelError("these blocks have no hold measurement")
        self.hold = bool(on)
        self._pump()

    def set_detector_reset(self, on):
        self.detector_reset = bool(on)
        if self.detector_reset:
            self.up = self.down = False
            self.stretching = False
            self._drop(lambda kind, source: kind in ("clear", "release"))
            self._pump()

    def set_open(self, on):
        """Disconnect the pump's output (current and hold) from the filter, or reconnect it."""
        self.open = bool(on)
        self._pump(sample=True)

    def set_error(self, fraction):
        """Run the oscillator at (1 + fraction) times its curve from now on."""
        self.scale = 1.0 + _error(fraction)
        self._segment()

    def set_reference(self, running, phase=0.0):
        """Stop the reference, or run it with its next edge phase seconds from now."""
        # the detector still sees an edge that has already come
        self._drop(lambda kind, source: kind == "ref" or (kind == "up" and source > self.time))
        self.running = bool(running)
        if not self.running and self.reference_high:
            # a stopped reference is taken as low, so the switch closes now
            self.reference_high = False
            self._drop(lambda kind, source: kind == "fall")
            self._segment()
        if self.running:
            if not (math.isfinite(phase) and phase >= 0):
                raise ModelError(f"reference phase {phase!r} must be a delay of zero or more")
            self._schedule(self.time + phase)

    def _drop(self, which):
        self._events = [event for event in self._events if not which(event[2], event[3])]
        heapq.heapify(self._events)

    def _schedule(self, edge):
        # The static offset moves the detector's view of the reference edge. It
        # stands for an offset of the feedback edge, and this way every detector
        # event is known ahead of the edges that cause it.
        offset = self.blocks.offset[self.code]
        heapq.heappush(self._events, (edge, _REF, "ref", edge))
        heapq.heappush(self._events, (max(edge + offset, self.time), _UP, "up", edge))

    # filter and oscillator

    def _switch_open(self):
        # closed while hold or the detector reset (loss of reference) is high
        return self.reference_high and not (self.hold or self.detector_reset)

    def _deliver(self, charge):
        """Charge from the pump's side: onto C2 now, or onto Cs while the switch is open."""
        if self._switch_open():
            self.held += charge
        else:
            self.control += charge / self.blocks.c2

    def _pump(self, sample=False):
        """Pump current from the detector state, and the pulse record.

        The current is taken from the table at the vctrl where its pulse starts.
        A pulse that outlasts a reference period, as in acquisition or with the
        reference lost, takes it afresh every period, so it follows the table's
        fall near the rails.
        """
        sign = 0
        if not self.hold and not self.open and self.up != self.down:
            sign = 1 if self.up else -1
        if self._pulse is not None and sign != self._pulse[1]:
            self.pulses.append((self._pulse[0], self.time, self._pulse[1]))
            self._pulse = None
            self._drop(lambda kind, source: kind == "sample")
        if sign and self._pulse is None:
            self._pulse = (self.time, sign)
            sample = True
            heapq.heappush(self._events, (self.time + self.period, _SAMPLE, "sample", self.time))
        if sign == 0:
            self.current = 0.0
        elif sample:
            up, down = self.blocks.currents(self.code, self.control)
            self.current = up if sign > 0 else -down
        self._segment()

    def _segment(self):
        blocks = self.blocks
        hold = None
        if self.hold and not self.open:
            hold = (blocks.hold_resistance, blocks.hold_voltage)
        current = self.current
        if self._switch_open():
            current = 0.0
        elif self.held and not self.open:
            # Cs and C2 share the held charge at once; R and C1 follow in the segment
            self.control += self.held / blocks.c2
            self.held = 0.0
        self._filter = Segment(blocks.r, blocks.c1, blocks.c2, self.zero, self.control,
                               current, hold)
        self._start = self.time

    def _cycles(self, begin, end):
        """Output cycles between two times after the segment start, by Gauss-Legendre."""
        span = end - begin
        if span <= 0:
            return 0.0
        steps = max(1, int(math.ceil(span / SUBSTEP)))
        width = span / steps
        times = begin + width * _grid(steps)
        control = self._filter.control(times.ravel())
        rate = self.blocks.frequency(self.band, control).reshape(times.shape)
        return float(self.scale * width * (rate @ _WEIGHTS).sum())

    def _rate(self, elapsed):
        control, _ = self._filter.voltages(elapsed)
        return self.scale * float(self.blocks.frequency(self.band, control))

    def _crossing(self, limit):
        """Time after the segment start at which the count reaches n, if before limit."""
        begin = self.time - self._start
        need = self.n - self.cycles
        if need <= 0:
            return begin
        if math.isfinite(limit):
            end = limit - self._start
            if self._cycles(begin, end) < need:
                return None
        else:
            # nothing else is scheduled, so search ahead a feedback cycle at a time
            for _ in range(10000):
                end = begin + 2 * need / self._rate(begin)
                more = self._cycles(begin, end)
                if more >= need:
                    break
                begin, need = end, need - more
            else:
                raise ModelError("the divider never reaches its count")

        # Newton steps kept inside the bracket, counting from begin
        low, high = begin, end
        guess, done = begin, 0.0
        for _ in range(100):
            target = guess + (need - done) / self._rate(guess)
            if not low < target < high:
                target = 0.5 * (low + high)
            if target >= guess:
                done += self._cycles(guess, target)
            else:
                done -= self._cycles(target, guess)
            if done < need:
                low = target
            else:
                high = target
            if abs(target - guess) < TOLERANCE or high - low < TOLERANCE:
                return target
            guess = target
        raise ModelError("the feedback edge time did not converge")

    def _advance(self, time):
        if self._switch_open():
            self.held += self.current * (time - self.time)
        elapsed = time - self._start
        self.cycles += self._cycles(self.time - self._start, elapsed)
        control, zero = self._filter.voltages(elapsed)
        self.control, self.zero = float(control), float(zero)
        self.time = time

    # events

    def _step(self, until):
        while True:
            limit = min(self._events[0][0] if self._events else math.inf, until)
            if not self._fb_pending:
                found = self._crossing(limit)
                if found is not None:
                    crossing = self._start + found
                    self._advance(crossing)
                    self.cycles = 0.0
                    if self._next_n is not None:
                        self.n, self._next_n = self._next_n, None
                    self._fb_pending = True
                    edge = crossing + self.blocks.divider_delay
                    heapq.heappush(self._events, (edge, _FB, "fb", edge))
                    continue
            if not self._events or self._events[0][0] > until:
                if math.isfinite(until):
                    self._advance(until)
                return None

            time, _, kind, source = heapq.heappop(self._events)
            self._advance(time)
            if kind == "ref":
                self._schedule(time + self.period)
                if self.sampling:
                    self.reference_high = True
                    heapq.heappush(self._events,
                                   (time + self.duty * self.period, _FALL, "fall", time))
                    self._segment()
                return time, "ref"
            if kind == "fb":
                self._fb_pending = False
                self._set("down")
                return time, "fb"
            if kind == "up":
                self._set("up")
            elif kind == "sample":
                heapq.heappush(self._events, (time + self.period, _SAMPLE, "sample", source))
                self._pump(sample=True)
            elif kind == "fall":
                self.reference_high = False
                self._segment()
            elif kind == "release":
                self.stretching = False
                self.down = False
                if self.up:
                    # DN fell inside the reset's delay, so that reset never comes
                    self._drop(lambda kind, source: kind == "clear")
                self._pump()
            else:
                self._clear()

    def _clear(self):
        self.up = False
        if self.stretch and not self.stretching:
            self.stretching = True
            end = self.time + self.stretch / self.frequency()
            heapq.heappush(self._events, (end, _RELEASE, "release", self.time))
        elif not self.stretching:
            self.down = False
        self._pump()

    def _set(self, which):
        if self.detector_reset:
            return
        was = self.up and self.down
        setattr(self, which, True)
        if self.up and self.down and not was:
            heapq.heappush(self._events,
                           (self.time + self.blocks.reset_delay, _CLEAR, "clear", self.time))
        self._pump()

    def next_edge(self, until=math.inf):
        """Advance to the next reference or feedback edge: (time, 'ref' or 'fb').

        With until, an edge later than until is not taken: the model stops at
        until and None is returned.
        """
        return self._step(until)

    def peek(self):
        """The next edge as next_edge() would give it, leaving the model where it is."""
        ahead = copy.copy(self)
        ahead._events = list(self._events)
        ahead.pulses = list(self.pulses)
        return ahead._step(math.inf)

    def run(self, until):
        """Every edge up to until, in order, leaving the model at until."""
        if until < self.time:
            raise ModelError(f"cannot run back from {self.time:.6g} s to {until:.6g} s")
        edges = []
        while True:
            edge = self._step(until)
            if edge is None:
                return edges
            edges.append(edge)


def lock_error(blocks, band, vctrl, frequency):
    """How far a ring that runs frequency at vctrl is off band's curve, as a fraction.

    A transistor loop that settled at vctrl with its output at frequency gives the share by
    which its ring runs off the measured curve at the lock point. A model started with that
    error sees the same frequency step at the preset as the transistor loop.
    """
    blocks = check(blocks)
    band = _band(blocks, band)
    try:
        vctrl, frequency = float(vctrl), float(frequency)
    except (TypeError, ValueError):
        raise ModelError(f"lock point {vctrl!r} V, {frequency!r} Hz is not two numbers") from None
    if not (math.isfinite(vctrl) and blocks.voltages[0] <= vctrl <= blocks.voltages[-1]):
        raise ModelError(f"lock voltage {vctrl!r} lies outside the curve")
    if not (math.isfinite(frequency) and frequency > 0):
        raise ModelError(f"lock frequency {frequency!r} is not a positive frequency")
    return frequency / float(blocks.frequency(band, vctrl)) - 1


def start_count(blocks, n, band, code, vctrl, step, reference=250e6, error=0.0):
    """Divider count at time zero for a phase step of step from lock at vctrl.

    With that count a model built at vctrl, its first reference edge one period
    less step in, gives its first feedback edge exactly one period in, so the
    first compared edge carries the step. error runs the oscillator that share
    off its curve, as in Loop.
    """
    blocks = check(blocks)
    period = 1 / reference
    if not (math.isfinite(step) and abs(step) < period / 2):
        raise ModelError(f"step {step!r} must be within half a reference period")
    frequency = (1 + _error(error)) * float(blocks.frequency(_band(blocks, band), vctrl))
    counted = n - frequency * (period - blocks.divider_delay)
    for _ in range(10):
        if not 0 <= counted < n:
            raise ModelError("the divider delay does not fit in the first feedback cycle")
        loop = Loop(blocks, n, band, code, vctrl, cycles=counted, reference=reference,
                    first_reference=period - step, error=error)
        edge = loop.next_edge()
        while edge[1] != "fb":
            edge = loop.next_edge()
        late = edge[0] - period
        # A lagging step starts its up pulse before the divider's count is
        # done, which pulls the first feedback edge in, so the count is trimmed.
        if abs(late) < TOLERANCE:
            return counted
        counted += late * frequency
    raise ModelError("the first feedback edge could not be placed")


def phase_step(blocks, n, band, code, vctrl, step, cycles, reference=250e6, error=0.0):
    """Reference edge times and phase errors after a phase step from lock at vctrl.

    step is the phase error at the first compared edge, feedback edge time less
    reference edge time, so a feedback edge leading by 205 ps is a step of
    -205 ps. The loop then settles to the detector's static offset for code.
    With error the oscillator runs that share off its curve, so the step carries
    a frequency step too and the loop settles at another vctrl.
    """
    blocks = check(blocks)
    period = 1 / reference
    cycles = _whole(cycles, "cycles", 1, 1 << 20)
    counted = start_count(blocks, n, band, code, vctrl, step, reference, error)
    loop = Loop(blocks, n, band, code, vctrl, cycles=counted, reference=reference,
                first_reference=period - step, error=error)
    edges = loop.run(period - step + (cycles - 0.5) * period)
    reference_edges = [time for time, kind in edges if kind == "ref"]
    feedback_edges = [time for time, kind in edges if kind == "fb"]
    return measure.phase_errors(reference_edges, feedback_edges)
