"""Tuning range of the 16 bands"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import oscillator

WINDOW = (0.35, 0.85)
MIDDLE = 0.6
BANDS = range(16)
WORKERS = 1


def overlap_pct(low, high):
    """Least common range of neighbouring bands, as a share of the smaller span."""
    shares = []
    for band in range(len(low) - 1):
        common = min(high[band], high[band + 1]) - max(low[band], low[band + 1])
        span = min(high[band] - low[band], high[band + 1] - low[band + 1])
        shares.append(100.0 * common / span)
    return min(shares)


def main():
    if not os.environ.get("SIGNOFF_HEADER") or not os.environ.get("SIGNOFF_NETLIST"):
        raise RuntimeError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's files")
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    corner = os.environ.get("SIGNOFF_CORNER", "typ")
    print("tuning: corner %s, %d bands at vctrl %.2f and %.2f V"
          % (corner, len(BANDS), WINDOW[0], WINDOW[1]), flush=True)

    # Run the bands two at a time
    def run(band):
        frequencies, amplitudes = oscillator.measure_frequency(
            header, netlist, os.path.join(workdir, "band%02d" % band), band, WINDOW)
        print("band %2d: %.4f to %.4f GHz, amplitude %.3f to %.3f V"
              % (band, frequencies[0] / 1e9, frequencies[1] / 1e9,
                 amplitudes.min(), amplitudes.max()), flush=True)
        return frequencies, amplitudes

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, BANDS))
    low = np.array([frequencies[0] for frequencies, _ in results])
    high = np.array([frequencies[1] for frequencies, _ in results])
    amplitude = np.array([amplitudes.min() for _, amplitudes in results])

    # Measure the gain in the band nearest 8 GHz at mid-window
    middle = 0.5 * (low + high)
    lock_band = int(np.argmin(abs(middle - 8.0e9)))
    points = [MIDDLE - 0.05, MIDDLE + 0.05]
    near, _ = oscillator.measure_frequency(header, netlist, os.path.join(workdir, "kv"),
                                           lock_band, points)
    kv = (near[1] - near[0]) / (points[1] - points[0])
    curve_v = [WINDOW[0]] + points + [WINDOW[1]]
    curve_hz = [low[lock_band]] + list(near) + [high[lock_band]]
    inside = np.all(np.diff(curve_hz) > 0) and curve_hz[0] <= 8.0e9 <= curve_hz[-1]
    vctrl_8g = float(np.interp(8.0e9, curve_hz, curve_v)) if inside else float("nan")

    # Measure the local gain at both window ends and mid-window in every band holding 8 GHz
    holding = [band for band in BANDS if low[band] <= 8.0e9 <= high[band]]
    local = [WINDOW[0] + 0.05, MIDDLE - 0.05, MIDDLE + 0.05, WINDOW[1] - 0.05]

    def slopes(band):
        found, _ = oscillator.measure_frequency(header, netlist, os.path.join(workdir, "local%02d" % band), band, local)
        ends = (found[0] - low[band], found[2] - found[1], high[band] - found[3])
        return [value / 0.05 if index != 1 else value / 0.1 for index, value in enumerate(ends)], found

    with ThreadPoolExecutor(WORKERS) as pool:
        measured = list(pool.map(slopes, holding))
    gains = np.array([slope for slope, _ in measured])
    for band, (low_end, mid, high_end) in zip(holding, gains):
        print("band %2d holds 8 GHz: Kv %.0f, %.0f, %.0f MHz/V at the low end, middle and high end"
              % (band, low_end / 1e6, mid / 1e6, high_end / 1e6), flush=True)

    # Keep the table for the plot
    with open(os.path.join(workdir, "tuning.csv"), "w") as table:
        table.write("band,vctrl_v,frequency_hz,amplitude_v\n")
        for band, (frequencies, amplitudes) in zip(BANDS, results):
            for vctrl, frequency, swing in zip(WINDOW, frequencies, amplitudes):
                table.write("%d,%.3f,%.6e,%.4f\n" % (band, vctrl, frequency, swing))
        for vctrl, frequency in zip(points, near):
            table.write("%d,%.3f,%.6e,\n" % (lock_band, vctrl, frequency))
        for band, (_, found) in zip(holding, measured):
            for vctrl, frequency in zip(local, found):
                table.write("%d,%.3f,%.6e,\n" % (band, vctrl, frequency))

    print("low_ghz = %.4f" % (low.min() / 1e9))
    print("high_ghz = %.4f" % (high.max() / 1e9))
    print("overlap_pct = %.2f" % overlap_pct(low, high))
    print("kv_mhz_per_v = %.1f" % (kv / 1e6))
    print("step_mhz = %.1f" % (np.mean(np.diff(middle)) / 1e6))
    print("span_mhz = %.1f" % (np.mean(high - low) / 1e6))
    print("lock_band = %d" % lock_band)
    if np.isfinite(vctrl_8g):
        print("lock_vctrl_v = %.3f" % vctrl_8g)
    print("amplitude_min_v = %.3f" % amplitude.min())
    if len(holding):
        print("kv_low_end_mhz_per_v = %.1f" % (gains[:, 0].min() / 1e6))
        print("kv_high_end_mhz_per_v = %.1f" % (gains[:, 2].min() / 1e6))
        print("kv_least_mhz_per_v = %.1f" % (gains.min() / 1e6))
        print("kv_most_mhz_per_v = %.1f" % (gains.max() / 1e6))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError) as error:
        print("tuning failed: %s" % error, file=sys.stderr)
        sys.exit(1)
