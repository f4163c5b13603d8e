#!/usr/bin/env python3
# Whole-loop lock run

import argparse
import math
import pathlib
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import detector  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import split  # noqa: E402
from model import parameters  # noqa: E402
from model.parameters import FREF_HZ as FREF, RATIO  # noqa: E402

TARGET = RATIO * FREF
TREF = 1 / FREF
HOLD_CYCLES = 16
# Run lock's first edge comes this long before the hold that run check measures on the
# whole deck. Placed from the probe's detector zero instead, the fast corner's step
# started 18.4 ps from its hold (row lock_start, at least 20 ps), because the deck held
# 10.3 ps before that zero (CI run of commit e52489b).
START_OFFSET = 30e-12
PROBE_CYCLES = 8
STEP_CEILING = 2.5e-12
# The reference stays low for 50 ns while the oscillator's tail mirror and the regulator
# settle. At 30 ns the typical corner still had 1.9 MHz of drift to come, and its start
# missed the row by 11 ps.
QUIET = 50e-9
SETTLED = 40e-9
TRIM_RESET = 4
DRIVER_OHMS = 1000
VMID = 0.6

# The bench holds vctrl and C1 through switches from the start until this long before the
# first reference edge, so that the loop starts from the state that the plan gives and the
# oscillator runs at the held vctrl while it settles.
RELEASE_BEFORE = 0.5e-9

SETTLE_BAND = 1e-12
DRIFT_FROM = 14e-9
DRIFT_WINDOW = 4e-9
# The transistor loop settles slower than the model plans (row agreement), so the run
# keeps at least this many cycles: 65 at typical left 121 kHz in the hold window.
MIN_CYCLES = 72
# A corner's lock run stays under 30 minutes at about 4 s of CPU a simulated nanosecond.
MAX_CYCLES = 80
SPLIT_CYCLES = 30
# Run lock of the split form gives the start error and the agreement over the first 30
# cycles of the step, where the model and the transistors differ most. Its hold comes
# from run check, so it needs no hold window of its own.
LOCK_CYCLES = 30
MODEL_TAIL_CYCLES = 1500
# Kv pairs on two workers beside the detector run
CHARACTERISE_WORKERS = 3

# Split form: the behavioural oscillator needs no settling of its own, only the regulator's
# and the bias's, and the check on transistors starts a few ps from the zero so that the
# pump's correction has a sign to read.
SPLIT_QUIET = 20e-9
SPLIT_CALIBRATION = 12e-9
SPLIT_MAX_CYCLES = 400
CHECK_CYCLES = 10
CHECK_OFFSET = 6e-12
CHECK_SKIP = 2
# The behavioural oscillator's phase is a node of its own, so the split runs need no
# 2.5 ps ceiling for the tank. At 5 ps the settle run's edges at typical and slow moved by
# at most 0.12 ps against the CI run of 6109df9, with half the time points.
SPLIT_STEP_CEILING = 5e-12
# The behavioural oscillator's phase is held at zero with vctrl until the release. A .ic
# on it left the typical corner's transient operating point unsolved.
PHASE_HOLD = "sosc xpll.osc_adv 0 release 0 hold_switch\n"

NEEDS = {
    "lock_band", "band_step_hz", "curve_vctrl_v", "curve_hz",
    "kv_low_hz_per_v", "kv_mid_hz_per_v", "kv_high_hz_per_v",
    "q_phase_rad", "q_charge_c", "lock_phase_rad", "kd_a_per_rad",
    "pulse_s", "delay_s", "r_ohm", "c1_f", "c2_f",
}

# The whole deck's operating point fails at some held vctrl values (at fast in band 6 at
# 0.5835 V in the CI run of 3cb895f, where 5 mV either side converged). With gmin raised
# tenfold, dynamic gmin stepping converges there, so a run whose operating point fails is
# made once more with that gmin, and the bench says so.
RETRY_OPTIONS = ("gmin=1e-11", "gmin=1e-10")
OP_FAILED = ("Transient op failed", "operating point could not be simulated")

PROBED = ["v(xpll.tank_p)", "v(xpll.tank_n)", "v(ref_in)", "v(xpll.vctrl)", "v(xpll.xfilt.nz)",
          "v(xpll.hold_p)", "v(xpll.hold_n)", "v(vdd)"]

SAVED = ["v(xpll.tank_p)", "v(xpll.tank_n)", "v(ref_in)", "v(xpll.vctrl)", "v(xpll.xfilt.nz)",
         "v(xpll.hold_p)", "v(xpll.hold_n)", "v(vdd)", "i(vdd)", "v(vdd33)", "i(vdd33)", "v(vdd_rf)"]

PORTS = ("vdd33 vdd 0 vdd_rf ref_in clk_out_p clk_out_n clk_reg cnt_clk bias_en filt_short b0 b1 b2 b3 "
         "fll_en fll_clr sspd_en preset trim0 trim1 trim2 out_div2 rf_good fll_busy drift_lo drift_hi")


class RunFailed(RuntimeError):
    pass


def say(text):
    """Print one line in one write, because the split form's runs report from their own threads."""
    sys.stdout.write(text + "\n")
    sys.stdout.flush()


def run_deck(text, folder, name):
    """Run a whole-loop deck, once more with gmin raised when its operating point fails."""
    try:
        return spice.run(text, folder, name)
    except spice.SimulationFailed:
        log_path = pathlib.Path(folder) / f"{name}.log"
        log = log_path.read_text() if log_path.is_file() else ""
        old, new = RETRY_OPTIONS
        if not any(phrase in log for phrase in OP_FAILED) or old not in text:
            raise
    say(f"loop: run {name} found no operating point, so it runs again with {new}")
    return spice.run(text.replace(old, new), folder, name)


def sequencer_sources(band, vdd_name="{vdd}", out_div2=0):
    """The sequencer's outputs held at the tracking state, each through a driver's resistance."""
    levels = {"bias_en": 1, "filt_short": 0, "fll_en": 0, "fll_clr": 0, "sspd_en": 1, "preset": 0,
              "out_div2": out_div2}
    levels |= {f"b{bit}": band >> bit & 1 for bit in range(4)}
    levels |= {f"trim{bit}": TRIM_RESET >> bit & 1 for bit in range(3)}
    lines = []
    for name, level in levels.items():
        lines.append(f"vs_{name} s_{name} 0 dc {vdd_name if level else 0}")
        lines.append(f"rs_{name} s_{name} {name} {DRIVER_OHMS}")
    return "\n".join(lines)


def pass_devices():
    """Current probes of the regulator's pass devices (drain on vdd33, source on vdd_rf)."""
    text = (ROOT / "circuits" / "ldo.spice").read_text()
    names = re.findall(r"(?im)^(x\S+)\s+vdd33\s+\S+\s+vdd_rf\s+\S+\s+sg13_hv_nmos\b", text)
    if not names:
        raise RunFailed("circuits/ldo.spice has no sg13_hv_nmos from vdd33 to vdd_rf to probe")
    return [f"@n.xpll.xldo.{name.lower()}.nsg13_hv_nmos[ids]" for name in names]


def hold_lines(vctrl, c1, release):
    """The bench's preset: vctrl and C1 held through 10 Ohm switches until release."""
    return f"""* bench preset: vctrl and C1 held until {release * 1e9:.4f} ns, then released
vhold_v hold_v 0 dc {vctrl:.6f}
vhold_c hold_c 0 dc {c1:.6f}
vrelease release 0 pwl(0 1 {release:.6g} 1 {release + 10e-12:.6g} 0)
shold_v hold_v xpll.vctrl release 0 hold_switch
shold_c hold_c xpll.xfilt.nz release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e12
"""


def deck(header, netlist, band, vctrl, reference, stop, data, saved, c1=None, release=None,
         top=ROOT / "circuits" / "pll.spice", cell="pll", extra="", ceiling=STEP_CEILING, out_div2=0):
    c1 = vctrl if c1 is None else c1
    hold = hold_lines(vctrl, c1, release) if release is not None else ""
    return f"""Whole-loop lock run
.include "{header}"
.include "{netlist}"
.include "{top}"

* supplies
vdd33 vdd33 0 dc {{vdd33}}
vdd vdd 0 dc {{vdd}}

* reference through 50 Ohm with 30 ps edges
vref ref_src 0 {reference}
rref ref_src ref_in 50

* sequencer at its tracking state
{sequencer_sources(band, out_div2=out_div2)}

xpll {PORTS} {cell}

* loads: ADC clock-tree driver and the sequencer's inputs
xload_p clk_out_p 0 cap_cmim w=10u l=10u
xload_n clk_out_n 0 cap_cmim w=10u l=10u
xload_reg clk_reg 0 cparasitic c=5f
xload_cnt cnt_clk 0 cparasitic c=5f
xload_good rf_good 0 cparasitic c=3f
xload_busy fll_busy 0 cparasitic c=3f
xload_lo drift_lo 0 cparasitic c=3f
xload_hi drift_hi 0 cparasitic c=3f

.ic v(xpll.vctrl)={vctrl:.6f} v(xpll.xfilt.nz)={c1:.6f}
{hold}{extra}
* Kick the tank with one 80 fC differential pulse, so that every run starts the same
* way. A .ic on the tank would hold vdd_rf through the coil and leave the regulator's
* pass device off at the operating point.
istart xpll.tank_n xpll.tank_p pulse(0 2m 0 20p 20p 40p 1)

* A 1 GOhm shunt on every node lets the operating point converge, because the
* logic's capacitor-only nodes leave the DC matrix singular. It leaks 0.6 nA
* from vctrl, a static phase error of about 10 fs. The slow corner's operating point
* with the drawn bank also needs gmin raised tenfold to converge.
.options method=trap klu rshunt=1e9 gmin=1e-11
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {' '.join(saved)}
tran 1p {stop:.6g} 0 {ceiling:.3g}
wrdata {data} {' '.join(saved)}
rusage totaltime traniter trantime
.endc
.end
"""


def pulse(first_edge, periods):
    return f"pulse(0 {{vdd}} {first_edge:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF if periods > 1 else 1:.6g})"


def differential(data, positive, negative):
    return data[positive] - data[negative]


def at(time, values, when):
    return float(np.interp(when, time, values))


# Lock point from the characterisation

def lock_point(stepping, params, band):
    """Control voltage for 8.0 GHz in this band, and the local gain there, from the settled curve."""
    loop = stepping.Loop(params, band, VMID)
    vlock = stepping.lock_vctrl(loop, band)
    kv = loop.curve.slope(vlock)
    if kv <= 0:
        raise RunFailed(f"the oscillator's gain is {kv:.4g} Hz/V in band {band}: it must rise with vctrl")
    print(f"loop: band {band} reaches 8.0 GHz at {vlock:.4f} V with a local gain of {kv / 1e6:.1f} MHz/V", flush=True)
    return kv, vlock


# Probe of the whole deck

def probe(header, netlist, folder, band, vctrl, kv, delay, width):
    """Run the whole deck for PROBE_CYCLES closed-loop cycles after QUIET and read what the lock run needs.

    vctrl and C1 are held at vctrl until just before the first edge. The probe gives
    the frequency at the preset while the detector samples, the detector's zero from
    the held samples of its edges, the crossings before the first edge and the
    oscillator's drift.
    """
    data_path = folder / "probe.data"
    stop = QUIET + PROBE_CYCLES * TREF + 0.2e-9
    text = deck(header, netlist, band, vctrl, pulse(QUIET, PROBE_CYCLES + 1), stop, data_path.name,
                PROBED, c1=vctrl, release=QUIET - RELEASE_BEFORE)
    run_deck(text, folder, "probe")
    data = measure.read_wrdata(data_path, PROBED)
    time = data["time"]
    tank = differential(data, "v(xpll.tank_p)", "v(xpll.tank_n)")
    control = data["v(xpll.vctrl)"]
    free = measure.frequency_hz(time, tank, SETTLED, QUIET)
    edges = measure.rising_crossings(time, data["v(ref_in)"], float(data["v(vdd)"][-1]) / 2)
    if len(edges) < PROBE_CYCLES:
        raise RunFailed(f"the probe shows {len(edges)} reference edges, not {PROBE_CYCLES + 1}")

    # Estimate the frequency at the first edge's vctrl once a cycle after the first
    reference = at(time, control, edges[0])
    estimates = []
    for start, end in zip(edges[1:-1], edges[2:]):
        inside = (time >= start) & (time <= end)
        mean = np.trapezoid(control[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        estimates.append(measure.frequency_hz(time, tank, start, end) - kv * (mean - reference))
    sampling = float(np.mean(estimates))
    corrected = reference + (TARGET - sampling) / kv
    print(f"loop: probe at {reference:.4f} V runs {free / 1e9:.6f} GHz free and {sampling / 1e9:.6f} GHz sampling "
          f"(spread {np.ptp(estimates) / 1e3:.0f} kHz), so the preset moves to {corrected:.4f} V", flush=True)

    # Read the detector's zero from the held samples
    crossings = measure.rising_crossings(time, tank)
    held = differential(data, "v(xpll.hold_p)", "v(xpll.hold_n)")
    try:
        zero = held_zero(time, held, edges[:-1], measure.phase_errors_s(edges[:-1], crossings), delay, width)
        print(f"loop: the detector's zero lies {zero * 1e12:.1f} ps after the reference edge", flush=True)
    except (RuntimeError, ValueError) as error:
        zero = None
        print(f"loop: the probe gives no detector zero ({error})", flush=True)

    # Fit the free-running drift at a fixed vctrl before the first edge
    centres, frequencies = [], []
    for start in np.arange(DRIFT_FROM, QUIET - DRIFT_WINDOW + 1e-12, DRIFT_WINDOW):
        centre = start + DRIFT_WINDOW / 2
        frequencies.append(measure.frequency_hz(time, tank, start, start + DRIFT_WINDOW)
                           - kv * (at(time, control, centre) - reference))
        centres.append(centre)
    drift = fit_drift(centres, frequencies)
    print(f"loop: the free-running frequency still falls {drift[0] * math.exp(-QUIET / drift[1]) / 1e6:.3f} MHz "
          f"after {QUIET * 1e9:.0f} ns with a time constant of {drift[1] * 1e9:.1f} ns", flush=True)

    # Read the swing and common mode before the first edge
    amplitude, common = swing(time, data["v(xpll.tank_p)"], data["v(xpll.tank_n)"], SETTLED, QUIET - RELEASE_BEFORE)
    print(f"loop: the tank swings {amplitude * 1e3:.1f} mV a side about {common:.4f} V before the first edge",
          flush=True)
    return {
        "corrected": corrected, "sampling_hz": sampling, "drift": drift, "zero": zero,
        "edge_delay": edges[0] - QUIET, "held": vctrl, "crossings": crossings, "kv": kv,
        "amplitude": amplitude, "common": common,
    }


def swing(time, positive, negative, start, stop):
    """Amplitude of each side's sine and the common mode over a window of whole samples."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 20:
        raise RunFailed(f"the window {start * 1e9:.2f} to {stop * 1e9:.2f} ns holds too few samples for the swing")
    span = time[inside][-1] - time[inside][0]
    difference = positive[inside] - negative[inside]
    mean = np.trapezoid(difference, time[inside]) / span
    power = np.trapezoid((difference - mean) ** 2, time[inside]) / span
    common = np.trapezoid((positive[inside] + negative[inside]) / 2, time[inside]) / span
    return float(math.sqrt(2 * power) / 2), float(common)


def fit_drift(times, frequencies):
    """(amplitude, time constant) of an exponential settling f_end + amplitude exp(-t / tau).

    The time constant is searched on a log grid, with the two linear terms fitted by
    least squares at each step.
    """
    times = np.asarray(times, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if times.size < 4 or times.size != frequencies.size:
        raise RunFailed(f"the drift fit needs at least four windows, got {times.size}")
    best = None
    for tau in np.geomspace(3e-9, 3e-6, 400):
        basis = np.column_stack([np.ones_like(times), np.exp(-times / tau)])
        weights, residual, *_ = np.linalg.lstsq(basis, frequencies, rcond=None)
        error = float(np.sum((basis @ weights - frequencies) ** 2))
        if best is None or error < best[0]:
            best = (error, float(weights[1]), float(tau))
    return best[1], best[2]


def settled_preset(probed, kv):
    """vctrl for 8.0 GHz once the deck's start-up drift is over, and at the first edge.

    The probe reads the frequency over its edges, about 4.5 cycles past QUIET, while the
    oscillator is still settling from the deck's start (f = f_end + A exp(-t / tau)).
    The loop ends where the drift is over, so vlock and C1 are placed there, and vctrl
    at the first edge sits lower by the drift still to come, so that the run starts on
    frequency. The split between them then relaxes as the drift decays, at about the
    same rate, instead of leaving the integrator to carry the drift over its slow mode.
    """
    amplitude, tau = probed["drift"]
    read_at = QUIET + (PROBE_CYCLES + 1) / 2 * TREF
    vlock = probed["corrected"] + amplitude * math.exp(-read_at / tau) / kv
    at_edge = vlock - amplitude * math.exp(-QUIET / tau) / kv
    print(f"loop: with the drift over, 8.0 GHz needs {vlock:.4f} V, and at the first edge {at_edge:.4f} V",
          flush=True)
    return vlock, at_edge


def drift_after(drift, first_edge, reference):
    """Frequency offset at a time since the first edge, relative to the deck time reference."""
    amplitude, tau = drift
    return lambda since: amplitude * (math.exp(-(first_edge + since) / tau) - math.exp(-reference / tau))


def lock_start(probed, vctrl, start_error):
    """First edge of a lock run whose vctrl is held at vctrl, and the reference source's start.

    The crossings before the first edge are the probe's, moved by the phase that the
    difference from the probe's held vctrl adds from the start, and the first edge is
    placed start_error before the last of them that the release leaves undisturbed.
    """
    period = 1 / TARGET
    offset_hz = probed["kv"] * (vctrl - probed["held"])
    moved = probed["crossings"] - offset_hz * probed["crossings"] * period
    usable = moved[moved < QUIET - RELEASE_BEFORE]
    edge = usable[-1] - start_error
    while edge > QUIET - 0.1e-9:
        usable = usable[:-1]
        edge = usable[-1] - start_error
    return edge, edge - probed["edge_delay"]


# Detector zero

def held_zero(time, held, edges, errors, delay, width):
    """Phase error at which the held sample during the pump pulse falls through zero.

    A sine is fitted to the held samples against the phase error at each edge, as the
    detector bench does, so the held pedestal is part of the zero.
    """
    samples = []
    for edge in edges:
        inside = (time >= edge + delay - width / 2) & (time <= edge + delay + width / 2)
        if np.count_nonzero(inside) < 2:
            raise RunFailed(f"the run holds no samples in the pulse after the edge at {edge:.6g} s")
        samples.append(np.trapezoid(held[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    zero, _ = detector.lock_delay(np.asarray(errors), np.asarray(samples))
    return float(measure.wrapped_s([zero], 1 / TARGET)[0])


# Model of the step

def load_model():
    try:
        from model import stepping
    except ImportError as error:
        raise RunFailed(f"the phase-domain model cannot be imported ({error})") from None
    return stepping


def model_errors(stepping, params, band, vctrl, c1, error_s, anchor_vctrl, anchor_error_s, cycles, drift=None):
    """Phase error at each of cycles reference edges of the model, started at the first edge.

    drift, when given, is a function of the time since the first edge that gives the
    oscillator's frequency offset from the anchored curve; it is applied a reference
    cycle at a time. The errors are folded to within half a period of the anchored
    lock point.
    """
    loop = stepping.Loop(params, band, vctrl, vc1=c1, phase_rad=2 * math.pi * TARGET * error_s)
    loop.anchor(anchor_vctrl, 2 * math.pi * TARGET * anchor_error_s)
    loop.sspd_en, loop.fll_en, loop.preset, loop.running = True, False, False, True
    edges = np.arange(cycles) * TREF
    if drift is None:
        loop.advance(edges[-1] + TREF / 2, list(edges))
    else:
        anchored = loop.offset_hz
        for edge, until in zip(edges, np.append(edges[1:], edges[-1] + TREF / 2)):
            loop.offset_hz = anchored + drift(edge + TREF / 2)
            loop.advance(until, [edge])
    found = np.array([error for _, error in loop.edges])
    if found.size != cycles:
        raise RunFailed(f"the model saw {found.size} reference edges, not {cycles}")
    return measure.wrapped_s(found, 1 / TARGET, anchor_error_s)


def step_parameters(params):
    """The measured parameters with the names that the step never reads filled in.

    The step runs with the helper off, the preset released and the bias already up,
    so the helper, window and start-up figures do not enter it. The bench does not
    measure them, and each is set to a value that leaves its part of the model idle.
    """
    idle = {"dead_zone_s": 1.0, "helper_current_a": 1e-12, "window_low_v": -1e3, "window_high_v": 1e3,
            "vmid_v": VMID, "rf_good_s": 0.0, "temperature_k": 300.0}
    missing = sorted(NEEDS - set(params))
    if missing:
        raise RunFailed(f"the characterisation gave no {', '.join(missing)}")
    return {**idle, **params}


def plan(stepping, params, band, vlock, start_error, lock_error, at_edge=None, drift=None):
    """C1 offset that cancels the step's slow mode, and the cycles the step needs to stay within 1 ps.

    With at_edge (vctrl at the first edge, where it differs from vlock) or drift (see
    model_errors), the offset from the linearised step is corrected, by two more runs
    of the model, so that the model's mean error over the hold window of a MIN_CYCLES
    run sits on the lock point: the slow mode is then gone at that window.
    Returns (offset, cycles with the offset, cycles of a plain phase step).
    """
    start_error = lock_error + (start_error - lock_error + 0.5 / TARGET) % (1 / TARGET) - 0.5 / TARGET
    anchor = (vlock, 2 * math.pi * TARGET * lock_error)
    offset = stepping.slow_mode_vc1(params, start_error, vlock, anchor=anchor) - vlock
    vctrl = vlock if at_edge is None else at_edge

    if at_edge is not None or drift is not None:
        def late(c1):
            errors = model_errors(stepping, params, band, vctrl, c1, start_error, vlock, lock_error, MIN_CYCLES, drift)
            return errors[-HOLD_CYCLES:].mean() - lock_error
        nudge = 1e-3
        here, there = late(vlock + offset), late(vlock + offset + nudge)
        if there != here:
            offset -= here * nudge / (there - here)

    def settling(start_vctrl, c1, with_drift):
        errors = model_errors(stepping, params, band, start_vctrl, c1, start_error, vlock, lock_error,
                              MODEL_TAIL_CYCLES, with_drift)
        return measure.cycles_to_settle(errors, errors[-HOLD_CYCLES:].mean(), SETTLE_BAND)

    needed, plain_needed = settling(vctrl, vlock + offset, drift), settling(vlock, vlock, None)
    if needed is None or plain_needed is None:
        raise RunFailed(f"the model does not settle within {SETTLE_BAND * 1e12:.0f} ps in {MODEL_TAIL_CYCLES} cycles")
    say(f"loop: the model settles a plain step within 1 ps in {plain_needed} cycles, "
          f"and in {needed} with C1 {offset * 1e3:+.3f} mV from the settled vctrl")
    return offset, needed, plain_needed


# Lock run

def characterise_blocks(header, netlist, folder, corner):
    try:
        import characterise
    except ImportError as error:
        raise RunFailed(f"benches/characterise.py cannot be imported ({error})") from None
    return characterise.measure(header, netlist, folder, corner, needs=NEEDS, workers=CHARACTERISE_WORKERS)


def save_parameters(path, measured, corner):
    from model import parameters
    parameters.save(path, measured, f"signoff bench loop, corner {corner}")


def run(folder, band=None, cycles=None):
    header, netlist = spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST")
    corner = spice.setting("SIGNOFF_CORNER")
    folder.mkdir(parents=True, exist_ok=True)

    # Measure what the step needs, then probe the whole deck at the lock point
    stepping = load_model()
    measured = characterise_blocks(header, netlist, folder / "characterise", corner)
    save_parameters(folder / "parameters.toml", measured, corner)
    params = step_parameters(measured)
    band = int(params["lock_band"]) if band is None else band
    kv, vlock = lock_point(stepping, params, band)
    curve_vlock = vlock
    probed = probe(header, netlist, folder, band, vlock, kv, params["delay_s"], params["pulse_s"])
    vlock, at_edge = settled_preset(probed, kv)

    # Take the zero of Q(phi) where the probe's few edges span too little phase for a fit
    lock_error = float(measure.wrapped_s([params["lock_phase_rad"] / (2 * math.pi * TARGET)], 1 / TARGET)[0])
    zero = probed["zero"]
    if zero is None:
        zero = lock_error
        print(f"loop: the start is placed from the detector curve's zero at {zero * 1e12:.1f} ps", flush=True)

    # Place the first edge, then plan the run from the model, from that edge to the model's
    # lock point, with the drift still to come
    edge, source_start = lock_start(probed, at_edge, zero - START_OFFSET)
    drift = drift_after(probed["drift"], edge, math.inf)
    c1_offset, needed, plain_needed = plan(stepping, params, band, vlock, zero - START_OFFSET, lock_error,
                                           at_edge, drift)
    # The C1 preset rests on the probe, so the form and the count follow the plain step
    if cycles is None:
        cycles = min(MAX_CYCLES, max(MIN_CYCLES, plain_needed + HOLD_CYCLES))
    if plain_needed + HOLD_CYCLES > cycles:
        print(f"loop: the model needs {plain_needed} cycles for a plain step to settle within 1 ps, past the "
              f"{cycles} that a whole deck runs in 30 minutes, so the split form serves", flush=True)
        split_form(header, netlist, folder, stepping, params, band, kv, curve_vlock, probed, zero, lock_error,
                   vlock, at_edge)
        return
    print(f"loop: settled form, {cycles} cycles hold the model's {plain_needed} for a plain step to settle "
          f"within 1 ps ({needed} with the C1 preset) and the hold window", flush=True)

    run_figures, (cpu, points) = lock_run(header, netlist, folder, params, band, at_edge, lock_error,
                                          (edge, source_start, vlock + c1_offset, cycles))
    print_settling(run_figures, band, kv, vlock, cycles)
    print_supply(run_figures)
    print(f"cpu_s = {cpu:.1f}")
    print(f"timepoints = {points}")
    sys.stdout.flush()

    # Compare the model with the run from the same start
    print(f"model_cycles_needed = {needed}")
    print(f"model_plain_cycles_needed = {plain_needed}")
    window = run_figures["window"]
    drift = drift_after(probed["drift"], run_figures["edges"][0], (window[0] + window[1]) / 2)
    modelled = compare(stepping, params, band, run_figures, True, drift, run="lock")
    write_trace(folder / "lock.csv", run_figures["edges"], run_figures["errors"], modelled)


def read_lock(data, probes, params, lock_error, name, hold_cycles=HOLD_CYCLES, hold=None):
    """Figures of a lock run from its record: errors, hold figures, supply, spur and the filter's state.

    With hold, the errors are folded about that phase error instead of the run's own
    hold mean, and the start error is taken from it.
    """
    time = data["time"]
    half = float(data["v(vdd)"][-1]) / 2
    edges = measure.rising_crossings(time, data["v(ref_in)"], half)
    tank = differential(data, "v(xpll.tank_p)", "v(xpll.tank_n)")
    crossings = measure.rising_crossings(time, tank)
    if hold is None:
        figures = measure.loop_figures(edges, crossings, FREF, RATIO, hold_cycles, period_s=1 / TARGET)
        hold_error = figures["mean_error_ps"] * 1e-12
    else:
        hold_error = float(hold)
    errors = measure.wrapped_s(measure.phase_errors_s(edges, crossings), 1 / TARGET, hold_error)
    if hold is not None:
        figures = {"start_error_ps": float(abs(errors[0] - hold_error) * 1e12)}
    slips = measure.cycle_slips(errors, 1 / TARGET)

    # Power over the hold window
    window = (edges[-hold_cycles - 1], edges[-1])
    supply = {}
    if probes:
        core = -measure.mean_power_w(time, data["v(vdd)"], data["i(vdd)"], *window)
        regulated = measure.mean_power_w(time, data["v(vdd_rf)"], sum(data[probe] for probe in probes), *window)
        supply33 = -measure.mean_power_w(time, data["v(vdd33)"], data["i(vdd33)"], *window)

        # Spur from the tank's crossings over the hold window
        modulation = measure.phase_modulation_s(crossings, FREF, *window)
        supply = {"core": core, "regulated": regulated, "supply33": supply33, "modulation": modulation,
                  "spur": measure.modulation_spur_dbc(2 * math.pi * TARGET * modulation)}

    # Preset and offset against where the deck settles
    control = data["v(xpll.vctrl)"]
    inside = (time >= window[0]) & (time <= window[1])
    hold_vctrl = float(np.trapezoid(control[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    # Detector's zero from the held samples of the run's own edges
    held = differential(data, "v(xpll.hold_p)", "v(xpll.hold_n)")
    try:
        zero = held_zero(time, held, edges[:-1], errors[:-1], params["delay_s"], params["pulse_s"])
    except (RuntimeError, ValueError) as error:
        zero = lock_error
        say(f"loop: the held samples of run {name} give no detector zero ({error}), so the offset is taken "
              "from the detector curve's zero")
    return {
        "name": name, "figures": figures, "edges": edges, "crossings": crossings, "errors": errors,
        "slips": slips, "hold_error": hold_error, "window": window, "hold_vctrl": hold_vctrl,
        "start_vctrl": at(time, control, edges[0]), "start_c1": at(time, data["v(xpll.xfilt.nz)"], edges[0]),
        "zero": zero, "time": time, "control": control, "node": data["v(xpll.xfilt.nz)"], **supply,
    }


def lock_run(header, netlist, folder, params, band, at_edge, lock_error, start, hold=None):
    """The whole deck from the planned phase step, with vctrl and C1 preset, for the given cycles.

    With hold, the run's errors are folded about that phase error (see read_lock).
    """
    edge, source_start, c1, cycles = start
    stop = source_start + cycles * TREF + 0.2e-9
    say(f"loop: lock run in band {band} with vctrl held at {at_edge:.4f} V and C1 at {c1:.4f} V until "
        f"{(edge - RELEASE_BEFORE) * 1e9:.2f} ns, first edge at {edge * 1e9:.3f} ns, {cycles} reference cycles "
        f"to {stop * 1e9:.1f} ns")
    probes = pass_devices()
    log = run_deck(deck(header, netlist, band, at_edge, pulse(source_start, cycles + 1), stop, "lock.data",
                         SAVED + probes, c1=c1, release=edge - RELEASE_BEFORE), folder, "lock")
    data = measure.read_wrdata(folder / "lock.data", SAVED + probes)
    return read_lock(data, probes, params, lock_error, "lock", hold=hold), cost(log)


def print_settling(found, band, kv, vlock, cycles, started=None):
    """The start, hold and frequency figures of a settling run, with the run named.

    With started, the start error comes from that run instead.
    """
    figures = found["figures"]
    started = found if started is None else started
    print(f"band = {band}")
    print(f"kv_mhz_per_v = {kv / 1e6:.2f}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    print(f"vctrl_start_v = {found['start_vctrl']:.4f}")
    print(f"c1_start_mv = {(found['start_c1'] - found['start_vctrl']) * 1e3:.3f}")
    print(f"vctrl_hold_v = {found['hold_vctrl']:.4f}")
    print(f"cycles = {cycles}")
    print(f"cycle_slips = {found['slips']}")
    print(f"preset_error_hz = {kv * (found['start_vctrl'] - found['hold_vctrl']):.6g}")
    if started["slips"]:
        print(f"loop: run {started['name']} slipped {started['slips']} oscillator cycles, so it is not a phase step "
              "and gives no start error or agreement", file=sys.stderr, flush=True)
    else:
        print(f"start_error_ps = {started['figures']['start_error_ps']:.6g}")
    for name in ("hold_error_ps", "frequency_error_hz", "settle_ns"):
        print(f"{name} = {figures[name]:.6g}")
    print(f"detector_zero_ps = {found['zero'] * 1e12:.4g}")
    print(f"static_offset_ps = {(found['hold_error'] - found['zero']) * 1e12:.4g}")
    print(f"loop: start_error_ps comes from run {started['name']}, and hold_error_ps, frequency_error_hz and "
          f"settle_ns from run {found['name']}", flush=True)


def print_supply(found):
    print(f"spur_modulation_fs = {found['modulation'] * 1e15:.4g}")
    print(f"spur_dbc = {found['spur']:.4g}")
    print(f"power_mw = {(found['core'] + found['regulated']) * 1e3:.3f}")
    print(f"core_mw = {found['core'] * 1e3:.3f}")
    print(f"regulated_mw = {found['regulated'] * 1e3:.3f}")
    print(f"vdd33_mw = {found['supply33'] * 1e3:.3f}")
    print(f"loop: spur_dbc, power_mw and vdd33_mw come from run {found['name']}", flush=True)


# Split form

def split_form(header, netlist, folder, stepping, params, band, kv, curve_vlock, probed, zero, lock_error,
               vlock, at_edge):
    """The settling run on a behavioural oscillator and dividers, and two runs on transistors.

    Run check starts in lock, runs ten reference cycles and measures where the whole
    deck holds. Run lock then makes the phase step from that hold on the whole deck,
    for LOCK_CYCLES, and gives the start error and the agreement. Both start from the
    probe of the whole deck, one after the other, beside the settling run.
    """
    with ThreadPoolExecutor(2) as pool:
        settling = pool.submit(settling_run, header, netlist, folder, stepping, params, band, kv, curve_vlock,
                               probed, zero, lock_error)
        transistors = pool.submit(transistor_runs, header, netlist, folder, stepping, params, band, probed, zero,
                                  vlock, at_edge)
        settled_figures, plain_needed, cycles, settle_cost = settling.result()
        checked, check_cost, locked, lock_cost = transistors.result()

    print_settling(settled_figures, band, kv, curve_vlock, cycles, started=locked)
    print_supply(checked)
    print_hold(checked, zero)
    print(f"cpu_s = {settle_cost[0]:.1f}")
    print(f"timepoints = {settle_cost[1]}")
    print(f"check_cpu_s = {check_cost[0]:.1f}")
    print(f"check_timepoints = {check_cost[1]}")
    print(f"lock_cpu_s = {lock_cost[0]:.1f}")
    print(f"lock_timepoints = {lock_cost[1]}")
    print("loop: cpu_s and timepoints are those of run settle, check_cpu_s and check_timepoints of run check, "
          "lock_cpu_s and lock_timepoints of run lock", flush=True)
    print(f"model_plain_cycles_needed = {plain_needed}")
    modelled = compare(stepping, params, band, settled_figures, True, run="settle", anchor_vctrl=curve_vlock,
                       agreement=False)
    write_trace(folder / "settle.csv", settled_figures["edges"], settled_figures["errors"], modelled)

    # Compare the model with the whole deck's phase step about the hold of run check
    drift = drift_after(probed["drift"], locked["edges"][0], checked["hold_time"])
    lock_modelled = lock_agreement(stepping, params, band, locked, checked, drift)
    write_trace(folder / "lock.csv", locked["edges"], locked["errors"], lock_modelled)
    report_check(checked, params)


def transistor_runs(header, netlist, folder, stepping, params, band, probed, zero, vlock, at_edge):
    """Run check, then run lock with its step placed START_OFFSET before the hold that run check found."""
    checked, check_cost = lock_check(header, netlist, folder, params, band, probed, zero, vlock, at_edge)
    hold = checked["hold"]
    edge, source_start = lock_start(probed, at_edge, hold - START_OFFSET)
    drift = drift_after(probed["drift"], edge, math.inf)
    c1_offset, _, _ = plan(stepping, params, band, vlock, hold - START_OFFSET, hold, at_edge, drift)
    locked, lock_cost = lock_run(header, netlist, folder, params, band, at_edge, hold,
                                 (edge, source_start, vlock + c1_offset, LOCK_CYCLES), hold=hold)
    return checked, check_cost, locked, lock_cost


def lock_agreement(stepping, params, band, found, checked, drift):
    """The model against the whole deck's phase step, anchored where run check holds."""
    if found["slips"]:
        raise RunFailed(f"run {found['name']} slipped {found['slips']} oscillator cycles, so it is not a phase step")
    errors, hold_error = found["errors"], found["hold_error"]
    modelled = model_errors(stepping, params, band, found["start_vctrl"], found["start_c1"], errors[0],
                            checked["lock_vctrl"], hold_error, errors.size, drift)
    share = measure.step_error_pct(errors, modelled, errors[0] - hold_error)
    print(f"lock_edges = {errors.size}")
    print(f"loop: the model follows the transistors within {share:.1f}% of the step over the {errors.size} edges "
          f"of run lock, both about the hold of run check", flush=True)
    print(f"step_error_pct = {share:.4g}")
    return modelled


def hold_point(found, params, kv):
    """Where the whole deck holds, from run check.

    The hold is the phase error at which the filter takes no charge in a reference
    cycle, and the lock vctrl the one at which the deck runs at 8.0 GHz, from the mean
    vctrl and frequency over the same cycles. Both refer to the middle of those cycles.
    The first CHECK_SKIP cycles after the release are left out.
    """
    edges = found["edges"][CHECK_SKIP:]
    charges = split.filter_charges(found["time"], found["control"], found["node"], edges,
                                   params["c1_f"], params["c2_f"])
    phase, charge = params["q_phase_rad"], params["q_charge_c"]
    rising = parameters.lock_phase(phase, charge)

    def shape(error):
        return parameters.charge_at(phase, charge, rising + 2 * math.pi * TARGET * np.asarray(error))

    hold = split.charge_zero(found["errors"][CHECK_SKIP:-1], charges, shape, 1 / TARGET)
    time, control = found["time"], found["control"]
    inside = (time >= edges[0]) & (time <= edges[-1])
    mean = float(np.trapezoid(control[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    frequency = split.mean_frequency_hz([edges[0], edges[-1]], found["crossings"])
    return {"hold": hold, "lock_vctrl": mean - (frequency - TARGET) / kv, "hold_time": (edges[0] + edges[-1]) / 2,
            "check_frequency_hz": frequency, "check_mean_vctrl": mean}


def print_hold(found, zero):
    print(f"check_hold_ps = {found['hold'] * 1e12:.4g}")
    print(f"check_hold_from_zero_ps = {(found['hold'] - zero) * 1e12:.4g}")
    print(f"check_lock_vctrl_v = {found['lock_vctrl']:.5f}")
    print(f"check_frequency_error_hz = {found['check_frequency_hz'] - TARGET:.6g}")
    print(f"loop: run check holds where its filter takes no charge, {found['hold'] * 1e12:.2f} ps after the "
          f"reference edge and {(found['hold'] - zero) * 1e12:+.2f} ps from the probe's detector zero; "
          "run lock's start error and agreement are taken about it", flush=True)


def settling_run(header, netlist, folder, stepping, params, band, kv, vlock, probed, zero, lock_error):
    """The plain phase step on the behavioural oscillator and dividers, run for the model's count.

    The oscillator follows the lock band's curve, so vctrl and C1 are preset from
    the curve alone. A calibration run at the held vctrl sets the drive for the
    probe's swing and gives the tank's crossings, from which the first edge is placed.
    """
    loop_model = stepping.Loop(params, band, VMID)
    coefficients, miss = split.curve_polynomial(loop_model.curve, vlock, TARGET)
    resistance = split.tank_resistance((ROOT / "circuits" / "coil.spice").read_text(), TARGET)
    mirror = split.tail_ratio((ROOT / "circuits" / "vco_core.spice").read_text())
    pll_text = (ROOT / "circuits" / "pll.spice").read_text()
    target = probed["amplitude"]
    say(f"loop: settle: the oscillator follows the curve within {miss / 1e3:.1f} kHz over "
          f"{split.CURVE_SPAN * 1e3:.0f} mV of vctrl, behind {resistance:.0f} Ohm a side")

    # Calibrate the drive against the probe's swing
    top = folder / "pll_split.spice"
    top.write_text(split.settling_top(pll_text, vlock, coefficients, target, probed["common"], resistance, TARGET, mirror))
    saved = ["v(xpll.tank_p)", "v(xpll.tank_n)", "v(ref_in)", "v(vdd)"]
    stop = SPLIT_CALIBRATION
    run_deck(deck(header, netlist, band, vlock, pulse(stop + 1e-9, 1), stop, "calibrate.data", saved,
                   release=stop + 1e-9, top=top, cell="pll_split", extra=PHASE_HOLD,
                   ceiling=SPLIT_STEP_CEILING),
              folder, "calibrate")
    data = measure.read_wrdata(folder / "calibrate.data", saved)
    measured, _ = swing(data["time"], data["v(xpll.tank_p)"], data["v(xpll.tank_n)"], stop / 2, stop)
    crossings = measure.rising_crossings(data["time"], differential(data, "v(xpll.tank_p)", "v(xpll.tank_n)"))
    crossings = crossings[crossings > stop / 2]
    sources = split.source_crossings(0.0, TARGET, stop + 1 / TARGET)
    lag = float(np.median(measure.wrapped_s(crossings - sources[np.searchsorted(sources, crossings) - 1],
                                            1 / TARGET, 0.0)))
    drive = target * target / measured
    say(f"loop: settle: the calibration swings {measured * 1e3:.1f} mV a side against the probe's "
          f"{target * 1e3:.1f} mV, so the drive moves to {drive * 1e3:.1f} mV; the tank crosses "
          f"{lag * 1e12:.1f} ps after its source")
    top.write_text(split.settling_top(pll_text, vlock, coefficients, drive, probed["common"], resistance, TARGET, mirror))

    # Size the run for a plain step from the model, which shares the oscillator's curve
    start_error = zero - START_OFFSET
    _, _, plain_needed = plan(stepping, params, band, vlock, start_error, lock_error)
    cycles = max(MIN_CYCLES, plain_needed + HOLD_CYCLES)
    if cycles > SPLIT_MAX_CYCLES:
        raise RunFailed(f"a plain step needs {cycles} cycles with the hold window, past the settling run's cap "
                        f"of {SPLIT_MAX_CYCLES}")
    say(f"loop: settle: {cycles} cycles hold the model's {plain_needed} for a plain step to settle within 1 ps "
          "and the hold window, with C1 started at vctrl")

    # Place the first edge start_error before a crossing past the quiet time
    crossings = split.source_crossings(0.0, TARGET, SPLIT_QUIET + 2e-9) + lag
    edge = crossings[crossings - start_error > SPLIT_QUIET][0] - start_error
    source_start = edge - probed["edge_delay"]
    stop = source_start + cycles * TREF + 0.2e-9
    say(f"loop: settle: step in band {band} with vctrl and C1 held at {vlock:.4f} V until "
          f"{(edge - RELEASE_BEFORE) * 1e9:.2f} ns, first edge at {edge * 1e9:.3f} ns, {cycles} reference cycles "
          f"to {stop * 1e9:.1f} ns")
    saved = SAVED[:8] + ["v(xpll.osc_adv)"]
    log = run_deck(deck(header, netlist, band, vlock, pulse(source_start, cycles + 1), stop, "settle.data", saved,
                         release=edge - RELEASE_BEFORE, top=top, cell="pll_split",
                         extra=PHASE_HOLD, ceiling=SPLIT_STEP_CEILING), folder, "settle")
    data = measure.read_wrdata(folder / "settle.data", saved)
    return read_lock(data, [], params, lock_error, "settle"), plain_needed, cycles, cost(log)


def lock_check(header, netlist, folder, params, band, probed, zero, vlock, at_edge):
    """Ten reference cycles of the whole deck preset in lock, a few ps early of the zero, and its hold."""
    edge, source_start = lock_start(probed, at_edge, zero - CHECK_OFFSET)
    stop = source_start + CHECK_CYCLES * TREF + 0.2e-9
    say(f"loop: check: whole deck with vctrl held at {at_edge:.4f} V and C1 at {vlock:.4f} V, first edge at "
        f"{edge * 1e9:.3f} ns, {CHECK_CYCLES} reference cycles to {stop * 1e9:.1f} ns")
    probes = pass_devices()
    log = run_deck(deck(header, netlist, band, at_edge, pulse(source_start, CHECK_CYCLES + 1), stop, "check.data",
                        SAVED + probes, c1=vlock, release=edge - RELEASE_BEFORE), folder, "check")
    data = measure.read_wrdata(folder / "check.data", SAVED + probes)
    found = read_lock(data, probes, params, zero, "check", hold_cycles=CHECK_CYCLES - CHECK_SKIP)
    found["zero"] = zero
    found.update(hold_point(found, params, probed["kv"]))
    say(f"loop: check: the whole deck holds at {found['hold'] * 1e12:.2f} ps, "
        f"{(found['hold'] - zero) * 1e12:+.2f} ps from the probe's detector zero, and runs at 8.0 GHz at "
        f"{found['lock_vctrl']:.4f} V")
    return found, cost(log)


def report_check(found, params):
    """The check's count and the sign of its correction; either wrong fails the bench."""
    edges = found["edges"]
    counts = split.cycle_counts(edges, found["crossings"])
    charges = split.filter_charges(found["time"], found["control"], found["node"], edges,
                                   params["c1_f"], params["c2_f"])
    slope = split.correction_slope(found["errors"][:-1], found["zero"], charges)
    expected = params["kd_a_per_rad"] * TREF * 2 * math.pi * TARGET
    print(f"check_cycles = {counts.size}")
    print(f"check_count_min = {int(counts.min())}")
    print(f"check_count_max = {int(counts.max())}")
    print(f"check_start_error_ps = {(found['errors'][0] - found['zero']) * 1e12:.4g}")
    print(f"check_end_error_ps = {(found['errors'][-1] - found['zero']) * 1e12:.4g}")
    print(f"check_correction_fc_per_ps = {slope * 1e15 * 1e-12:.4g}")
    print(f"check_correction_ratio = {slope / expected:.4g}")
    print(f"loop: check: {counts.size} reference cycles of {int(counts.min())} to {int(counts.max())} oscillator "
          f"cycles; the filter takes {slope * 1e3:.3g} fC per ps past the zero, {slope / expected:.2f} of the "
          "detector curve's Kd", flush=True)
    if counts.size != CHECK_CYCLES or np.any(counts != RATIO):
        raise RunFailed(f"the check counts {counts.tolist()} oscillator cycles a reference cycle, not {RATIO}")
    if slope <= 0:
        raise RunFailed("the check's correction has the wrong sign: a late oscillator lowers vctrl")


def write_trace(path, edges, errors, modelled=None):
    """Phase error at each edge for the plot, with the model's beside it when there is one."""
    with open(path, "w") as table:
        table.write("time_ns,error_ps" + (",model_ps" if modelled is not None else "") + "\n")
        for index, (edge, error) in enumerate(zip(edges, errors)):
            extra = f",{modelled[index] * 1e12:.4f}" if modelled is not None else ""
            table.write(f"{edge * 1e9:.4f},{error * 1e12:.4f}{extra}\n")


def compare(stepping, params, band, found, settled, drift=None, run="lock", anchor_vctrl=None, agreement=True):
    """Run the model from the run's first edge and print its remaining error and the agreement.

    The model is anchored at the run's hold mean vctrl unless anchor_vctrl is given.
    Without agreement only the remaining errors are printed.
    """
    errors, slips, hold_error = found["errors"], found["slips"], found["hold_error"]
    anchor_vctrl = found["hold_vctrl"] if anchor_vctrl is None else anchor_vctrl
    start_vctrl, start_c1 = found["start_vctrl"], found["start_c1"]
    count = errors.size
    modelled = model_errors(stepping, params, band, start_vctrl, start_c1, errors[0], anchor_vctrl, hold_error,
                            count + MODEL_TAIL_CYCLES, drift)
    final = modelled[-HOLD_CYCLES:].mean()
    remaining = measure.remaining_error_s(modelled[:count], final, HOLD_CYCLES)
    print(f"model_remaining_error_ps = {remaining * 1e12:.4g}")
    print(f"model_frequency_error_hz = {hold_frequency_error(modelled[count - HOLD_CYCLES:count]):.4g}")

    # Show the tail that a plain phase step would leave over the same run
    plain = model_errors(stepping, params, band, start_vctrl, start_vctrl, errors[0], anchor_vctrl, hold_error,
                         count + MODEL_TAIL_CYCLES, drift)
    plain_final = plain[-HOLD_CYCLES:].mean()
    print(f"model_plain_remaining_error_ps = {measure.remaining_error_s(plain[:count], plain_final, HOLD_CYCLES) * 1e12:.4g}")
    print(f"model_plain_frequency_error_hz = {hold_frequency_error(plain[count - HOLD_CYCLES:count]):.4g}")
    print(f"loop: the model's remaining errors are predicted from the first edge of run {run}", flush=True)

    if slips or not agreement:
        return modelled[:count]
    compared = count if settled else min(SPLIT_CYCLES, count)
    start = errors[0] - hold_error
    share = measure.step_error_pct(errors[:compared], modelled[:compared], start)
    form = "settled run" if settled else f"first {compared} cycles of the run"
    print(f"loop: the model follows the transistors within {share:.1f}% of the step over the {form} {run}",
          flush=True)
    print(f"step_error_pct = {share:.4g}")
    return modelled[:count]


def hold_frequency_error(errors):
    """Frequency error from the slope of the phase error over a window of reference edges."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2:
        raise RunFailed(f"{errors.size} edges give no slope")
    slope = np.polyfit(np.arange(errors.size) * TREF, errors, 1)[0]
    return float(abs(slope) * TARGET)


def cost(log):
    """CPU seconds and time points of a finished run, from its log text."""
    cpu = re.search(r"Transient analysis time = (\S+)", log)
    points = re.search(r"No. of Data Rows : (\d+)", log)
    if not (cpu and points):
        raise RunFailed("the run's log gives no analysis time or row count")
    return float(cpu[1]), int(points[1])


def timing(folder, nanoseconds):
    """Time the whole-loop deck for a few nanoseconds and project a settled run's CPU time."""
    header, netlist = spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST")
    folder.mkdir(parents=True, exist_ok=True)
    stop = nanoseconds * 1e-9
    log = spice.run(deck(header, netlist, 8, VMID, pulse(1e-9, 100), stop, "timing.data", SAVED + pass_devices()),
                    folder, "timing")
    cpu, points = cost(log)
    print(f"timed_ns = {nanoseconds}")
    print(f"cpu_s = {cpu:.2f}")
    print(f"timepoints = {points}")
    print(f"ms_per_point = {cpu / points * 1e3:.3f}")
    for settle in (280, 600):
        needed = (settle * 1e-9 + HOLD_CYCLES * TREF) / STEP_CEILING
        print(f"projected_{settle}ns_min = {needed * cpu / points / 60:.1f}")


def main():
    parser = argparse.ArgumentParser(description="Whole-loop lock run on transistors, compared with the model")
    parser.add_argument("--cycles", type=int, help="reference cycles in the lock run; by default the model's count")
    parser.add_argument("--band", type=int, help="preset band code; by default the one nearest 8.0 GHz")
    parser.add_argument("--time", type=float, metavar="NS", help="only time the deck over NS nanoseconds")
    args = parser.parse_args()
    try:
        folder = pathlib.Path(spice.setting("SIGNOFF_DIR"))
        if args.time:
            timing(folder, args.time)
        else:
            run(folder, args.band, args.cycles)
    except (RunFailed, ValueError, RuntimeError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
