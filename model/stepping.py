# Time-domain loop

import bisect
import math
from collections import deque

import numpy as np

from . import parameters
from .parameters import FREF_HZ, RATIO, TRIM_CODES, TRIM_RESET, BANDS

TWO_PI = 2 * math.pi

# cnt_clk is div/4 of the divider output, so it toggles every 2*RATIO cycles
COUNT_HALF_PERIOD = 2 * RATIO


class Curve:
    """Cubic Hermite curve through knots with given slopes, bounded by the rails.

    Past an end knot the slope falls linearly from its measured value to zero at
    the rail on that side, and the curve holds flat beyond the rail, so it never
    outruns the last slope that was measured.
    """

    def __init__(self, knots, values, slopes, low_v, high_v):
        self.knots = [float(x) for x in knots]
        self.values = [float(y) for y in values]
        self.slopes = [float(m) for m in slopes]
        self.low_v = float(low_v)
        self.high_v = float(high_v)
        if not self.low_v < self.high_v:
            raise ValueError(f"the rails {low_v!r} and {high_v!r} must rise")

    def _beyond(self, x):
        """(side, end value, end slope, distance past the end knot, span to the rail), or None inside."""
        if x < self.knots[0]:
            return -1, self.values[0], self.slopes[0], self.knots[0] - x, max(self.knots[0] - self.low_v, 0.0)
        if x > self.knots[-1]:
            return 1, self.values[-1], self.slopes[-1], x - self.knots[-1], max(self.high_v - self.knots[-1], 0.0)
        return None

    def _segment(self, x):
        knots = self.knots
        index = bisect.bisect_right(knots, x) - 1
        return min(max(index, 0), len(knots) - 2)

    def value(self, x):
        knots, values, slopes = self.knots, self.values, self.slopes
        beyond = self._beyond(x)
        if beyond is not None:
            side, end, slope, distance, span = beyond
            if span == 0:
                return end
            distance = min(distance, span)
            return end + side * slope * (distance - distance * distance / (2 * span))
        i = self._segment(x)
        h = knots[i + 1] - knots[i]
        t = (x - knots[i]) / h
        t2 = t * t
        t3 = t2 * t
        return ((2 * t3 - 3 * t2 + 1) * values[i] + (t3 - 2 * t2 + t) * h * slopes[i]
                + (3 * t2 - 2 * t3) * values[i + 1] + (t3 - t2) * h * slopes[i + 1])

    def slope(self, x):
        knots, values, slopes = self.knots, self.values, self.slopes
        beyond = self._beyond(x)
        if beyond is not None:
            _, _, slope, distance, span = beyond
            return slope * (1 - distance / span) if distance < span else 0.0
        i = self._segment(x)
        h = knots[i + 1] - knots[i]
        t = (x - knots[i]) / h
        t2 = t * t
        return ((6 * t2 - 6 * t) * values[i] / h + (3 * t2 - 4 * t + 1) * slopes[i]
                + (6 * t - 6 * t2) * values[i + 1] / h + (3 * t2 - 2 * t) * slopes[i + 1])


def rails_v(params):
    """The range of vctrl: ground to the supply that the pumps run from."""
    supply = parameters.number(params, "supply_v") if "supply_v" in params else parameters.SUPPLY_V
    return 0.0, supply


def band_curve(params):
    """The lock band's settled frequency against vctrl."""
    return Curve(parameters.vector(params, "curve_vctrl_v"),
                 parameters.vector(params, "curve_hz"),
                 [parameters.number(params, name)
                  for name in ("kv_low_hz_per_v", "kv_mid_hz_per_v", "kv_high_hz_per_v")],
                 *rails_v(params))


def _phi2(x):
    """(x - 1 + exp(-x)) / x**2, without the cancellation at small x."""
    if x < 1e-4:
        return 0.5 - x / 6 + x * x / 24
    return (x + math.expm1(-x)) / (x * x)


class Loop:
    """The loop stepped on a fixed grid, with reference and divider edges as events.

    phase_rad is how far the oscillator lags an ideal RATIO * FREF_HZ clock that
    has a rising crossing at t = 0. A late oscillator has a positive phase_rad
    and a positive phase error.
    """

    def __init__(self, params, band, vctrl, vc1=None, phase_rad=0.0, trim=TRIM_RESET, grid_s=4e-9):
        parameters.check(params)
        get = lambda name: parameters.number(params, name)  # noqa: E731
        self.params = params

        # Take the measured parameters
        self.lock_band = int(get("lock_band"))
        self.band_step_hz = get("band_step_hz")
        self.curve = band_curve(params)
        self.q_phase = parameters.vector(params, "q_phase_rad")
        self.q_charge = parameters.vector(params, "q_charge_c")
        self.lock_phase_rad = get("lock_phase_rad")
        self.pulse_s = get("pulse_s")
        self.delay_s = get("delay_s")
        self.r_ohm = get("r_ohm")
        self.c1_f = get("c1_f")
        self.c2_f = get("c2_f")
        if self.c2_f <= 0:
            raise ValueError("parameter c2_f: the time-domain model needs C2 > 0")
        self.dead_zone_s = get("dead_zone_s")
        self.dead_zones_s = {sign: parameters.side(params, "dead_zone", sign) for sign in (1, -1)}
        self.busy_thresholds_s = {sign: parameters.side(params, "busy_threshold", sign, 0.0) for sign in (1, -1)}
        self.rails_v = rails_v(params)
        self.helper_current_a = get("helper_current_a")
        self.window_low_v = get("window_low_v")
        self.window_high_v = get("window_high_v")
        self.hysteresis_v = (parameters.number(params, "window_hysteresis_v")
                             if "window_hysteresis_v" in params else parameters.WINDOW_HYSTERESIS_V)
        self.vmid_v = get("vmid_v")
        self.rf_good_s = get("rf_good_s")
        self.f0_hz = RATIO * FREF_HZ
        self.grid_s = float(grid_s)
        if not self.grid_s > 0:
            raise ValueError(f"grid_s must be positive, got {grid_s!r}")

        # Derive the filter's modes
        self._total_f = self.c1_f + self.c2_f
        self._rate = self._total_f / (self.r_ohm * self.c1_f * self.c2_f)

        # Clear the anchor's shifts
        self.offset_hz = 0.0
        self.q_shift_rad = 0.0

        # Set the state
        self.time_s = 0.0
        self.vctrl_v = float(vctrl)
        self.vc1_v = float(vctrl if vc1 is None else vc1)
        self.cycles = -float(phase_rad) / TWO_PI
        self.band = band
        self.trim = trim

        # Set the controls
        self.sspd_en = False
        self.fll_en = False
        self.preset = False
        self.fll_clr = False
        self.running = True

        # Set the outputs
        self.fll_busy = False
        self.rf_good = False
        self.drift_low = self.vctrl_v < self.window_low_v
        self.drift_high = self.vctrl_v > self.window_high_v

        # Clear the event state
        self.pfd_state = 0
        self._pfd_since = 0.0
        self._pfd_flagged = False
        self._pulses = []
        self._pending = deque()
        self._last_edge = -math.inf
        self._last_clr = False
        self._running_since = 0.0
        self._grid_index = 1
        self._rebase_counts()
        self.edges = []
        self.busy_pulses = []

    # State and curve

    @property
    def phase_rad(self):
        return TWO_PI * (self.f0_hz * self.time_s - self.cycles)

    @phase_rad.setter
    def phase_rad(self, value):
        self.cycles = self.f0_hz * self.time_s - float(value) / TWO_PI
        self._rebase_counts()

    def _rebase_counts(self):
        self._next_divide = RATIO * math.ceil(self.cycles / RATIO)
        self._next_count = COUNT_HALF_PERIOD * math.ceil(self.cycles / COUNT_HALF_PERIOD)

    def frequency_hz(self, band=None, vctrl=None):
        """The band curve at (band, vctrl); with no arguments, the oscillator now (0 when stopped)."""
        if band is None and vctrl is None:
            if not self.running:
                return 0.0
            band, vctrl = self.band, self.vctrl_v
        band = self.band if band is None else band
        vctrl = self.vctrl_v if vctrl is None else vctrl
        return self.curve.value(vctrl) + (band - self.lock_band) * self.band_step_hz + self.offset_hz

    def anchor(self, vctrl_v, phase_rad):
        """Make the present band run at RATIO * FREF_HZ at vctrl_v, and move the lock point to phase_rad."""
        self.offset_hz += self.f0_hz - self.frequency_hz(self.band, vctrl_v)
        self.q_shift_rad = float(phase_rad) - self.lock_phase_rad

    def charge_c(self, phi):
        """Detector charge per reference cycle at oscillator phase phi, at the present trim."""
        charge = parameters.charge_at(self.q_phase, self.q_charge, phi - self.q_shift_rad)
        return float(charge) * (TRIM_RESET + self.trim) / TRIM_CODES

    # Filter and oscillator over one interval

    def _step(self, h, current):
        """State after h seconds of a constant current into vctrl: (vctrl, vc1, cycles gained)."""
        v2, v1 = self.vctrl_v, self.vc1_v
        if h <= 0:
            return v2, v1, 0.0
        if self.preset:
            v = self.vmid_v
            gained = self.frequency_hz(self.band, v) * h if self.running else 0.0
            return v, v, gained

        # Move the charge and the difference exactly
        c1, c2, total, rate = self.c1_f, self.c2_f, self._total_f, self._rate
        charge = c2 * v2 + c1 * v1
        difference = v2 - v1
        settled = current * self.r_ohm * c1 / total
        x = rate * h
        left = difference - settled
        end_difference = settled + left * math.exp(-x)
        end_charge = charge + current * h
        end_v2 = (end_charge + c1 * end_difference) / total
        end_v1 = (end_charge - c2 * end_difference) / total
        if not self.running:
            return end_v2, end_v1, 0.0

        # Integrate vctrl over the interval, less its start value
        excess = (0.5 * current * h * h - c1 * left * h * x * _phi2(x)) / total
        middle_v2 = (charge + 0.5 * current * h + c1 * (settled + left * math.exp(-0.5 * x))) / total

        # Integrate the frequency: exact on the tangent, Simpson on the bend
        curve = self.curve
        f_start = self.frequency_hz(self.band, v2)
        slope = curve.slope(v2)
        base = curve.value(v2)
        bend_middle = curve.value(middle_v2) - base - slope * (middle_v2 - v2)
        bend_end = curve.value(end_v2) - base - slope * (end_v2 - v2)
        gained = f_start * h + slope * excess + h * (4 * bend_middle + bend_end) / 6
        return end_v2, end_v1, gained

    # Events

    def _queue(self, reference_edges):
        if reference_edges is None:
            return
        edges = [float(t) for t in np.asarray(reference_edges, dtype=float).ravel()]
        if not all(math.isfinite(t) for t in edges):
            raise ValueError("reference_edges must be finite times")
        if any(b < a for a, b in zip(edges, edges[1:])):
            raise ValueError("reference_edges must be sorted")
        if edges and edges[0] < self.time_s:
            raise ValueError(f"reference edge at {edges[0]:.6g} s lies before the model time {self.time_s:.6g} s")
        if edges and edges[0] <= self._last_edge:
            raise ValueError(f"reference edge at {edges[0]:.6g} s was already given or lies before one that was")
        self._pending.extend(edges)
        if edges:
            self._last_edge = edges[-1]

    def _reference_edge(self, time):
        if self.running:
            frequency = self.frequency_hz()
            fraction = self.cycles - round(self.cycles)
            self.edges.append((time, -fraction / frequency))

            # Start the pump pulse, clipped so it never opens before the sample
            if self.sspd_en and not self.preset:
                charge = self.charge_c(TWO_PI * ((-self.cycles) % 1.0))
                centre = time + self.delay_s
                start = max(time, centre - 0.5 * self.pulse_s)
                stop = 2 * centre - start
                self._pulses.append((start, stop, charge / (stop - start)))

        # Step the PFD
        if self.pfd_state < 0:
            self.pfd_state = 0
        elif self.pfd_state == 0:
            self._start_pfd(+1, time)

    def _divider_edge(self, time):
        if self.pfd_state > 0:
            self.pfd_state = 0
        elif self.pfd_state == 0:
            self._start_pfd(-1, time)

    def _start_pfd(self, state, time):
        self.pfd_state = state
        self._pfd_since = time
        self._pfd_flagged = False

    def _helper_on(self, time):
        """True while a helper pulse has passed its dead zone by the busy threshold."""
        state = self.pfd_state
        return (self.fll_en and state != 0
                and time >= self._pfd_since + self.dead_zones_s[state] + self.busy_thresholds_s[state])

    def _events_at(self, time):
        pending = self._pending
        while pending and pending[0] <= time:
            self._reference_edge(pending.popleft())
        if self._pulses:
            self._pulses = [pulse for pulse in self._pulses if pulse[1] > time]
        if not self._pfd_flagged and self._helper_on(time):
            self._pfd_flagged = True
            self.fll_busy = True
            self.busy_pulses.append((time, self.pfd_state))

    def _current(self, time):
        """Current into vctrl just after time, and the next time it can change."""
        current = 0.0
        change = math.inf
        for start, stop, amps in self._pulses:
            if start <= time:
                current += amps
                change = min(change, stop)
            else:
                change = min(change, start)
        if self.fll_en and self.pfd_state != 0:
            on = self._pfd_since + self.dead_zones_s[self.pfd_state]
            if time >= on:
                current += self.pfd_state * self.helper_current_a
            else:
                change = min(change, on)
            flagged = on + self.busy_thresholds_s[self.pfd_state]
            if not self._pfd_flagged and time < flagged:
                change = min(change, flagged)
        return current, change

    def _controls(self):
        if self.band != int(self.band) or not 0 <= self.band < BANDS:
            raise ValueError(f"band must be an integer 0..{BANDS - 1}, got {self.band!r}")
        if self.trim != int(self.trim) or not 0 <= self.trim < TRIM_CODES:
            raise ValueError(f"trim must be an integer 0..{TRIM_CODES - 1}, got {self.trim!r}")

        # Clear the busy flag on a rising fll_clr; a gated pulse still high sets it again
        if self.fll_clr and not self._last_clr:
            self.fll_busy = self._helper_on(self.time_s)
        self._last_clr = bool(self.fll_clr)

        if not self.running:
            self._running_since = None
            self.rf_good = False
        elif self._running_since is None:
            self._running_since = self.time_s
        if self.preset:
            self.vctrl_v = self.vc1_v = self.vmid_v

    def _window(self):
        v, hysteresis = self.vctrl_v, self.hysteresis_v
        if self.drift_low:
            self.drift_low = v < self.window_low_v + hysteresis
        else:
            self.drift_low = v < self.window_low_v - hysteresis
        if self.drift_high:
            self.drift_high = v > self.window_high_v - hysteresis
        else:
            self.drift_high = v > self.window_high_v + hysteresis

    def _crossing(self, time, h, current, target, end_cycles):
        """Time and state at which the cycle count reaches target inside (time, time + h]."""
        start_cycles = self.cycles
        span = end_cycles - start_cycles
        dt = h * (target - start_cycles) / span if span > 0 else 0.0
        state = self._step(dt, current)

        # Refine by Newton steps on the exact state
        for _ in range(4):
            miss = target - (start_cycles + state[2])
            if abs(miss) < 1e-9:
                break
            dt = min(max(dt + miss / self.frequency_hz(self.band, state[0]), 0.0), h)
            state = self._step(dt, current)
        return dt, state

    # Stepping

    def advance(self, until_s, reference_edges=()):
        """Step to until_s; return the times at which cnt_clk toggles."""
        until = float(until_s)
        if until < self.time_s:
            raise ValueError(f"advance to {until:.6g} s lies before the model time {self.time_s:.6g} s")
        self._queue(reference_edges)
        self._controls()
        toggles = []

        while True:
            time = self.time_s
            self._events_at(time)
            if time >= until:
                break

            # Find the end of this interval
            while self._grid_index * self.grid_s <= time:
                self._grid_index += 1
            end = min(until, self._grid_index * self.grid_s)
            if self._pending:
                end = min(end, self._pending[0])
            current, change = self._current(time)
            end = min(end, change)
            h = end - time

            # Cut the interval at a divider edge
            v2, v1, gained = self._step(h, current)
            divided = self.running and self.cycles + gained >= self._next_divide
            if divided:
                h, (v2, v1, gained) = self._crossing(time, h, current, self._next_divide, self.cycles + gained)
                end = time + h

            # Note the count clock's toggles
            end_cycles = self.cycles + gained
            while self.running and end_cycles >= self._next_count:
                share = (self._next_count - self.cycles) / gained if gained > 0 else 1.0
                toggles.append(time + h * min(max(share, 0.0), 1.0))
                self._next_count += COUNT_HALF_PERIOD

            # Hold both filter nodes within the pumps' output range
            low, high = self.rails_v
            self.vctrl_v, self.vc1_v = min(max(v2, low), high), min(max(v1, low), high)
            self.cycles = end_cycles
            self.time_s = end
            if divided:
                self._next_divide += RATIO
                self._divider_edge(end)
            self._window()

        if self.running and self.time_s - self._running_since >= self.rf_good_s:
            self.rf_good = True
        return toggles


def run_step(params, start_error_s, vctrl, cycles, vc1=None, anchor=None, trim=TRIM_RESET):
    """Phase error at each of cycles reference edges, every reference period from t = 0.

    The loop starts in the lock band with the detector on and the helper off.
    anchor, when given, is (vctrl_v, phase_rad) for Loop.anchor.
    """
    cycles = int(cycles)
    if cycles < 1:
        raise ValueError(f"cycles must be at least 1, got {cycles}")
    f0 = RATIO * FREF_HZ
    loop = Loop(params, band=int(parameters.number(params, "lock_band")), vctrl=vctrl, vc1=vc1,
                phase_rad=TWO_PI * f0 * float(start_error_s), trim=trim)
    if anchor is not None:
        loop.anchor(*anchor)
    loop.sspd_en = True
    period = 1 / FREF_HZ
    loop.advance(cycles * period, [k * period for k in range(cycles)])
    errors = np.array([error for _, error in loop.edges])
    if errors.size != cycles:
        raise RuntimeError(f"the model saw {errors.size} reference edges, {cycles} expected")
    return errors


def lock_vctrl(loop, band=None):
    """vctrl at which the band runs at RATIO * FREF_HZ, by Newton steps on the curve."""
    band = loop.band if band is None else band
    target = loop.f0_hz
    v = loop.curve.knots[len(loop.curve.knots) // 2]
    # 1 mHz: at 8 GHz a float resolves about 2 uHz, so a tighter test can cycle for ever
    for _ in range(50):
        miss = target - loop.frequency_hz(band, v)
        if abs(miss) < 1e-3:
            return v
        slope = loop.curve.slope(v)
        if slope <= 0:
            break
        v += miss / slope
    raise ValueError(f"no vctrl puts band {band} at {target:.6g} Hz")


def slow_mode_vc1(params, start_error_s, vctrl, anchor=None, trim=TRIM_RESET):
    """vc1 that leaves the step with no share of the loop's slowest mode.

    The one-reference-cycle map of (phase, vctrl, vc1) about the lock point is
    taken by central differences of the stepping itself, and vc1 is chosen so
    that the start state is orthogonal to the slowest mode's left eigenvector.
    """
    f0 = RATIO * FREF_HZ
    band = int(parameters.number(params, "lock_band"))
    period = 1 / FREF_HZ

    def make(state):
        loop = Loop(params, band=band, vctrl=state[1], vc1=state[2], phase_rad=state[0], trim=trim)
        if anchor is not None:
            loop.anchor(*anchor)
        return loop

    def one_cycle(state):
        loop = make(state)
        loop.sspd_en = True
        loop.advance(period, [0.0])
        return np.array([loop.phase_rad, loop.vctrl_v, loop.vc1_v])

    # Find the lock point
    probe = make((0.0, float(vctrl), float(vctrl)))
    locked_v = lock_vctrl(probe)
    locked_phase = probe.lock_phase_rad + probe.q_shift_rad
    centre = np.array([locked_phase, locked_v, locked_v])

    # Linearise one cycle
    steps = np.array([1e-4, 1e-6, 1e-6])
    columns = []
    for index, step in enumerate(steps):
        offset = np.zeros(3)
        offset[index] = step
        columns.append((one_cycle(centre + offset) - one_cycle(centre - offset)) / (2 * step))
    matrix = np.column_stack(columns)

    # Take the slowest mode's left eigenvector
    values, vectors = np.linalg.eig(matrix.T)
    slowest = int(np.argmax(np.abs(values)))
    if abs(values[slowest].imag) > 1e-12:
        raise ValueError("the slowest mode is oscillatory, so one node cannot cancel it")
    left = vectors[:, slowest].real
    if abs(left[2]) < 1e-12 * np.max(np.abs(left)):
        raise ValueError("vc1 does not reach the slowest mode")

    start_phase = TWO_PI * f0 * float(start_error_s)
    moved = left[0] * (start_phase - centre[0]) + left[1] * (float(vctrl) - locked_v)
    return locked_v - moved / left[2]


def settled_after(errors, final_s, band_s):
    """Edges before the error stays within band_s of final_s; None if the last edge is outside."""
    offsets = np.abs(np.asarray(errors, dtype=float) - float(final_s))
    if offsets.size == 0:
        raise ValueError("no phase errors given")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("phase errors hold NaN or infinite values")
    outside = np.flatnonzero(offsets > float(band_s))
    if outside.size and outside[-1] == offsets.size - 1:
        return None
    return int(outside[-1]) + 1 if outside.size else 0
