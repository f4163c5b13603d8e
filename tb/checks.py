# Logic bench measurements

import math

TARGET_COUNT = 256
SEARCH_BITS = 4


def wrap(value, period):
    """value folded into [-period/2, period/2)."""
    return (value + 0.5 * period) % period - 0.5 * period


def settling_time_s(edges, start_s, lock_error_s, period_s, band_s=5e-12, settled_s=2e-6):
    """Time from start_s until the phase error stays within band_s of the lock point.

    edges holds (time_s, phase_error_s) for every reference edge. The answer is
    the first edge after the last one outside the band, and the run must stay
    inside for settled_s after it.
    """
    if not edges:
        raise ValueError("no reference edges were recorded")
    times = [time for time, _ in edges]
    if any(b < a for a, b in zip(times, times[1:])):
        raise ValueError("reference edges are not in time order")
    if times[-1] <= start_s:
        raise ValueError("no reference edge after the start time")

    # Find the last edge outside the band
    last_outside = None
    for index, (time, error) in enumerate(edges):
        if time < start_s:
            continue
        if abs(wrap(error - lock_error_s, period_s)) > band_s:
            last_outside = index
    if last_outside is None:
        settle = next(time for time in times if time >= start_s)
    elif last_outside + 1 >= len(edges):
        raise ValueError("the phase error is outside the band at the last edge")
    else:
        settle = times[last_outside + 1]

    if times[-1] - settle < settled_s:
        raise ValueError(f"the phase error stayed inside the band for only {(times[-1] - settle) * 1e6:.2f} us "
                         f"of the {settled_s * 1e6:.2f} us needed")
    return settle - start_s


def window_count(frequency_hz, fref_hz):
    """div/4 edges over 256 clk_reg cycles for an oscillator at frequency_hz."""
    return TARGET_COUNT * frequency_hz / (32 * fref_hz)


def count_readings(frequency_hz, fref_hz):
    """The counts that a window can read: the floor and the ceiling of the true count."""
    count = window_count(frequency_hz, fref_hz)
    return sorted({math.floor(count), math.ceil(count)})


def search_outcomes(frequency_at_band, fref_hz):
    """Bands the sequencer's search can end on, each with whether it is the only one.

    A trial bit is dropped when the count reads 256 or more. The search then keeps
    whichever of its last trial kept (band b) and last trial dropped (band b + 1)
    read nearer 256, the lower on a tie, and counts band 0 once more when it ends
    there. Each count reads the floor or the ceiling of its true value, and every
    reading is followed.
    """
    outcomes = set()

    def finish(band, kept, dropped):
        if band < 15 and dropped is not None and abs(dropped - TARGET_COUNT) < abs(kept - TARGET_COUNT):
            band += 1
        outcomes.add(band)

    def decide(band, bit, kept, dropped):
        if bit < 0:
            if band == 0:
                for count in count_readings(frequency_at_band(0), fref_hz):
                    finish(0, count, dropped)
            else:
                finish(band, kept, dropped)
            return
        trial = band | (1 << bit)
        for count in count_readings(frequency_at_band(trial), fref_hz):
            if count >= TARGET_COUNT:
                decide(band, bit - 1, kept, count)
            else:
                decide(trial, bit - 1, count, dropped)

    decide(0, SEARCH_BITS - 1, None, None)
    return {band: len(outcomes) == 1 for band in outcomes}


def solve_voltage(frequency_at_v, target_hz, low_v, high_v, tolerance_v=1e-6):
    """vctrl in [low_v, high_v] at which a rising curve reaches target_hz, or None."""
    if not frequency_at_v(low_v) <= target_hz <= frequency_at_v(high_v):
        return None
    while high_v - low_v > tolerance_v:
        middle = 0.5 * (low_v + high_v)
        if frequency_at_v(middle) < target_hz:
            low_v = middle
        else:
            high_v = middle
    return 0.5 * (low_v + high_v)


def offband_references(frequency_hz, vmid_v, window, reach, fref_hz, search_offset_hz=0.0, span=0.06, steps=1200,
                       margin_v=0.03, spacing=5e-4, count=6):
    """References near fref_hz at which the search can end one band below the band that locks.

    frequency_hz(band, vctrl) is the oscillator curve, window = (low, high) the
    comparator's thresholds and reach = (low, high) the range over which the
    oscillator still tunes. The search counts the curve shifted by
    search_offset_hz. On the searched band the lock voltage lies above the
    window by margin_v, or out of reach, and on the next band inside the window
    by margin_v. Returns up to count (fref_hz, searched_band, certain) at least
    spacing apart, those whose search is certain first, then the nearest.
    """
    low, high = window
    found = []
    for index in range(steps + 1):
        fref = fref_hz * (1 - span + 2 * span * index / steps)
        target = 32 * fref
        counted = lambda b: frequency_hz(b, vmid_v) + search_offset_hz  # noqa: E731
        for band, certain in search_outcomes(counted, fref).items():
            if band >= 15:
                continue
            searched = solve_voltage(lambda v: frequency_hz(band, v), target, reach[0], reach[1])
            if searched is not None and searched < high + margin_v:
                continue
            mended = solve_voltage(lambda v: frequency_hz(band + 1, v), target, low + margin_v, high - margin_v)
            if mended is not None:
                found.append((fref, band, certain))

    found.sort(key=lambda item: (not item[2], abs(item[0] - fref_hz)))
    chosen = []
    for item in found:
        if all(abs(item[0] - other[0]) >= spacing * fref_hz for other in chosen):
            chosen.append(item)
        if len(chosen) == count:
            break
    return chosen


class BusyFlag:
    """The helper's sticky flag: set by a pulse, cleared on a rising fll_clr, set wins."""

    def __init__(self):
        self.value = False
        self.clear_last = False

    def step(self, clear, pulse):
        rising = clear and not self.clear_last
        self.clear_last = clear
        if pulse:
            self.value = True
        elif rising:
            self.value = False
        return self.value


def cnt_periods(toggle_times):
    """Mean cnt_clk period from a list of toggle times."""
    if len(toggle_times) < 3:
        raise ValueError("too few cnt_clk toggles to measure its period")
    return 2 * (toggle_times[-1] - toggle_times[0]) / (len(toggle_times) - 1)

