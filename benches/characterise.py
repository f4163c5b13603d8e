#!/usr/bin/env python3
# Model parameters at one corner

import argparse
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import measure as waveforms  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402
from model.parameters import FREF_HZ, RATIO  # noqa: E402

TARGET = RATIO * FREF_HZ
TREF = 1 / FREF_HZ
TRIM_RESET = 4
DRIVER_OHMS = 1000
WORKERS = 3

# Oscillator runs use the lock deck's step ceiling and integration, because the
# trapezoidal rule at 2.5 ps runs the tank about 10 MHz slow. The varactor gates'
# bias settles under the swing for about 50 ns: at 0.32 V the fast corner still
# drifts 0.048 MHz/ns over 47.5 to 50 ns, so the frequency is read from 55 ns on,
# where the three corners drifted at most 0.032 MHz/ns.
STEP_CEILING = 2.5e-12
SETTLE = 55e-9
MEASURE = 5e-9
DRIFT_LIMIT = 0.05e6 / 1e-9

# The band search only picks the band and the detector run's reference period, so its
# runs stop early. Their frequencies are still falling, but by about the same in
# every band, so the step between bands is read from them too.
SEARCH_BANDS = (6, 9, 12)
SEARCH_SETTLE = 10e-9
SEARCH_MEASURE = 3e-9
MIDDLE = 0.6
CURVE_VCTRL = (0.35, 0.6, 0.85)
KV_NAMES = {0.35: "kv_low_hz_per_v", 0.6: "kv_mid_hz_per_v", 0.85: "kv_high_hz_per_v"}
SLOPE_DELTA = 0.03

# The Q(phi) run sets its reference period so that the oscillator walks a sixteenth
# of its cycle at each edge, and skips the first edges after the preset opens. The
# pump clips one side of Q, so fewer harmonics or sparser samples misread the slope
# at the zero by 5 to 10%.
Q_SETTLE = 50e-9
WALK = 1 / 16
Q_EDGES = 26
Q_SKIPPED = 2
Q_GRID = 64
Q_HARMONICS = 5
Q_LOCAL_RAD = 1.0
Q_RESIDUAL_LIMIT = 0.1

FILTER_BAND = (1e4, 2e8)
HELPER_WIDTHS = (250e-12, 350e-12, 450e-12, 550e-12)
HELPER_FITTED = 3
HELPER_CYCLES = (2, 3)
WINDOW_RAMP = (4e-6, 12e-6, 20e-6)
WINDOW_LEVELS = (0.2, 1.0)

ALL = frozenset({"kv", "q", "delay", "filter", "helper", "window"})


class MeasurementFailed(RuntimeError):
    pass


# Frequency and drift

def frequency_and_drift(crossings):
    """Mean frequency over the crossings, and the slope of the cycle-by-cycle frequency in Hz/s."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.ndim != 1 or crossings.size < 8:
        raise MeasurementFailed(f"{crossings.size} oscillator crossings, at least 8 needed for a drift figure")
    if not np.all(np.isfinite(crossings)) or np.any(np.diff(crossings) <= 0):
        raise MeasurementFailed("the oscillator crossings are not finite and increasing")
    periods = np.diff(crossings)
    centres = (crossings[1:] + crossings[:-1]) / 2
    frequency = (crossings.size - 1) / (crossings[-1] - crossings[0])
    slope = np.polyfit(centres - centres.mean(), 1 / periods, 1)[0]
    return float(frequency), float(slope)


def settled_frequency(time_s, signal, start, stop, limit=DRIFT_LIMIT, label="oscillator"):
    """Frequency of the rising zero crossings inside [start, stop], failing on drift above limit."""
    time_s, signal = np.asarray(time_s, float), np.asarray(signal, float)
    if time_s.size < 2 or time_s[0] > start or time_s[-1] < stop:
        raise MeasurementFailed(f"{label}: the record does not hold the window [{start:.4g}, {stop:.4g}] s")
    crossings = waveforms.rising_crossings(time_s, signal)
    inside = crossings[(crossings >= start) & (crossings <= stop)]
    frequency, drift = frequency_and_drift(inside)
    print(f"{label}: {frequency / 1e9:.6f} GHz, drift {drift / 1e15:+.4f} MHz/ns over "
          f"{start * 1e9:.1f} to {stop * 1e9:.1f} ns", flush=True)
    if abs(drift) > limit:
        raise MeasurementFailed(f"{label} still drifts {drift / 1e15:.4f} MHz/ns, above {limit / 1e15:.3f} MHz/ns")
    return frequency, drift


def choose_lock_band(frequencies):
    """Band whose mid-window frequency, fitted along the measured bands, lies nearest 8.0 GHz."""
    bands = np.array(sorted(frequencies), dtype=float)
    if bands.size < 2:
        raise MeasurementFailed("the band search needs at least two measured bands")
    values = np.array([frequencies[int(band)] for band in bands])
    step, offset = np.polyfit(bands, values, 1)
    if step <= 0:
        raise MeasurementFailed(f"the band step is {step / 1e6:.1f} MHz: the frequency must rise with the code")
    codes = np.arange(16)
    predicted = np.interp(codes, bands, values, left=np.nan, right=np.nan)
    outside = np.isnan(predicted)
    predicted[outside] = offset + step * codes[outside]
    band = int(np.argmin(np.abs(predicted - TARGET)))
    return band, float(step), float(predicted[band])


# Detector charge curve

def phases_at_edges(edges, crossings, f0=TARGET):
    """Oscillator phase at each edge, 2 pi f0 (nearest rising crossing - edge), wrapped to [0, 2 pi)."""
    errors = waveforms.phase_errors_s(edges, crossings)
    return np.mod(2 * math.pi * f0 * errors, 2 * math.pi)


def charges_per_cycle(time_s, current, edges):
    """Charge of current between consecutive edges, with the ends interpolated."""
    time_s, current = waveforms._waveform(time_s, current, "current")
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or edges[0] < time_s[0] or edges[-1] > time_s[-1]:
        raise MeasurementFailed("the edges do not lie inside the current record")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time_s) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(edges, time_s, cumulative))


def harmonic_fit(phases, values, harmonics=Q_HARMONICS):
    """Least-squares Fourier series of a periodic curve; returns (coefficients, rms residual)."""
    phases = waveforms._vector("phases", phases, 3)
    values = waveforms._vector("values", values, 3)
    if phases.size != values.size:
        raise MeasurementFailed(f"{values.size} charges against {phases.size} phases")
    harmonics = min(harmonics, (phases.size - 1) // 2 - 1)
    if harmonics < 1:
        raise MeasurementFailed(f"{phases.size} phases are too few for a periodic fit")
    basis = fourier_basis(phases, harmonics)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, values, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementFailed("the phases do not spread over the cycle enough for the fit")
    residual = float(np.sqrt(np.mean((basis @ coefficients - values) ** 2)))
    return coefficients, residual


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phases), np.sin(k * phases)]
    return np.column_stack(columns)


def fourier_slope(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    slope = np.zeros_like(np.asarray(phases, float))
    for k in range(1, harmonics + 1):
        slope += k * (-coefficients[2 * k - 1] * np.sin(k * phases) + coefficients[2 * k] * np.cos(k * phases))
    return slope


def detector_curve(phases, charges, grid=Q_GRID, harmonics=Q_HARMONICS):
    """Q(phi) on a uniform grid, its stable zero and Kd.

    The stable zero is where Q rises through zero, because a late oscillator (larger
    phase) must push charge into vctrl. Kd is the slope there over the reference period.
    """
    phases = np.mod(waveforms._vector("phases", phases, 3), 2 * math.pi)
    charges = waveforms._vector("charges", charges, 3)
    order = np.argsort(phases)
    phases, charges = phases[order], charges[order]
    gaps = np.diff(np.concatenate((phases, [phases[0] + 2 * math.pi])))
    if gaps.max() > 2 * math.pi / 6:
        raise MeasurementFailed(f"the phases leave a gap of {gaps.max():.2f} rad in the cycle")
    coefficients, residual = harmonic_fit(phases, charges, harmonics)
    fine = np.linspace(0, 2 * math.pi, 4096, endpoint=False)
    values = fourier_basis(fine, (len(coefficients) - 1) // 2) @ coefficients
    peak = np.max(np.abs(values))
    if peak == 0 or residual > Q_RESIDUAL_LIMIT * peak:
        raise MeasurementFailed(f"Q(phi) fits its samples to {residual:.3g} C rms against a peak of {peak:.3g} C")

    # Find the rising zeros and keep the steepest
    following = np.roll(values, -1)
    rising = np.flatnonzero((values < 0) & (following >= 0))
    if rising.size == 0:
        raise MeasurementFailed("Q(phi) never rises through zero, so the loop has no stable point")
    zeros = []
    for index in rising:
        low, high = fine[index], fine[index] + fine[1]
        for _ in range(40):
            middle = (low + high) / 2
            if fourier_basis(np.array([middle]), (len(coefficients) - 1) // 2)[0] @ coefficients < 0:
                low = middle
            else:
                high = middle
        zero = (low + high) / 2
        zeros.append((float(fourier_slope(coefficients, np.array([zero]))[0]), zero % (2 * math.pi)))
    slope, lock = max(zeros)

    # Check the slope against a cubic through the samples near the zero
    offsets = np.mod(phases - lock + math.pi, 2 * math.pi) - math.pi
    near = np.abs(offsets) <= Q_LOCAL_RAD
    local = float(np.polyfit(offsets[near], charges[near], 3)[2]) if np.count_nonzero(near) >= 5 else math.nan
    grid_phases = np.linspace(0, 2 * math.pi, grid, endpoint=False)
    grid_charges = fourier_basis(grid_phases, (len(coefficients) - 1) // 2) @ coefficients
    return {
        "q_phase_rad": [float(value) for value in grid_phases],
        "q_charge_c": [float(value) for value in grid_charges],
        "lock_phase_rad": float(lock),
        "kd_a_per_rad": float(slope / TREF),
        "residual_c": residual,
        "rising_zeros": len(zeros),
        "local_kd_a_per_rad": local / TREF,
    }


def pulse_timing(edges, rises, falls):
    """Mean pulse width and mean delay from each edge to the centre of the pulse after it."""
    edges = waveforms._vector("edges", edges, 1)
    rises = waveforms._vector("pulse rises", rises, 1)
    falls = waveforms._vector("pulse falls", falls, 1)
    widths, delays = [], []
    for edge in edges:
        after = rises[rises > edge]
        if after.size == 0:
            raise MeasurementFailed(f"no pump pulse follows the edge at {edge:.6g} s")
        start = after[0]
        ends = falls[falls > start]
        if ends.size == 0:
            raise MeasurementFailed(f"the pump pulse from {start:.6g} s never ends")
        widths.append(ends[0] - start)
        delays.append((start + ends[0]) / 2 - edge)
    widths, delays = np.array(widths), np.array(delays)
    if np.any(delays > TREF) or np.any(widths <= 0):
        raise MeasurementFailed("a pump pulse does not belong to its reference cycle")
    return float(widths.mean()), float(delays.mean())


# Filter, helper and window

def fit_filter(frequencies, impedances):
    """R, C1 and C2 of R + 1/(s C1) in parallel with 1/(s C2), from its impedance.

    The admittance Y = s C2 + s C1 / (1 + s R C1) gives, once multiplied out,
    Y = s (C1 + C2) - s R C1 Y + s^2 R C1 C2, which is linear in its three unknowns.
    Each equation is scaled by 1/|Y| so that every frequency counts alike.
    """
    frequencies = waveforms._vector("frequencies", frequencies, 3)
    impedances = np.asarray(impedances, dtype=complex)
    if impedances.shape != frequencies.shape or not np.all(np.isfinite(impedances)) or np.any(impedances == 0):
        raise MeasurementFailed("the impedances must be finite, non-zero and one a frequency")
    s = 2j * math.pi * frequencies
    admittance = 1 / impedances
    weight = 1 / np.abs(admittance)
    columns = np.column_stack([s, -s * admittance, s * s]) * weight[:, None]
    target = admittance * weight
    system = np.vstack([columns.real, columns.imag])
    scale = np.linalg.norm(system, axis=0)
    solution, _, rank, _ = np.linalg.lstsq(system / scale, np.concatenate([target.real, target.imag]), rcond=None)
    total, rc1, rc1c2 = solution / scale
    if rank < 3 or rc1 <= 0 or rc1c2 <= 0 or total <= 0:
        raise MeasurementFailed("the impedance does not fit a series RC in parallel with a capacitor")
    c2 = rc1c2 / rc1
    c1 = total - c2
    if c1 <= 0:
        raise MeasurementFailed(f"the fit gives C1 {c1:.3g} F, not positive")
    return {"r_ohm": float(rc1 / c1), "c1_f": float(c1), "c2_f": float(c2)}


def fit_dead_zone(widths, charges, fitted=HELPER_FITTED):
    """Dead zone and current of one side from charge = I (w - dead zone), on the widest pulses."""
    widths = waveforms._vector("widths", widths, 2)
    charges = waveforms._vector("charges", charges, 2)
    if widths.size != charges.size:
        raise MeasurementFailed(f"{charges.size} charges against {widths.size} widths")
    order = np.argsort(widths)[-fitted:]
    if order.size < 2:
        raise MeasurementFailed("the dead-zone fit needs at least two pulse widths")
    current, intercept = np.polyfit(widths[order], charges[order], 1)
    if current <= 0:
        raise MeasurementFailed(f"the helper's charge falls with the pulse width ({current:.3g} A)")
    dead = -intercept / current
    if not 0 <= dead < widths[order].min():
        raise MeasurementFailed(f"the fitted dead zone {dead * 1e12:.1f} ps lies outside the fitted widths")
    return float(dead), float(current)


def switching_levels(time_s, control, flag, threshold):
    """Control voltage at the first rising and the first falling edge of flag."""
    time_s, control = waveforms._waveform(time_s, control, "control")
    _, flag = waveforms._waveform(time_s, flag, "flag")
    rises = waveforms.rising_crossings(time_s, flag, threshold)
    falls = waveforms.falling_crossings(time_s, flag, threshold)
    if rises.size == 0 or falls.size == 0:
        raise MeasurementFailed("the comparator output never switched both ways")
    return float(np.interp(rises[0], time_s, control)), float(np.interp(falls[0], time_s, control))


# Slow settling tail

def slow_tail(params, kv, cycles, start_error):
    """Time constant of the slowest pole, and the phase error left after cycles.

    The loop without its delay is the cubic (C1 + C2) tp s^3 + (C1 + C2) s^2 + K tz s + K = 0,
    with K = Kd 2 pi Kv, tz = R C1 and tp = R C1 C2 / (C1 + C2). The error after a phase
    step e0 is E(s) = e0 s (C1 + C2)(1 + s tp) / D(s), summed here over its residues. At low
    gain the slowest pole can be one of a complex pair, whose mode then counts both.
    """
    kd = params["kd_a_per_rad"]
    r, c1, c2 = params["r_ohm"], params["c1_f"], params["c2_f"]
    total = c1 + c2
    gain = kd * 2 * math.pi * kv
    tz, tp = r * c1, r * c1 * c2 / total
    poles = np.roots([total * tp, total, gain * tz, gain])
    if np.any(poles.real >= 0):
        raise MeasurementFailed("the linear loop is unstable")
    slowest = poles.real.max()
    when = cycles * TREF

    def mode(pole):
        residue = start_error * pole * total * (1 + pole * tp) / (3 * total * tp * pole ** 2 + 2 * total * pole + gain * tz)
        return residue * np.exp(pole * when)

    left = sum(mode(pole) for pole in poles)
    slow = sum(mode(pole) for pole in poles if np.isclose(pole.real, slowest, rtol=1e-9))
    return {"time_constant_s": float(-1 / slowest), "slow_left_s": float(np.real(slow)),
            "left_s": float(np.real(left))}


# Decks

def band_lines(band):
    lines = [f"vb{bit} b{bit}_src 0 dc {'{vdd}' if band >> bit & 1 else 0}" for bit in range(4)]
    return lines + [f"rb{bit} b{bit}_src b{bit} {DRIVER_OHMS}" for bit in range(4)]


def trim_lines(code=TRIM_RESET):
    lines = [f"vtrim{bit} trim{bit}_src 0 dc {'{vdd}' if code >> bit & 1 else 0}" for bit in range(3)]
    return lines + [f"rtrim{bit} trim{bit}_src trim{bit} {DRIVER_OHMS}" for bit in range(3)]


def oscillator_deck(header, netlist, band, vctrl, stop, data, reference=None, out_div2=0, extra_saved=()):
    """Oscillator with its loads on the regulator; with a reference, the sampler drives the pump and filter.

    out_div2 = 1 sets the buffer's output to 4 GHz mode; extra_saved adds vectors to the data.
    """
    text = Path(netlist).read_text()
    supply, source = oscillator.supply_lines(text)
    if source != "regulator":
        raise MeasurementFailed("the netlist lacks ldo or bias, so the oscillator cannot run on its regulator")
    loads = oscillator.load_lines(text, out_div2)
    saved = ["v(tank_p)", "v(tank_n)", "v(vdd_rf)"] + list(extra_saved)
    detector = []
    if reference is not None:
        if not all(oscillator.has_cell(text, cell) for cell in ("sspd", "gm_pump", "loop_filter")):
            raise MeasurementFailed("the netlist lacks sspd, gm_pump or loop_filter")
        supply = [line for line in supply if not line.startswith("xsink_ib_pump ")]
        loads = [line.replace("vref ref_src 0 dc 0", f"vref ref_src 0 {reference}") for line in loads]
        detector = [
            "* pump into the loop filter through an ammeter",
            "xwr ref vss cparasitic c=15f",
            "xpump hold_n hold_p pulse pulse_b pump_out trim0 trim1 trim2 vdd vss ib_pump gm_pump",
            "vam pump_out vctrl_filter dc 0",
            "xfilt vctrl_filter vmid preset vdd vss loop_filter",
            "xwv vctrl_filter vss cparasitic c=10f",
            f"vpre pre_src 0 pwl(0 {{vdd}} {Q_SETTLE - 5e-9:.6g} {{vdd}} {Q_SETTLE - 4.97e-9:.6g} 0)",
            f"rpre pre_src preset {DRIVER_OHMS}",
        ] + trim_lines()
        saved += ["v(ref)", "i(vam)", "v(pulse)", "v(hold_p)", "v(hold_n)", "v(vctrl_filter)", "v(vdd)"]
    lines = [
        f"* oscillator band {band} at {vctrl:.4f} V",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 dc {vdd}",
        "vss vss 0 dc 0",
    ] + supply + [
        "xcoil tank_p tank_n vdd_rf vss coil",
        "xvco tank_p tank_n vdd_rf vss ib_vco vco_core",
        "xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd vdd_rf vss bank",
        "xw1 tank_p vss cparasitic c=12f",
        "xw2 tank_n vss cparasitic c=12f",
        f"vctl vctl_src 0 dc {vctrl:.6f}",
        "rctl vctl_src vctrl 10k",
        "xcctl vctrl vss cap_cmim w=31u l=31u",
    ] + band_lines(band) + loads + detector + [
        "* Start the tank with one differential pulse, as the lock deck does.",
        "istart tank_n tank_p pulse(0 2m 0 20p 20p 40p 1)",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {' '.join(saved)}",
        f"tran 1p {stop:.6g} 0 {STEP_CEILING:.3g}",
        f"wrdata {data} {' '.join(saved)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saved


def run_oscillator(header, netlist, folder, band, vctrl, settle=SETTLE, limit=DRIFT_LIMIT, measure=MEASURE):
    """Frequency and drift of one band at one control voltage, over measure after settle."""
    name = f"osc_b{band:02d}_v{round(vctrl * 1000):04d}"
    deck, saved = oscillator_deck(header, netlist, band, vctrl, settle + measure + 0.1e-9, f"{name}.txt")
    spice.run(deck, folder, name)
    data = waveforms.read_wrdata(Path(folder) / f"{name}.txt", saved)
    tank = data["v(tank_p)"] - data["v(tank_n)"]
    return settled_frequency(data["time"], tank, settle, settle + measure, limit,
                             label=f"band {band} at {vctrl:.3f} V")


def largest_gap(phases):
    """Widest stretch of the cycle that no phase falls in, in rad."""
    phases = np.sort(np.mod(np.asarray(phases, dtype=float), 2 * math.pi))
    return float(np.diff(np.concatenate((phases, [phases[0] + 2 * math.pi]))).max())


def run_detector(header, netlist, folder, band, vctrl, expected_hz):
    """Pump charge per reference cycle against the oscillator's phase at each reference edge."""
    for attempt in (1, 2):
        name = "detector" if attempt == 1 else "detector_again"
        period = (RATIO + WALK) / expected_hz
        reference = (f"pulse(0 {{vdd}} {Q_SETTLE:.6g} 30p 30p {period / 2 - 30e-12:.6g} {period:.9g})")
        stop = Q_SETTLE + Q_EDGES * period + 0.2e-9
        deck, saved = oscillator_deck(header, netlist, band, vctrl, stop, f"{name}.txt", reference)
        spice.run(deck, folder, name)
        data = waveforms.read_wrdata(Path(folder) / f"{name}.txt", saved)
        time_s = data["time"]
        half = float(data["v(vdd)"][-1]) / 2
        edges = waveforms.rising_crossings(time_s, data["v(ref)"], half)
        if edges.size < Q_EDGES:
            raise MeasurementFailed(f"the detector run shows {edges.size} reference edges, not {Q_EDGES}")
        tank = data["v(tank_p)"] - data["v(tank_n)"]
        crossings = waveforms.rising_crossings(time_s, tank)
        used = edges[Q_SKIPPED:]
        phases = phases_at_edges(used[:-1], crossings)

        # Rerun once at the frequency that the run showed
        # The band's frequency is interpolated between the searched bands, and where the
        # binary steps are uneven it can miss by 10 MHz, so the edges walk through only
        # part of the cycle.
        if attempt == 1 and largest_gap(phases) > 2 * math.pi / 6:
            inside = crossings[(crossings >= used[0]) & (crossings <= used[-1])]
            expected_hz = (inside.size - 1) / (inside[-1] - inside[0])
            print(f"characterise: the detector run's phases leave a gap of {largest_gap(phases):.2f} rad; "
                  f"running it again at {expected_hz / 1e9:.6f} GHz", flush=True)
            continue
        break
    charges = charges_per_cycle(time_s, data["i(vam)"], used)
    rises = waveforms.rising_crossings(time_s, data["v(pulse)"], half)
    falls = waveforms.falling_crossings(time_s, data["v(pulse)"], half)
    width, delay = pulse_timing(used[:-1], rises, falls)

    # Held difference during each pulse, for the diagnostics
    held = data["v(hold_p)"] - data["v(hold_n)"]
    held_at = np.interp(used[:-1] + delay, time_s, held)
    with open(Path(folder) / "detector.csv", "w") as table:
        table.write("edge_ns,phase_rad,charge_fc,held_v\n")
        for edge, phase, charge, value in zip(used, phases, charges, held_at):
            table.write(f"{edge * 1e9:.4f},{phase:.5f},{charge * 1e15:.5f},{value:.5f}\n")
    return phases, charges, held_at, width, delay


def filter_deck(header, netlist):
    return f"""* loop filter impedance
.include {header}
.include {netlist}
vdd vdd 0 dc {{vdd}}
vpre pre_src 0 dc 0
rpre pre_src preset {DRIVER_OHMS}
vmid vmid 0 dc {MIDDLE}
vac vctrl 0 dc {MIDDLE} ac 1
xfilt vctrl vmid preset vdd 0 loop_filter
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 1g
let zr = real(-1 / i(vac))
let zi = imag(-1 / i(vac))
wrdata filter.txt zr zi
.endc
.end
"""


def run_filter(header, netlist, folder):
    spice.run(filter_deck(header, netlist), folder, "filter")
    frequencies, impedances = read_impedance(Path(folder) / "filter.txt")
    keep = (frequencies >= FILTER_BAND[0]) & (frequencies <= FILTER_BAND[1])
    return fit_filter(frequencies[keep], impedances[keep])


def read_impedance(path):
    """Frequency and complex impedance from a wrdata table of an AC run (frequency, zr, zi)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementFailed(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or [name.lower() for name in lines[0]] != ["frequency", "zr", "zi"]:
        raise MeasurementFailed(f"{path}: the first line must name frequency, zr and zi")
    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementFailed(f"{path}: a row holds something that is not a number") from None
    if table.ndim != 2 or table.shape[0] < 3 or table.shape[1] != 3 or not np.all(np.isfinite(table)):
        raise MeasurementFailed(f"{path}: expected at least three rows of three finite numbers")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def helper_deck(header, netlist, sign):
    """pfd, fll_pump and loop_filter channels, each with the divider edge a known time from the reference.

    A divider edge after the reference edge is a slow oscillator, so sign 1 pumps up.
    """
    label = "up" if sign > 0 else "dn"
    channels = [(f"{label}{round(width * 1e12)}", sign * width) for width in HELPER_WIDTHS]
    lines = [
        f"* helper dead zone and current, {label}",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 dc {vdd}",
        f"vmid vmid_src 0 dc {MIDDLE}",
        "rmid vmid_src vmid 1k",
        "vpre pre_src 0 pwl(0 {vdd} 0.5n {vdd} 0.53n 0)",
        "rpre pre_src preset 50",
        "ven en_src 0 dc {vdd}",
        "vclr clr_src 0 pwl(0 0 0.5n 0 0.53n {vdd} 1.5n {vdd} 1.53n 0)",
        f"vref ref_src 0 pulse(0 {{vdd}} 2n 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})",
    ]
    for name, offset in channels:
        lines += [
            f"vdiv_{name} div_src_{name} 0 pulse(0 {{vdd}} {2e-9 + offset:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})",
            f"rref_{name} ref_src ref_{name} 50",
            f"rdiv_{name} div_src_{name} div_{name} 50",
            f"ren_{name} en_src en_{name} 50",
            f"rclr_{name} clr_src clr_{name} 50",
            f"xcr_{name} ref_{name} 0 cparasitic c=5f",
            f"xcd_{name} div_{name} 0 cparasitic c=5f",
            f"iib_{name} vdd ib_{name} dc 50u",
            f"xpfd_{name} ref_{name} div_{name} up_{name} dn_{name} vdd 0 pfd",
            f"xfll_{name} up_{name} dn_{name} en_{name} clr_{name} out_{name} busy_{name} vdd 0 ib_{name} fll_pump",
            f"vq_{name} out_{name} vctrl_{name} dc 0",
            f"xfilt_{name} vctrl_{name} vmid preset vdd 0 loop_filter",
            f"xbusy_{name} busy_load_{name} busy_{name} vdd 0 sg13g2_inv_1",
        ]

    # Integrate from half a period before an edge, so that pulses of either sign lie whole inside
    start, stop = (2e-9 + (cycle - 0.5) * TREF for cycle in HELPER_CYCLES)
    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        f"tran 1p {stop + 0.1e-9:.6g} 0 5p",
    ]
    for name, _ in channels:
        lines += [f"meas tran q_{name} integ i(vq_{name}) from={start:.6g} to={stop:.6g}",
                  f"print q_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", channels


def run_helper_side(header, netlist, folder, sign):
    """Charge per reference cycle of one sign's pulses, in the order of HELPER_WIDTHS."""
    deck, channels = helper_deck(header, netlist, sign)
    log = spice.run(deck, folder, "helper_up" if sign > 0 else "helper_down")
    cycles = HELPER_CYCLES[1] - HELPER_CYCLES[0]
    return np.array([sign * spice.printed(log, f"q_{name}") / cycles for name, _ in channels])


def helper_figures(up, down):
    widths = np.array(HELPER_WIDTHS)
    dead_up, current_up = fit_dead_zone(widths, up)
    dead_down, current_down = fit_dead_zone(widths, down)
    print(f"helper: up {current_up * 1e6:.1f} uA past {dead_up * 1e12:.1f} ps, "
          f"down {current_down * 1e6:.1f} uA past {dead_down * 1e12:.1f} ps", flush=True)
    return {"dead_zone_s": (dead_up + dead_down) / 2, "helper_current_a": (current_up + current_down) / 2,
            "dead_zone_up_s": dead_up, "dead_zone_down_s": dead_down,
            "helper_up_a": current_up, "helper_down_a": current_down}


def helper_pulses():
    """The helper's pulse bench (benches/helper_pulses.py) where it exists, else None."""
    if not (HERE / "helper_pulses.py").is_file():
        return None
    import helper_pulses as module
    return module


def pulse_figures(found):
    """Dead zones, busy threshold and currents from the helper's pulse bench."""
    names = ("dead_zone_up_s", "dead_zone_down_s", "dead_zone_s", "busy_threshold_s",
             "helper_up_a", "helper_down_a", "helper_current_a")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementFailed(f"the helper's pulse bench gave no {', '.join(missing)}")
    values = {name: float(value) for name, value in found.items() if isinstance(value, (int, float))}
    if min(values[name] for name in names) < 0:
        raise MeasurementFailed("the helper's pulse bench gave a negative dead zone, threshold or current")
    print(f"helper: up {values['helper_up_a'] * 1e6:.1f} uA past {values['dead_zone_up_s'] * 1e12:.1f} ps, "
          f"down {values['helper_down_a'] * 1e6:.1f} uA past {values['dead_zone_down_s'] * 1e12:.1f} ps, "
          f"busy {values['busy_threshold_s'] * 1e12:.1f} ps past the dead zone", flush=True)
    return values


def window_deck(header, netlist):
    """bias and ldo started from bias_en, then vctrl ramped through the window comparator."""
    rise, top, fall = WINDOW_RAMP
    low, high = WINDOW_LEVELS
    return f"""* window thresholds, vmid and rf_good
.include {header}
.include {netlist}
vdd33 vdd33 0 dc {{vdd33}}
vdd vdd 0 dc {{vdd}}
ven en_src 0 pwl(0 0 30p {{vdd}})
ren en_src bias_en 50
vfs fs_src 0 dc {{vdd}}
rfs fs_src filt_short 50
xbias vdd33 vdd 0 bias_en filt_short vbg en33 vmid vlo vhi
+ ib_vco ib_sspd ib_pump ib_fll ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win ib_ldo bias
xldo vdd33 vdd 0 en33 vbg ib_ldo vdd_rf rf_good ldo
xwg rf_good 0 cparasitic c=5f
* A resistor stands in for the 32 mA of CML tails on vdd_rf.
xrl vdd_rf 0 0 rppd w=20u l=2.88u b=0
xn1 ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=1u m=5
xn2 ib_sspd ib_sspd 0 0 sg13_lv_nmos w=2u l=1u m=5
xn3 ib_pump ib_pump 0 0 sg13_lv_nmos w=2u l=1u m=5
xn4 ib_fll ib_fll 0 0 sg13_lv_nmos w=2u l=1u m=5
xn5 ib_div1 ib_div1 0 0 sg13_lv_nmos w=2u l=1u m=5
xn6 ib_div2 ib_div2 0 0 sg13_lv_nmos w=2u l=1u m=5
xn7 ib_div3 ib_div3 0 0 sg13_lv_nmos w=2u l=1u m=5
xn8 ib_c2c ib_c2c 0 0 sg13_lv_nmos w=2u l=1u m=5
xn9 ib_buf ib_buf 0 0 sg13_lv_nmos w=2u l=1u m=5
xcm vmid 0 cap_cmim w=163u l=163u
vramp ramp 0 pwl(0 {low} {rise:.6g} {low} {top:.6g} {high} {fall:.6g} {low})
rramp ramp vctrl 10k
xcv vctrl 0 cap_cmim w=31.6u l=31.6u
xwin vctrl vlo vhi drift_lo drift_hi vdd 0 ib_win window_comp
xlo_load lo_load drift_lo vdd 0 sg13g2_inv_1
xhi_load hi_load drift_hi vdd 0 sg13g2_inv_1
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(bias_en) v(rf_good) v(vdd_rf) v(vmid) v(vctrl) v(drift_lo) v(drift_hi) v(vdd)
tran 1n {fall:.6g} 0 5n
wrdata window.txt v(bias_en) v(rf_good) v(vdd_rf) v(vmid) v(vctrl) v(drift_lo) v(drift_hi) v(vdd)
.endc
.end
"""


def run_window(header, netlist, folder):
    spice.run(window_deck(header, netlist), folder, "window")
    names = ["v(bias_en)", "v(rf_good)", "v(vdd_rf)", "v(vmid)", "v(vctrl)", "v(drift_lo)", "v(drift_hi)", "v(vdd)"]
    data = waveforms.read_wrdata(Path(folder) / "window.txt", names)
    time_s = data["time"]
    half = float(data["v(vdd)"][-1]) / 2
    enabled = waveforms.rising_crossings(time_s, data["v(bias_en)"], half)
    good = waveforms.rising_crossings(time_s, data["v(rf_good)"], half)
    if enabled.size == 0 or good.size == 0:
        raise MeasurementFailed("rf_good never rose after bias_en")
    start = WINDOW_RAMP[0]
    vmid = float(np.interp(start, time_s, data["v(vmid)"]))
    ramp = time_s >= start
    high_on, high_off = switching_levels(time_s[ramp], data["v(vctrl)"][ramp], data["v(drift_hi)"][ramp], half)
    low_on, low_off = switching_levels(time_s[ramp], data["v(vctrl)"][ramp], data["v(drift_lo)"][ramp], half)
    print(f"window: drift_hi on {high_on:.4f} V off {high_off:.4f} V, drift_lo on {low_on:.4f} V "
          f"off {low_off:.4f} V, vmid {vmid:.4f} V", flush=True)
    return {"window_low_v": (low_on + low_off) / 2, "window_high_v": (high_on + high_off) / 2,
            "window_hysteresis_v": ((high_on - high_off) + (low_off - low_on)) / 4,
            "vmid_v": vmid, "rf_good_s": float(good[0] - enabled[0]),
            "vdd_rf_at_good_v": float(np.interp(good[0], time_s, data["v(vdd_rf)"]))}


# Characterisation

GROUPS = {
    "kv": ("lock_band", "band_step_hz", "curve_vctrl_v", "curve_hz",
           "kv_low_hz_per_v", "kv_mid_hz_per_v", "kv_high_hz_per_v"),
    "q": ("q_phase_rad", "q_charge_c", "lock_phase_rad", "kd_a_per_rad"),
    "delay": ("pulse_s", "delay_s"),
    "filter": ("r_ohm", "c1_f", "c2_f"),
    "helper": ("dead_zone_s", "dead_zone_up_s", "dead_zone_down_s", "helper_current_a",
               "busy_threshold_s", "busy_threshold_up_s", "busy_threshold_down_s"),
    "window": ("window_low_v", "window_high_v", "window_hysteresis_v", "vmid_v", "rf_good_s"),
}
PARAMETER_NAMES = {name for names in GROUPS.values() for name in names} | {"temperature_k", "supply_v"}


def measurement_groups(needs):
    """The measurements behind a set of group names or parameter names."""
    groups = set()
    for need in needs:
        if need in GROUPS:
            groups.add(need)
        elif need in ("temperature_k", "supply_v"):
            continue
        else:
            owner = [group for group, names in GROUPS.items() if need in names]
            if not owner:
                raise MeasurementFailed(f"no measurement gives {need!r}")
            groups.add(owner[0])
    return groups


def schedule(pool, header, netlist, folder, corner, needs, values, points=CURVE_VCTRL):
    """Run the decks on the pool, the band search first since the detector run waits on it."""
    diagnostics = {}
    search = {}
    if "kv" in needs:
        print(f"characterise: corner {corner}, band search at {MIDDLE} V in bands {SEARCH_BANDS}", flush=True)
        search = {band: pool.submit(run_oscillator, header, netlist, folder / "search", band, MIDDLE,
                                    SEARCH_SETTLE, math.inf, SEARCH_MEASURE)
                  for band in SEARCH_BANDS}

    def side_decks():
        side = {}
        if "filter" in needs:
            side["filter"] = pool.submit(run_filter, header, netlist, folder / "filter")
        if "helper" in needs:
            pulses = helper_pulses()
            if pulses is not None:
                side["helper"] = pool.submit(pulses.measure, header, netlist, folder / "helper", workers=1)
            else:
                side["helper"] = [pool.submit(run_helper_side, header, netlist, folder / "helper", sign)
                                  for sign in (1, -1)]
        if "window" in needs:
            side["window"] = pool.submit(run_window, header, netlist, folder / "window")
        return side

    side = {} if "kv" in needs else side_decks()
    if "kv" in needs:
        middle = {band: future.result()[0] for band, future in search.items()}
        band, step, expected = choose_lock_band(middle)
        print(f"characterise: lock band {band}, expected {expected / 1e9:.4f} GHz at {MIDDLE} V, "
              f"band step {step / 1e6:.1f} MHz", flush=True)
        detector = None
        if "q" in needs or "delay" in needs:
            detector = pool.submit(run_detector, header, netlist, folder / "detector", band, MIDDLE, expected)
        pairs = {(vctrl, sign): pool.submit(run_oscillator, header, netlist, folder / "curve", band,
                                           vctrl + sign * SLOPE_DELTA)
                 for vctrl in points for sign in (-1, 1)}
        side = side_decks()
        curve, slopes = [], []
        for vctrl in points:
            below, above = pairs[(vctrl, -1)].result()[0], pairs[(vctrl, 1)].result()[0]
            curve.append((below + above) / 2)
            slopes.append((above - below) / (2 * SLOPE_DELTA))
        if min(slopes) <= 0:
            raise MeasurementFailed(f"band {band} has a local gain of {min(slopes) / 1e6:.1f} MHz/V")
        mid = curve[points.index(MIDDLE)]
        if abs(mid - TARGET) > 0.5 * step:
            print(f"characterise: note that settled band {band} is {abs(mid - TARGET) / 1e6:.1f} MHz from "
                  "8.0 GHz at mid-window, more than half a band step", flush=True)
        if abs(mid - TARGET) > 0.75 * step:
            raise MeasurementFailed(f"band {band} runs at {mid / 1e9:.4f} GHz at {MIDDLE} V, "
                                    f"more than 0.75 of a band step from 8.0 GHz")
        values |= {"lock_band": band, "band_step_hz": step,
                   "curve_vctrl_v": list(points), "curve_hz": curve}
        values |= {KV_NAMES[vctrl]: slope for vctrl, slope in zip(points, slopes)}
        for searched, frequency in sorted(middle.items()):
            diagnostics[f"search_band{searched}_ghz"] = frequency / 1e9
        if detector is not None:
            phases, charges, held, width, delay = detector.result()
            curve_q = detector_curve(phases, charges)
            values |= {name: curve_q[name] for name in GROUPS["q"]}
            values |= {"pulse_s": width, "delay_s": delay}
            amplitude = np.sqrt(np.sum(harmonic_fit(phases, held, 1)[0][1:] ** 2))
            diagnostics |= {"q_residual_fc": curve_q["residual_c"] * 1e15,
                            "kd_local_ua_per_rad": curve_q["local_kd_a_per_rad"] * 1e6,
                            "q_rising_zeros": curve_q["rising_zeros"],
                            "sampled_gain_v_per_rad": amplitude,
                            "pump_gm_us": curve_q["kd_a_per_rad"] * TREF / (amplitude * width) * 1e6}

    # Collect the side decks
    found = {}
    if "filter" in side:
        found |= side["filter"].result()
    if "helper" in side:
        if isinstance(side["helper"], list):
            found |= helper_figures(*(future.result() for future in side["helper"]))
        else:
            found |= pulse_figures(side["helper"].result())
    if "window" in side:
        found |= side["window"].result()
    values |= {key: value for key, value in found.items() if key in PARAMETER_NAMES}
    diagnostics |= {key: value for key, value in found.items() if key not in PARAMETER_NAMES}
    return values, diagnostics


def measure_parameters(header, netlist, folder, corner, needs=ALL, workers=WORKERS, points=CURVE_VCTRL):
    """Every parameter of the phase-domain model that needs names, measured at this corner.

    points are the control voltages of the lock band's curve, each with its local Kv; a
    caller that needs only mid-window Kv passes (MIDDLE,) and saves four oscillator runs.
    """
    if MIDDLE not in points or any(point not in KV_NAMES for point in points):
        raise MeasurementFailed(f"the curve's points must hold {MIDDLE} V and lie among {sorted(KV_NAMES)}")
    points = tuple(sorted(points))
    needs = measurement_groups(needs)
    if "q" in needs or "delay" in needs:
        needs.add("kv")
    folder = Path(folder)
    header, netlist = str(Path(header).resolve()), str(Path(netlist).resolve())
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasurementFailed(f"{path} is missing")
    values = {"temperature_k": float(spice.setting("SIGNOFF_TEMP")) + 273.15,
              "supply_v": float(spice.setting("SIGNOFF_VDD"))}
    started = time.monotonic()

    pool = ThreadPoolExecutor(workers)
    try:
        values, diagnostics = schedule(pool, header, netlist, folder, corner, needs, values, points)
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    if "q" not in needs:
        for name in ("q_phase_rad", "q_charge_c", "lock_phase_rad", "kd_a_per_rad"):
            values.pop(name, None)
    if "delay" not in needs:
        values.pop("pulse_s", None)
        values.pop("delay_s", None)
    print(f"characterise: done in {time.monotonic() - started:.0f} s", flush=True)
    return values, diagnostics


def measure(header, netlist, folder, corner, needs=ALL, workers=WORKERS, points=CURVE_VCTRL):
    """The parameter dict of the model at this corner (diagnostics are printed, not returned)."""
    values, diagnostics = measure_parameters(header, netlist, folder, corner, needs, workers, points)
    for name, value in diagnostics.items():
        print(f"{name} = {value:.6g}")
    return values


def print_parameters(values):
    for name in sorted(values):
        value = values[name]
        if name in ("q_phase_rad", "q_charge_c"):
            continue
        if isinstance(value, list):
            for index, item in enumerate(value):
                print(f"{name}_{index} = {item:.6g}")
        else:
            print(f"{name} = {value:.6g}")
    if "q_charge_c" in values:
        print(f"q_points = {len(values['q_charge_c'])}")
        print(f"q_max_c = {max(values['q_charge_c']):.6g}")
        print(f"q_min_c = {min(values['q_charge_c']):.6g}")


# Bench model

def loop_figures(params):
    """Bandwidth and peaking at the three local gains, and the worst of each."""
    from model import loop as loop_model
    dynamics = loop_model.worst_dynamics(params)
    for key in ("kv_low", "kv_mid", "kv_high"):
        print(f"bandwidth_{key}_mhz = {dynamics['bandwidth_hz'][key] / 1e6:.4f}")
        print(f"peaking_{key}_db = {dynamics['peaking_db'][key]:.4f}")
    print(f"characterise: worst bandwidth at {dynamics['worst_bandwidth_kv']}, "
          f"worst peaking at {dynamics['worst_peaking_kv']}", flush=True)
    print(f"bandwidth_mhz = {dynamics['worst_bandwidth_hz'] / 1e6:.4f}")
    print(f"peaking_db = {dynamics['worst_peaking_db']:.4f}")


def handover_figures(params, diagnostics):
    """Lock-in at both window ends beside the quiet test's bound; False when the bound cannot be given."""
    from model import loop as loop_model
    low = loop_model.lock_in_hz(params, params["kv_low_hz_per_v"])
    high = loop_model.lock_in_hz(params, params["kv_high_hz_per_v"])
    print(f"lock_in_low_mhz = {low / 1e6:.4f}")
    print(f"lock_in_high_mhz = {high / 1e6:.4f}")
    found = params | diagnostics
    if "busy_threshold_s" not in found:
        print("characterise: the busy threshold was not measured (no benches/helper_pulses.py), "
              "so the quiet test's bound and lock_in_margin are not given", flush=True)
        return False
    handover = loop_model.handover(params, found["dead_zone_up_s"], found["dead_zone_down_s"],
                                   found["busy_threshold_s"])
    print(f"quiet_bound_mhz = {handover['quiet_bound_hz'] / 1e6:.4f}")
    print(f"lock_in_margin = {handover['margin']:.4f}")
    return True


def tail_figures(params, cycles, start_error):
    """The slow pole near the zero, and what it leaves of a phase step after cycles."""
    for key in ("kv_low", "kv_mid", "kv_high"):
        tail = slow_tail(params, params[f"{key}_hz_per_v"], cycles, start_error)
        print(f"slow_pole_{key}_ns = {tail['time_constant_s'] * 1e9:.2f}")
        print(f"slow_tail_{key}_ps = {tail['left_s'] * 1e12:.4f}")
        print(f"slow_mode_{key}_ps = {tail['slow_left_s'] * 1e12:.4f}")
    print(f"characterise: a {start_error * 1e12:.0f} ps phase step leaves slow_tail after {cycles} reference "
          "cycles, slow_mode of it in the slowest pole", flush=True)


def cold_start_figure(parameter_file):
    logic = ROOT / "tb" / "logic.py"
    if not logic.is_file():
        raise MeasurementFailed(f"{logic} is missing, so no cold start can be run")
    done = subprocess.run([sys.executable, str(logic), "--case", "cold_start", "--params", str(parameter_file)],
                          cwd=ROOT, capture_output=True, text=True)
    Path(parameter_file).with_name("cold_start.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise MeasurementFailed(f"tb/logic.py exited with {done.returncode} (log cold_start.log)")
    return spice.printed(done.stdout, "cold_start_us")


def main():
    parser = argparse.ArgumentParser(description="Measure the loop's parameters and print its dynamics")
    parser.add_argument("--only", nargs="+", choices=sorted(ALL), help="measure only these groups")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("CHARACTERISE_WORKERS", WORKERS)),
                        help="ngspice runs side by side (default $CHARACTERISE_WORKERS, else 3)")
    args = parser.parse_args()
    header, netlist = spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST")
    folder = Path(spice.setting("SIGNOFF_DIR"))
    corner = spice.setting("SIGNOFF_CORNER")
    needs = set(args.only) if args.only else ALL
    failures = []

    # Measure and save the parameters
    values, diagnostics = measure_parameters(header, netlist, folder / "characterise", corner, needs, args.workers)
    for name, value in diagnostics.items():
        print(f"{name} = {value:.6g}")
    print_parameters(values)
    if args.only:
        return 0
    from model import parameters
    parameter_file = folder / "parameters.toml"
    parameters.save(parameter_file, values, f"signoff bench model, corner {corner}")
    values = parameters.load(parameter_file)

    # Judge the loop, then run the cold start on the model
    for label, step in (("loop dynamics", lambda: loop_figures(values)),
                        ("handover", lambda: handover_figures(values, diagnostics))):
        try:
            step()
        except Exception as error:  # noqa: BLE001
            failures.append(f"{label}: {error}")
    try:
        print(f"cold_start_us = {cold_start_figure(parameter_file):.3f}")
    except Exception as error:  # noqa: BLE001
        failures.append(f"cold start: {error}")
    for failure in failures:
        print(f"characterise: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementFailed, spice.SimulationFailed, ValueError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
