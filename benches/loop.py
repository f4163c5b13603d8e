#!/usr/bin/env python3
# Whole-loop lock run

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import measure  # noqa: E402
import oscillator  # noqa: E402

FREF = 250e6
RATIO = 32
TARGET = RATIO * FREF
TREF = 1 / FREF
HOLD_CYCLES = 16
START_OFFSET = 25e-12
PROBE_CYCLES = 8
STEP_CEILING = 2.5e-12
# The reference stays low for 50 ns while the oscillator's tail mirror and the regulator
# settle, because the free-running frequency still falls by about 0.3 MHz/ns at 12 ns.
QUIET = 50e-9
SETTLED = 40e-9
TRIM_RESET = 4
DRIVER_OHMS = 1000
VMID = 0.6


class RunFailed(RuntimeError):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RunFailed(f"{name} is not set; run this through signoff sim or signoff run")
    return value


def ngspice(deck, folder, name):
    """Run one deck and fail loudly on anything that voids it."""
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|no such vector", line)]
    if done.returncode != 0 or bad:
        reason = bad[0].strip() if bad else f"exit code {done.returncode}"
        raise RunFailed(f"ngspice failed on {path}: {reason} (log {log})")
    return log


def sequencer_sources(band, vdd_name="{vdd}"):
    """The sequencer's outputs held at the tracking state, each through a driver's resistance."""
    levels = {"bias_en": 1, "filt_short": 0, "fll_en": 0, "fll_clr": 0, "sspd_en": 1, "preset": 0}
    levels |= {f"b{bit}": band >> bit & 1 for bit in range(4)}
    levels |= {f"trim{bit}": TRIM_RESET >> bit & 1 for bit in range(3)}
    lines = []
    for name, level in levels.items():
        lines.append(f"vs_{name} s_{name} 0 dc {vdd_name if level else 0}")
        lines.append(f"rs_{name} s_{name} {name} {DRIVER_OHMS}")
    return "\n".join(lines)


PORTS = ("vdd33 vdd 0 vdd_rf ref_in clk_out_p clk_out_n clk_reg cnt_clk bias_en filt_short b0 b1 b2 b3 "
         "fll_en fll_clr sspd_en preset trim0 trim1 trim2 rf_good fll_busy drift_lo drift_hi")

SAVED = ["v(xpll.tank_p)", "v(xpll.tank_n)", "v(ref_in)", "v(xpll.vctrl)", "v(xpll.hold_p)", "v(xpll.hold_n)",
         "v(vdd)", "i(vdd)", "v(vdd33)", "i(vdd33)", "v(vdd_rf)"]


def pass_devices():
    """Current probes of the regulator's pass devices (drain on vdd33, source on vdd_rf)."""
    text = (ROOT / "circuits" / "ldo.spice").read_text()
    names = re.findall(r"(?im)^(x\S+)\s+vdd33\s+\S+\s+vdd_rf\s+\S+\s+sg13_hv_nmos\b", text)
    if not names:
        raise RunFailed("circuits/ldo.spice has no sg13_hv_nmos from vdd33 to vdd_rf to probe")
    return [f"@n.xpll.xldo.{name.lower()}.nsg13_hv_nmos[ids]" for name in names]


def deck(header, netlist, band, vctrl, reference, stop, data):
    saved = SAVED + pass_devices()
    return f"""Whole-loop lock run
.include "{header}"
.include "{netlist}"
.include "{ROOT / 'circuits' / 'pll.spice'}"

* supplies
vdd33 vdd33 0 dc {{vdd33}}
vdd vdd 0 dc {{vdd}}

* reference through 50 Ohm with 30 ps edges
vref ref_src 0 {reference}
rref ref_src ref_in 50

* sequencer at its tracking state
{sequencer_sources(band)}

xpll {PORTS} pll

* loads: ADC clock-tree driver and the sequencer's inputs
xload_p clk_out_p 0 cap_cmim w=10u l=10u
xload_n clk_out_n 0 cap_cmim w=10u l=10u
xload_reg clk_reg 0 cparasitic c=5f
xload_cnt cnt_clk 0 cparasitic c=5f
xload_good rf_good 0 cparasitic c=3f
xload_busy fll_busy 0 cparasitic c=3f
xload_lo drift_lo 0 cparasitic c=3f
xload_hi drift_hi 0 cparasitic c=3f

.ic v(xpll.vctrl)={vctrl:.6f}

* Kick the tank with one 80 fC differential pulse, so that every run starts the same
* way. A .ic on the tank would hold vdd_rf through the coil and leave the regulator's
* pass device off at the operating point.
istart xpll.tank_n xpll.tank_p pulse(0 2m 0 20p 20p 40p 1)

* A 1 GOhm shunt on every node lets the operating point converge, because the
* logic's capacitor-only nodes leave the DC matrix singular. It leaks 0.6 nA
* from vctrl, a static phase error of about 10 fs.
.options method=trap klu rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(saved)}
tran 1p {stop:.6g} 0 {STEP_CEILING:.3g}
wrdata {data} {' '.join(saved)}
rusage totaltime traniter trantime
.endc
.end
"""


def pulse(first_edge, periods):
    return f"pulse(0 {{vdd}} {first_edge:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF if periods > 1 else 1:.6g})"


def lock_point(header, netlist, folder, band):
    """Band and control voltage for 8.0 GHz, from the oscillator's own gain at this corner."""
    vctrl = VMID
    low, high = vctrl - 0.05, vctrl + 0.05
    result = oscillator.measure_frequency(header, netlist, folder / "kv", band, [low, high])
    kv = (result["frequency"][1] - result["frequency"][0]) / (high - low)
    if kv <= 0:
        raise RunFailed(f"the oscillator's gain is {kv:.4g} Hz/V in band {band}: it must rise with vctrl")
    middle = (result["frequency"][0] + result["frequency"][1]) / 2
    vlock = vctrl + (TARGET - middle) / kv
    print(f"band {band}: {middle / 1e9:.4f} GHz at {vctrl} V, Kv {kv / 1e6:.1f} MHz/V, lock at {vlock:.4f} V", flush=True)
    return kv, vlock


def choose_band(header, netlist, folder):
    """Walk from the middle band to the one whose 8.0 GHz point is nearest the middle of the window."""
    band, seen = 8, {}
    while band not in seen:
        seen[band] = oscillator.measure_frequency(header, netlist, folder / f"band{band}", band, [VMID])["frequency"][0]
        print(f"band {band}: {seen[band] / 1e9:.4f} GHz at {VMID} V", flush=True)
        step = -1 if seen[band] > TARGET else 1
        if not 0 <= band + step <= 15:
            break
        nearer = band + step
        if nearer in seen or abs(seen[band] - TARGET) < 40e6:
            break
        band = nearer
    return min(seen, key=lambda code: abs(seen[code] - TARGET))


def differential(data, positive, negative):
    return data[positive] - data[negative]


def sampling_preset(header, netlist, folder, band, vctrl, kv):
    """Correct the preset from the whole deck's frequency while the detector samples.

    The reference stays low for QUIET and then runs PROBE_CYCLES cycles with the loop
    closed. In each reference cycle the oscillator's mean frequency, less Kv times the
    control voltage's mean departure from the preset, is the frequency at the preset
    while the detector samples. That sits a few MHz below the free-running frequency, and
    a preset that far off would leave the lock run's integrator still moving at its end.
    """
    data_path = folder / "preset.data"
    stop = QUIET + PROBE_CYCLES * TREF + 0.2e-9
    ngspice(deck(header, netlist, band, vctrl, pulse(QUIET, PROBE_CYCLES + 1), stop, data_path.name), folder, "preset")
    data = measure.read_wrdata(data_path, ["v(xpll.tank_p)", "v(xpll.tank_n)", "v(ref_in)", "v(xpll.vctrl)", "v(vdd)"])
    time = data["time"]
    tank = differential(data, "v(xpll.tank_p)", "v(xpll.tank_n)")
    free = measure.frequency_hz(time, tank, SETTLED, QUIET)
    edges = measure.rising_crossings(time, data["v(ref_in)"], float(data["v(vdd)"][-1]) / 2)
    if len(edges) < PROBE_CYCLES:
        raise RunFailed(f"the preset run shows {len(edges)} reference edges, not {PROBE_CYCLES + 1}")

    # frequency at the preset, one estimate a reference cycle after the first
    estimates = []
    for start, stop in zip(edges[1:-1], edges[2:]):
        inside = (time >= start) & (time <= stop)
        control = np.trapezoid(data["v(xpll.vctrl)"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
        estimates.append(measure.frequency_hz(time, tank, start, stop) - kv * (control - vctrl))
    sampling = float(np.mean(estimates))
    corrected = vctrl + (TARGET - sampling) / kv
    print(f"whole loop at {vctrl:.4f} V: {free / 1e9:.6f} GHz free, {sampling / 1e9:.6f} GHz sampling "
          f"(spread {np.ptp(estimates) / 1e3:.0f} kHz); preset moved to {corrected:.4f} V", flush=True)
    return corrected


def start_edge(header, netlist, folder, band, vlock):
    """Place the first reference edge so that the oscillator starts 25 ps ahead of the detector's zero.

    A first run holds the reference low, then gives it one edge at QUIET. The held sample of
    that edge tells where the detector's zero lies against the reference edge. The main run
    is the same circuit up to its own first edge, so its crossings before QUIET are known.
    """
    data_path = folder / "start.data"
    ngspice(deck(header, netlist, band, vlock, pulse(QUIET, 1), QUIET + 1.5e-9, data_path.name), folder, "start")
    data = measure.read_wrdata(data_path, ["v(xpll.tank_p)", "v(xpll.tank_n)", "v(ref_in)", "v(xpll.hold_p)", "v(xpll.hold_n)", "v(vdd)"])
    time = data["time"]
    tank = differential(data, "v(xpll.tank_p)", "v(xpll.tank_n)")
    held = differential(data, "v(xpll.hold_p)", "v(xpll.hold_n)")
    half = float(data["v(vdd)"][-1]) / 2
    edges = measure.rising_crossings(time, data["v(ref_in)"], half)
    if len(edges) != 1:
        raise RunFailed(f"the start run shows {len(edges)} reference edges, not one")
    edge = edges[0]
    crossings = measure.rising_crossings(time, tank)
    period = 1 / TARGET

    # sampled amplitude while tracking, and the held value after the edge
    tracking = (time > edge - 1.0e-9) & (time < edge - 0.1e-9)
    amplitude = (held[tracking].max() - held[tracking].min()) / 2
    sample = float(held[(time > edge + 0.6e-9) & (time < edge + 0.9e-9)].mean())
    if amplitude <= 0 or abs(sample) >= amplitude:
        raise RunFailed(f"held sample {sample:.4g} V does not fit the tracked amplitude {amplitude:.4g} V")
    nearest = crossings[abs(crossings - edge).argmin()]
    zero = nearest + math.asin(sample / amplitude) / (2 * math.pi * TARGET)
    offset = zero - edge
    print(f"detector zero lies {offset * 1e12:.1f} ps after the reference edge", flush=True)

    # edge delay of the reference path, source start to ref_in at vdd/2
    delay = edge - QUIET

    # latest undisturbed crossing, with the edge placed 25 ps after its lock point
    # The pump's own offset holds the lock 8 to 12 ps later than the detector's zero, so
    # an early start keeps the step at least 25 ps from where the loop settles.
    usable = crossings[crossings < QUIET - period]
    first_edge = usable[-1] - offset + START_OFFSET
    while first_edge + delay > QUIET - 0.1e-9:
        usable = usable[:-1]
        first_edge = usable[-1] - offset + START_OFFSET
    return first_edge - delay


def run(folder, cycles, band=None):
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    folder.mkdir(parents=True, exist_ok=True)
    if band is None:
        band = choose_band(header, netlist, folder)
    kv, vlock = lock_point(header, netlist, folder, band)
    vlock = sampling_preset(header, netlist, folder, band, vlock, kv)
    source_start = start_edge(header, netlist, folder, band, vlock)
    stop = source_start + cycles * TREF + 0.2e-9
    print(f"lock run: band {band}, vctrl {vlock:.4f} V, {cycles} reference cycles to {stop * 1e9:.1f} ns", flush=True)

    data_path = folder / "lock.data"
    probes = pass_devices()
    log = ngspice(deck(header, netlist, band, vlock, pulse(source_start, cycles + 1), stop, data_path.name), folder, "lock")
    data = measure.read_wrdata(data_path, SAVED + probes)
    time = data["time"]
    half = float(data["v(vdd)"][-1]) / 2
    edges = measure.rising_crossings(time, data["v(ref_in)"], half)
    crossings = measure.rising_crossings(time, differential(data, "v(xpll.tank_p)", "v(xpll.tank_n)"))
    figures = measure.loop_figures(edges, crossings, FREF, RATIO, HOLD_CYCLES)

    # power over the hold window
    window = (edges[-HOLD_CYCLES - 1], edges[-1])
    core = -measure.mean_power_w(time, data["v(vdd)"], data["i(vdd)"], *window)
    regulated = measure.mean_power_w(time, data["v(vdd_rf)"], sum(data[probe] for probe in probes), *window)
    supply33 = -measure.mean_power_w(time, data["v(vdd33)"], data["i(vdd33)"], *window)

    # phase error trace for the plot
    errors = measure.phase_errors_s(edges, crossings)
    with open(folder / "lock.csv", "w") as table:
        table.write("time_ns,error_ps\n")
        for edge, error in zip(edges, errors):
            table.write(f"{edge * 1e9:.4f},{error * 1e12:.4f}\n")

    cpu, points = cost(log)
    print(f"band = {band}")
    print(f"kv_mhz_per_v = {kv / 1e6:.2f}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"vctrl_hold_v = {data['v(xpll.vctrl)'][-1]:.4f}")
    for name in ("start_error_ps", "hold_error_ps", "frequency_error_hz", "settle_ns"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"power_mw = {(core + regulated) * 1e3:.3f}")
    print(f"core_mw = {core * 1e3:.3f}")
    print(f"regulated_mw = {regulated * 1e3:.3f}")
    print(f"vdd33_mw = {supply33 * 1e3:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"timepoints = {points}")


def cost(log):
    """CPU seconds and time points of a finished run, from its log."""
    text = log.read_text()
    cpu = re.search(r"Transient analysis time = (\S+)", text)
    points = re.search(r"No. of Data Rows : (\d+)", text)
    if not (cpu and points):
        raise RunFailed(f"{log} gives no analysis time or row count")
    return float(cpu[1]), int(points[1])


def timing(folder, nanoseconds):
    """Time the whole-loop deck for a few nanoseconds and project a settled run's CPU time."""
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    folder.mkdir(parents=True, exist_ok=True)
    stop = nanoseconds * 1e-9
    log = ngspice(deck(header, netlist, 8, VMID, pulse(1e-9, 100), stop, "timing.data"), folder, "timing")
    cpu, points = cost(log)
    print(f"timed_ns = {nanoseconds}")
    print(f"cpu_s = {cpu:.2f}")
    print(f"timepoints = {points}")
    print(f"ms_per_point = {cpu / points * 1e3:.3f}")
    for settle in (280, 600):
        needed = (settle * 1e-9 + HOLD_CYCLES * TREF) / STEP_CEILING
        print(f"projected_{settle}ns_min = {needed * cpu / points / 60:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=64, help="reference cycles in the lock run")
    parser.add_argument("--band", type=int, help="preset band code; by default the one nearest 8.0 GHz")
    parser.add_argument("--time", type=float, metavar="NS", help="only time the deck over NS nanoseconds")
    args = parser.parse_args()
    folder = pathlib.Path(setting("SIGNOFF_DIR"))
    try:
        if args.time:
            timing(folder, args.time)
        else:
            run(folder, args.cycles, args.band)
    except (RunFailed, ValueError, RuntimeError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
