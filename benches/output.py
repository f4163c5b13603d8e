#!/usr/bin/env python3
# clk_out in both output modes: the oscillator with its real loads at the lock band
#
# The oscillator runs on its regulator with the coil, the core, the bank, the sampler's
# followers, the first divider stage and the buffer into 150 fF a side, once with
# out_div2 low (8.0 GHz on clk_out) and once with it high (4.0 GHz), at the lock band and
# the same vctrl. Both runs start the same way, so the oscillator's slow settling is common
# to both and drops out of their frequency difference.
#
# Figures:
#   swing8_vpk, swing4_vpk   differential peak of clk_out over the window, in each mode
#   subharmonic8_dbc         the 4 GHz part of clk_out in 8 GHz mode over the carrier, from
#                            a whole number of 4 GHz cycles of the tank
#   duty4_pct                share of the 4 GHz period with clk_out_p above clk_out_n, from
#                            the differential zero crossings, averaged over the window
#   mode_step_hz             the tank's frequency in 4 GHz mode less that in 8 GHz mode, as
#                            a magnitude
#
# A mismatch sample (the kit's mismatch models in the header) judges only duty4_pct, the
# figure of row out4_duty_mismatch: it runs the 4 GHz mode's deck alone, with a shorter
# settle, at the lock point that the nominal typical run found, and skips the band search.
# The sample's own tank then runs a few MHz from 8.0 GHz, which moves no edge's share of
# the period.

import math
import pathlib
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import characterise  # noqa: E402
import measure  # noqa: E402
import soa  # noqa: E402
import spice  # noqa: E402

# Both runs settle for 20 ns, which takes the regulator and the divider's start past
# their transients, and are judged over the next 8 ns: 64 tank cycles, 32 at 4 GHz.
SETTLE = 20e-9
WINDOW = 8e-9

# Mismatch samples: the lock point of the nominal typical run (signoff sim signoff/pll.toml
# output --corner typ, band = 9 and vctrl_v = 0.6000), and 12 ns of settling. Over 8 ns
# from 12 ns that run's duty cycle reads 50.891 %, against 50.913 % from 20 ns.
SAMPLE_BAND = 9
SAMPLE_VCTRL = 0.6
SAMPLE_SETTLE = 12e-9

# Points a tank cycle for the sub-harmonic's transform
RESAMPLE = 64

SAVED = ["v(clk_p)", "v(clk_n)"]


class BenchFailed(RuntimeError):
    pass


def mode_run(folder, header, netlist, band, vctrl, out_div2, settle=SETTLE):
    """One oscillator run in one output mode; returns its waveforms."""
    name = f"mode{4 if out_div2 else 8}"
    stop = settle + WINDOW + 0.1e-9
    deck, saved = characterise.oscillator_deck(header, netlist, band, vctrl, stop, f"{name}.txt",
                                               out_div2=out_div2, extra_saved=SAVED)
    spice.run(deck, folder, name)
    data = measure.read_wrdata(pathlib.Path(folder) / f"{name}.txt", saved)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BenchFailed(f"{name}: the run ends at {data['time'][-1] * 1e9:.3f} ns")
    return data


def window_of(time, tank, cycles_per_window, settle=SETTLE):
    """Start and stop of the largest whole number of cycles_per_window tank cycles in the window."""
    crossings = measure.rising_crossings(time, tank)
    crossings = crossings[(crossings >= settle) & (crossings <= settle + WINDOW)]
    whole = (crossings.size - 1) // cycles_per_window * cycles_per_window
    if whole < 4 * cycles_per_window:
        raise BenchFailed(f"only {crossings.size} tank crossings in the window; the oscillator did not run")
    return crossings, crossings[0], crossings[whole]


def tank_frequency(time, tank, settle=SETTLE):
    crossings, start, stop = window_of(time, tank, 1, settle)
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def swing(time, signal, start, stop):
    keep = (time >= start) & (time <= stop)
    return float(np.ptp(signal[keep]) / 2)


def subharmonic_dbc(time, signal, tank):
    """The component at half the tank's frequency over the carrier, in dB, over whole 4 GHz cycles."""
    crossings, start, stop = window_of(time, tank, 2)
    tank_cycles = int(round((stop - start) * (crossings.size - 1) / (crossings[-1] - crossings[0])))
    points = tank_cycles * RESAMPLE
    grid = start + (stop - start) * np.arange(points) / points
    spectrum = np.fft.rfft(np.interp(grid, time, signal))
    half, carrier = abs(spectrum[tank_cycles // 2]), abs(spectrum[tank_cycles])
    if carrier <= 0:
        raise BenchFailed("clk_out carries no 8 GHz in 8 GHz mode")
    return 20 * math.log10(max(half, 1e-30) / carrier)


def duty_pct(time, signal, start, stop):
    """Mean high time over mean period, from the rising and falling zero crossings in [start, stop]."""
    rises = measure.rising_crossings(time, signal)
    falls = measure.falling_crossings(time, signal)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 3:
        raise BenchFailed(f"clk_out crosses zero rising {rises.size} times in 4 GHz mode")
    periods = np.diff(rises)
    odd = periods[np.abs(periods / np.median(periods) - 1) > 0.2]
    if odd.size:
        raise BenchFailed(f"clk_out in 4 GHz mode has a period of {odd[0] * 1e12:.1f} ps against a median of "
                          f"{np.median(periods) * 1e12:.1f} ps: it rises more than once a cycle")
    highs = []
    for first, second in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < second)]
        if inside.size != 1:
            raise BenchFailed(f"clk_out in 4 GHz mode falls {inside.size} times in the period from "
                              f"{first * 1e9:.4f} ns")
        highs.append(inside[0] - first)
    return 100 * float(np.mean(highs)) / float(np.mean(np.diff(rises)))


def common_mode(time, data, start, stop):
    keep = (time >= start) & (time <= stop)
    return float(np.mean((data["v(clk_p)"][keep] + data["v(clk_n)"][keep]) / 2))


def is_sample(header):
    return re.search(r"_mismatch\b", pathlib.Path(header).read_text()) is not None


def run(folder):
    header, netlist = spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST")
    folder.mkdir(parents=True, exist_ok=True)
    sample = is_sample(header)
    if sample:
        band, vctrl, settle, modes = SAMPLE_BAND, SAMPLE_VCTRL, SAMPLE_SETTLE, (1,)
        print(f"output: mismatch sample at the nominal lock point, band {band} and vctrl {vctrl:.4f} V",
              flush=True)
    else:
        band, vctrl = soa.lock_estimate(folder, header, netlist)
        settle, modes = SETTLE, (0, 1)
        print(f"output: lock band {band}, vctrl {vctrl:.4f} V", flush=True)
    with ThreadPoolExecutor(len(modes)) as pool:
        runs = dict(zip(modes, pool.map(lambda mode: mode_run(folder, header, netlist, band, vctrl, mode, settle),
                                        modes)))

    figures = {}
    failures = []
    for mode, data in runs.items():
        time = data["time"]
        tank = data["v(tank_p)"] - data["v(tank_n)"]
        clk = data["v(clk_p)"] - data["v(clk_n)"]
        _, start, stop = window_of(time, tank, 2, settle)
        label = "4" if mode else "8"
        figures[f"tank_swing{label}_v"] = swing(time, tank, start, stop)
        figures[f"tank{label}_ghz"] = tank_frequency(time, tank, settle) / 1e9
        figures[f"common{label}_v"] = common_mode(time, data, start, stop)
        figures[f"vdd_rf{label}_v"] = float(np.mean(data["v(vdd_rf)"][(time >= start) & (time <= stop)]))
        if mode:
            # A duty cycle that cannot be read is left unprinted, so that its rows fail as
            # not measured while the other figures still judge theirs
            try:
                figures["duty4_pct"] = duty_pct(time, clk, start, stop)
            except BenchFailed as error:
                failures.append(str(error))
            if not sample:
                figures["swing4_vpk"] = swing(time, clk, start, stop)
        else:
            figures["swing8_vpk"] = swing(time, clk, start, stop)
            figures["subharmonic8_dbc"] = subharmonic_dbc(time, clk, tank)
    if not sample:
        figures["mode_step_hz"] = abs(figures["tank4_ghz"] - figures["tank8_ghz"]) * 1e9
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}" if name.startswith("tank") and name.endswith("ghz") else f"{name} = {value:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    for failure in failures:
        print(f"output: duty4_pct not measured: {failure}", file=sys.stderr)


def main():
    try:
        run(pathlib.Path(spice.setting("SIGNOFF_DIR")))
    except (BenchFailed, characterise.MeasurementFailed, soa.BenchFailed, spice.SimulationFailed,
            ValueError, RuntimeError, OSError) as error:
        print(f"output: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
