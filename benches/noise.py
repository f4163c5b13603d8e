#!/usr/bin/env python3
# Noise sources for the jitter estimate

import argparse
import json
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
import measure as waveforms  # noqa: E402
import oscillator  # noqa: E402
import spice  # noqa: E402
from model import noise as model_noise  # noqa: E402
from model import parameters  # noqa: E402
from model.parameters import FREF_HZ, RATIO  # noqa: E402

BOLTZMANN = 1.380649e-23

POINTS_PER_CYCLE = 200
SETTLE_CYCLES = 16
SETTLE_LIMIT_CYCLES = 64
SETTLE_TOLERANCE = 0.02
KICKS = 24
QUIET_CYCLES = 5
KICK_SHARE = 0.01
KICK_EDGE = 1e-12
KICK_FLAT = 2e-12
BIAS_POINTS = 16
PUSHING_STEP_V = 0.010
PUSHING_START_CYCLES = 64
PUSHING_STOP_CYCLES = 112
GRID_HZ = np.logspace(3, 9, 121)
WHITE_FLOOR_HZ = 1e8
CAPTION = "estimate from simulated sensitivities and device noise"

# Loop gain that the jitter needs, measured by this bench itself
LOOP_NEEDS = ("kv", "q", "delay", "filter")
LOCK_WINDOW_V = (0.35, 0.85)

# Devices whose noise belongs to each source
OSCILLATOR_BLOCKS = ("xvco", "xbank", "xbias")
SUPPLY_BLOCKS = ("xldo", "xbias")
PUMP_BLOCKS = ("xpumpc",)


def say(text):
    print("noise: " + text, flush=True)


# Netlist reading

def subcircuit(netlist_text, name):
    """Lines of one .subckt block, from its header to its .ends."""
    match = re.search(r"^\s*\.subckt\s+%s\s.*?^\s*\.ends\b[^\n]*" % re.escape(name),
                      netlist_text, re.I | re.M | re.S)
    if not match:
        raise ValueError("the netlist holds no subcircuit %s" % name)
    return match.group(0)


def spice_number(text):
    """A SPICE value such as 0.2n or 1.35 as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError("%r is not a SPICE number" % text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def coil_values(netlist_text):
    """Differential inductance and series resistance of the coil's pi model."""
    body = subcircuit(netlist_text, "coil")
    inductors, resistors, coupling = {}, [], 0.0
    for line in body.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        kind = fields[0][0].lower()
        if kind == "l":
            inductors[fields[0].lower()] = spice_number(fields[3])
        elif kind == "r":
            resistors.append(spice_number(fields[3]))
        elif kind == "k":
            coupling = spice_number(fields[3])
    if len(inductors) != 2 or not resistors:
        raise ValueError("the coil subcircuit must hold two inductors and their resistors")
    l1, l2 = inductors.values()
    return l1 + l2 + 2 * coupling * math.sqrt(l1 * l2), sum(resistors)


def held_core(netlist_text):
    """The oscillator core with its bases brought out as ports, so a bench can hold them."""
    body = subcircuit(netlist_text, "vco_core")
    header, rest = body.split("\n", 1)
    if not re.search(r"\bbase_p\b", rest) or not re.search(r"\bbase_n\b", rest):
        raise ValueError("vco_core has no nodes base_p and base_n to hold")
    header = re.sub(r"\bvco_core\b", "vco_core_held", header, count=1) + " base_p base_n"
    return header + "\n" + rest


# Raw files

def read_raw(path):
    """Vectors of an ASCII rawfile, by name, for a real-valued plot."""
    path = Path(path)
    if not path.is_file():
        raise ValueError("%s: no such file" % path)
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise ValueError("%s: not an ASCII rawfile with variables and values" % path) from None
    names = []
    for line in lines[start:start + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 3:
            raise ValueError("%s: unreadable variable line %r" % (path, line))
        names.append(fields[2])
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        try:
            numbers.append(float(fields[-1]))
        except ValueError:
            raise ValueError("%s: unreadable value line %r" % (path, line)) from None
    if len(numbers) != count * points or points < 1:
        raise ValueError("%s: %d values where %d variables of %d points are declared"
                         % (path, len(numbers), count, points))
    table = np.array(numbers).reshape(points, count)
    return {name: table[:, k] for k, name in enumerate(names)}


def read_columns(path, count):
    """A wrdata table of count columns under a header line."""
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError("%s: %s" % (path, error)) from None
    if table.shape[1] != count or table.shape[0] < 10:
        raise ValueError("%s: expected %d columns and at least 10 rows, got %s" % (path, count, table.shape))
    return table


def device_psd(vectors, blocks):
    """Each device's output noise PSD (squared density) for devices inside the given instances.

    ngspice lists a device and then its separate mechanisms under longer names, so
    only names that do not extend another listed name are devices.
    """
    names = [name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in names
               if not any(other != name and (name.startswith(other + "_") or name.startswith(other + " "))
                          for other in names)]
    chosen = {}
    for name in devices:
        parts = name[len("onoise_"):].split(".")
        if len(parts) > 2 and parts[1] in blocks:
            chosen[name[len("onoise_"):]] = np.asarray(vectors[name], float) ** 2
    if not chosen:
        raise ValueError("the noise run lists no device inside %s" % ", ".join(blocks))
    broken = [name for name, psd in chosen.items() if not np.all(np.isfinite(psd))]
    if broken:
        raise ValueError("the noise run gave NaN or infinite noise for %s" % ", ".join(broken))
    return chosen


def loglog(f, x, y):
    """y at f, interpolated in log-log (y may hold zeros)."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    floor = max(np.max(y) * 1e-30, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(x), np.log(np.maximum(y, floor))))


# Impulse sensitivity function

def settled_time(time, vd, tolerance=None, tail=8):
    """Start of the first cycle after which every cycle's peak lies within tolerance of the final peak."""
    tolerance = SETTLE_TOLERANCE if tolerance is None else tolerance
    rises = np.asarray(waveforms.rising_crossings(time, vd))
    if rises.size < tail + 2:
        raise ValueError("only %d rising crossings; the oscillator did not start" % rises.size)
    peaks = np.array([np.max(np.abs(vd[(time >= a) & (time < b)])) for a, b in zip(rises[:-1], rises[1:])])
    final = np.mean(peaks[-4:])
    if np.ptp(peaks[-tail:]) > tolerance * final:
        raise ValueError("the amplitude still moves by %.1f%% over the last %d cycles at %.3g s"
                         % (100 * np.ptp(peaks[-tail:]) / final, tail, rises[-1]))
    outside = np.nonzero(np.abs(peaks - final) > tolerance * final)[0]
    return float(rises[outside[-1] + 1] if outside.size else rises[0])


def kick_times(frequency_hz, start_s, count=KICKS, quiet=QUIET_CYCLES):
    """Kick centres spaced by quiet + 1/count cycles, so they walk once through the cycle."""
    period = 1.0 / frequency_hz
    return start_s + period * (quiet + 1.0 / count) * np.arange(count)


def kick_source(times, current_a, edge=KICK_EDGE, flat=KICK_FLAT):
    """PWL differential current into tank_p, one trapezoid centred on each time."""
    points = [(0.0, 0.0)]
    for t in times:
        start = t - edge - flat / 2
        points += [(start, 0.0), (start + edge, current_a), (start + edge + flat, current_a),
                   (start + 2 * edge + flat, 0.0)]
    text = ["ikick tank_n tank_p pwl("]
    for k in range(0, len(points), 4):
        text.append("+ " + " ".join("%.6e %.6e" % point for point in points[k:k + 4]))
    text.append("+ )")
    return text


def kick_charge(current_a, edge=KICK_EDGE, flat=KICK_FLAT):
    return current_a * (edge + flat)


def excess_phase(clean, kicked, frequency_hz):
    """Crossing times of the clean run and the kicked run's phase lead at each, in rad."""
    rows = []
    for finder in (waveforms.rising_crossings, waveforms.falling_crossings):
        reference = np.asarray(finder(*clean))
        moved = np.asarray(finder(*kicked))
        if reference.size < 2 or moved.size < 2:
            raise ValueError("too few zero crossings to compare the kicked and clean runs")
        nearest = np.clip(np.searchsorted(reference, moved), 1, reference.size - 1)
        before = reference[nearest - 1]
        after = reference[nearest]
        matched = np.where(moved - before < after - moved, before, after)
        rows.append(np.column_stack([matched, -2 * math.pi * frequency_hz * (moved - matched)]))
    rows = np.concatenate(rows)
    return rows[np.argsort(rows[:, 0])]


def isf(clean, kicked, kicks, charge_c, qmax_c, frequency_hz, quiet=QUIET_CYCLES):
    """Gamma at the phase of each kick, from the phase step it leaves against the clean run.

    clean, kicked: (time, vd) of the two runs. kicks: kick centre times. Phase zero is
    the clean run's rising differential zero crossing, and a kick of positive charge
    into tank_p that advances the oscillator gives a positive Gamma.
    """
    kicks = np.asarray(kicks, float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise ValueError("need at least two kick times in increasing order")
    if charge_c == 0 or qmax_c <= 0:
        raise ValueError("the kick charge must be non-zero and qmax positive")
    period = 1.0 / frequency_hz
    crossings = excess_phase(clean, kicked, frequency_hz)
    times, lead = crossings[:, 0], crossings[:, 1]
    ends = np.append(kicks[1:], times[-1] + period)

    # Read the settled phase before each kick and after it
    def settled(t0, t1):
        keep = (times >= t0) & (times < t1)
        if np.count_nonzero(keep) < 2:
            raise ValueError("fewer than two crossings between %.4g and %.4g s to read the phase"
                             % (t0, t1))
        return float(np.mean(lead[keep]))

    levels = [settled(kicks[0] - 2 * period, kicks[0] - 0.25 * period)]
    for kick, end in zip(kicks, ends):
        if end - kick < (quiet - 0.5) * period:
            raise ValueError("a kick at %.4g s is followed by under %d quiet cycles" % (kick, quiet - 1))
        levels.append(settled(kick + (quiet - 1.5) * period, end - 0.25 * period))
    steps = np.diff(levels)

    # Find the phase of each kick in the clean run
    rises = np.asarray(waveforms.rising_crossings(*clean))
    index = np.searchsorted(rises, kicks) - 1
    if np.any(index < 0) or np.any(index + 1 >= rises.size):
        raise ValueError("a kick lies outside the clean run's crossings")
    theta = 2 * math.pi * (kicks - rises[index]) / (rises[index + 1] - rises[index])
    gamma = steps * qmax_c / charge_c
    order = np.argsort(theta)
    return theta[order], gamma[order]


def periodic(theta, gamma, points=720):
    """Gamma on a uniform grid over one cycle, by periodic linear interpolation."""
    theta = np.asarray(theta, float)
    gamma = np.asarray(gamma, float)
    if theta.size < 4 or theta.size != gamma.size:
        raise ValueError("need at least four (theta, gamma) pairs of equal length")
    gaps = np.diff(np.concatenate([theta, [theta[0] + 2 * math.pi]]))
    if np.any(gaps <= 0) or gaps.max() > 2 * math.pi / 6:
        raise ValueError("the kicks leave a gap of %.0f degrees in the cycle" % math.degrees(gaps.max()))
    grid = np.linspace(0, 2 * math.pi, points, endpoint=False)
    return grid, np.interp(grid, theta, gamma, period=2 * math.pi)


def gamma_stats(theta, gamma):
    """(rms, mean) of Gamma over one cycle."""
    _, values = periodic(theta, gamma)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def tank_phase_noise(weighted_psd, qmax_c, f_hz):
    """One-sided S_phi in rad^2/Hz from a current PSD into the tank already weighted by Gamma.

    For a white source the weighted PSD is Gamma_rms^2 times its i^2/df (Hajimiri and Lee).
    """
    f = np.asarray(f_hz, float)
    return np.asarray(weighted_psd, float) / (qmax_c ** 2 * (2 * math.pi * f) ** 2)


def coil_current_psd(inductance, resistance, f0, temperature_k):
    """The coil's series-resistance noise as a current across the tank at f0."""
    reactance = 2 * math.pi * f0 * inductance
    return 4 * BOLTZMANN * temperature_k * resistance / (resistance ** 2 + reactance ** 2)


def cycle_phase_noise(gamma_at, spectra, frequency, f0, qmax_c, f_hz=GRID_HZ):
    """S_phi by device from its noise at each held point of the cycle.

    gamma_at holds Gamma at the points and spectra each point's device PSDs over
    frequency. The white part is the mean over the points of Gamma^2 times the noise
    at f0. The flicker part, the excess over the floor at WHITE_FLOOR_HZ, goes through
    the mean of Gamma times the square root of the PSD, which takes each device's
    modulation to keep its sign over the cycle.
    """
    gamma_at = np.asarray(gamma_at, float)
    if len(spectra) == 0 or len(spectra) != gamma_at.size:
        raise ValueError("need one device spectrum per held point (%d and %d)"
                         % (len(spectra), gamma_at.size))
    devices = set(spectra[0])
    if any(set(point) != devices for point in spectra):
        raise ValueError("the held points do not list the same devices")
    frequency = np.asarray(frequency, float)
    low = frequency < WHITE_FLOOR_HZ
    below_floor = np.asarray(f_hz) < WHITE_FLOOR_HZ
    result = {}
    for device in sorted(devices):
        white, flicker = 0.0, np.zeros_like(frequency)
        for g, point in zip(gamma_at, spectra):
            psd = point[device]
            white += g ** 2 * float(loglog(f0, frequency, psd))
            excess = np.maximum(psd - loglog(WHITE_FLOOR_HZ, frequency, psd), 0)
            flicker += g * np.sqrt(np.where(low, excess, 0))
        weighted = white / gamma_at.size
        weighted = weighted + loglog(f_hz, frequency, (flicker / gamma_at.size) ** 2) * below_floor
        result[device] = tank_phase_noise(weighted, qmax_c, f_hz)
    return result


def dbc_hz(s_phi):
    """L(f) in dBc/Hz from one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi, float) / 2)


def pushing_hz_per_v(f_low_hz, f_high_hz, v_low, v_high):
    if not v_high > v_low:
        raise ValueError("the supply steps must be distinct and increasing")
    for value in (f_low_hz, f_high_hz):
        if not np.isfinite(value) or value <= 0:
            raise ValueError("a pushing run gave no frequency (%r)" % value)
    return (f_high_hz - f_low_hz) / (v_high - v_low)


def tank_q(f_hz, impedance):
    """Peak frequency, peak |Z| and Q (peak over -3 dB width) of a tank's AC impedance."""
    f = np.asarray(f_hz, float)
    z = np.abs(np.asarray(impedance))
    peak = int(np.argmax(z))
    if peak == 0 or peak == z.size - 1:
        raise ValueError("the tank's resonance lies outside the swept range")
    level = z[peak] / math.sqrt(2)
    below = np.nonzero(z[:peak] < level)[0]
    above = np.nonzero(z[peak:] < level)[0]
    if below.size == 0 or above.size == 0:
        raise ValueError("the sweep does not reach the tank's -3 dB points")
    i, j = below[-1], peak + above[0]
    low = np.interp(level, [z[i], z[i + 1]], [f[i], f[i + 1]])
    high = np.interp(level, [z[j], z[j - 1]], [f[j], f[j - 1]])
    return float(f[peak]), float(z[peak]), float(f[peak] / (high - low))


def sampled_current_psd(gm_a_per_v, pulse_s, capacitance_f, temperature_k, fref_hz=FREF_HZ):
    """The held samples' kT/C as a pump current at vctrl, one-sided A^2/Hz.

    Each side holds kT/C, so the difference holds 2kT/C. The pump turns it into a
    charge gm * pulse * v once a cycle, and independent packets at fref give a
    white current of 2 fref times their variance.
    """
    if min(gm_a_per_v, pulse_s, capacitance_f, temperature_k) <= 0:
        raise ValueError("kT/C needs positive gm, pulse width, capacitance and temperature")
    variance = 2 * BOLTZMANN * temperature_k / capacitance_f
    return 2 * fref_hz * (gm_a_per_v * pulse_s) ** 2 * variance


def gated_psd(f_hz, psd, duty, floor_hz=WHITE_FLOOR_HZ):
    """A noise current switched on for a share duty of each cycle.

    The white part is averaged (duty), while flicker, slow against the reference,
    is carried by the mean of the gate (duty squared).
    """
    f = np.asarray(f_hz, float)
    psd = np.asarray(psd, float)
    white = loglog(floor_hz, f, psd)
    flicker = np.where(f < floor_hz, np.maximum(psd - white, 0), 0)
    return duty * white + duty ** 2 * flicker


# Decks

def lines_of(deck, keep_saves=True):
    """The oscillator deck's lines ahead of its control block.

    A noise run must drop the .save lines, since ngspice then stores no noise vectors.
    """
    lines = deck[:deck.index(".control")].rstrip("\n").splitlines()
    return [line for line in lines if keep_saves or not line.startswith(".save")]


def replace_line(lines, start, new):
    hits = [k for k, line in enumerate(lines) if line.split()[:1] == [start]]
    if len(hits) != 1:
        raise ValueError("the oscillator deck holds %d lines %s, expected one" % (len(hits), start))
    lines[hits[0]:hits[0] + 1] = new
    return lines


def release_filter(lines):
    """Take the reference filter out of its BIAS-state short, as in lock."""
    return [("rsh vss filt_short 1k" if line.split()[:1] == ["rsh"] else line) for line in lines]


def control(*commands):
    return [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale",
            "set wr_vecnames", "set filetype=ascii"] + list(commands) + [".endc", ".end", ""]


def tank_run_deck(header, netlist, band, vctrl, stop_s, kicks=(), current_a=0.0):
    """The loaded oscillator at the jitter step ceiling, with kicks (zero current for the clean run)."""
    deck, _ = oscillator.oscillator_deck(header, netlist, band, vctrl, loads=True)
    step = 1.0 / (RATIO * FREF_HZ) / POINTS_PER_CYCLE
    lines = lines_of(deck) + [".save v(xvco.base_p) v(xvco.base_n)"]
    if len(kicks):
        lines += kick_source(kicks, current_a)
    return "\n".join(lines + control(
        "tran %.4g %.4g 0 %.4g" % (step, stop_s, step),
        "let vd = v(tank_p) - v(tank_n)",
        "wrdata tank.txt vd v(tank_p) v(tank_n) v(xvco.base_p) v(xvco.base_n) v(vdd_rf)"))


def held_deck(header, netlist, band, vctrl, held):
    """The core held at one point of its cycle, for .noise of the current into the tank.

    The coil is left out, because it would short the held tank to vdd_rf at the
    operating point, and its noise is added from its series resistance. The bases
    are held too, since their coupling capacitors are open at the operating point,
    so the small noise of their bias resistors goes into the holders and is lost.
    """
    netlist_text = open(netlist).read()
    deck, _ = oscillator.oscillator_deck(header, netlist, band, vctrl, loads=False)
    lines = [line for line in release_filter(lines_of(deck, keep_saves=False))
             if line.split()[:1] not in (["xcoil"], ["istart"])]
    lines = replace_line(lines, "xvco", [
        "xvco tank_p tank_n vdd_rf vss ib_vco base_p base_n vco_core_held"])
    lines += held_core(netlist_text).splitlines()
    lines += ["xsink_%s %s %s vss vss sg13_lv_nmos w=2u l=0.5u" % (name, name, name)
              for name in ("ib_div1", "ib_buf", "ib_sspd")]
    lines += [
        "* tank and bases held at this point of the cycle",
        "vhtp tank_p 0 dc %.6f" % held["tank_p"],
        "vhtn tank_n 0 dc %.6f" % held["tank_n"],
        "vhbp base_p 0 dc %.6f" % held["base_p"],
        "vhbn base_n 0 dc %.6f" % held["base_n"],
        "* differential current into the tank, 1 V per A",
        "hsense sense 0 poly(2) vhtp vhtn 0 0.5 -0.5",
    ]
    lines = replace_line(lines, "vctl", ["vctl vctl_src 0 dc %.6f ac 1" % vctrl])
    return "\n".join(lines + control("noise v(sense) vctl dec 10 1k 20g 1",
                                     "setplot noise1", "write noise.raw"))


def tank_ac_deck(header, netlist, band, vctrl, f0):
    """The passive tank with its bank and loads, for its loaded Q."""
    deck, _ = oscillator.oscillator_deck(header, netlist, band, vctrl, loads=True)
    lines = [line for line in lines_of(deck) if line.split()[:1] != ["istart"]]
    lines = replace_line(lines, "xvco", ["xsink_ib_vco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=0.5u"])
    lines += ["iac 0 tank_p dc 0 ac 1", "iacn tank_n 0 dc 0 ac 1"]
    return "\n".join(lines + control("ac lin 601 %.6g %.6g" % (0.6 * f0, 1.6 * f0),
                                     "let z = v(tank_p) - v(tank_n)",
                                     "wrdata tank_ac.txt mag(z)"))


def supply_deck(header, netlist, band, vctrl):
    """Regulator and bias under the oscillator and its loads, for .noise of vdd_rf."""
    deck, _ = oscillator.oscillator_deck(header, netlist, band, vctrl, loads=True)
    lines = [line for line in release_filter(lines_of(deck, keep_saves=False))
             if line.split()[:1] != ["istart"]]
    lines = replace_line(lines, "vdd33", ["vdd33 vdd33 0 dc {vdd33} ac 1"])
    return "\n".join(lines + control("noise v(vdd_rf) vdd33 dec 10 1k 1g 1",
                                     "setplot noise1", "write noise.raw"))


def pushed_deck(header, netlist, band, vctrl, vdd_rf, stop_s):
    """The loaded oscillator fed from a source at vdd_rf in place of the regulator."""
    deck, _ = oscillator.oscillator_deck(header, netlist, band, vctrl, loads=True)
    lines = lines_of(deck)
    source = ["vrf vrf_src 0 dc %.6f" % vdd_rf, "rrf vrf_src vdd_rf 0.5",
              "xcrf vdd_rf vss cap_cmim w=70u l=70u"]
    if any(line.split()[:1] == ["xldo"] for line in lines):
        lines = replace_line(lines, "xldo", source + [
            "xsink_ib_ldo ib_ldo ib_ldo vss vss sg13_lv_nmos w=2u l=0.5u"])
        lines = [line for line in lines if line.split()[:1] != ["xwrg"]]
    else:
        lines = replace_line(lines, "vrf", source[:1])
    step = 1.0 / (RATIO * FREF_HZ) / oscillator.POINTS_PER_CYCLE
    return "\n".join(lines + control("tran %.4g %.4g 0 %.4g" % (step, stop_s, step),
                                     "let vd = v(tank_p) - v(tank_n)",
                                     "wrdata tank.txt vd"))


def pump_deck(header, netlist, vctrl):
    """Sampler in track and in hold beside two pumps, for the held level, C_hold, gm and pump noise."""
    lines = [
        "* detector and pump noise",
        ".include %s" % header,
        ".include %s" % netlist,
        "vdd vdd 0 dc {vdd}",
        "vrf vdd_rf 0 dc 1.2",
        "vtank tank_src 0 dc 1.2",
        "rtp tank_src tank_p 120",
        "rtn tank_src tank_n 120",
        "iib_a vdd ib_a dc 50u",
        "iib_b vdd ib_b dc 50u",
        "iib_pb vdd ib_pb dc 50u",
        "iib_pc vdd ib_pc dc 50u",
        "vlow ref_low 0 dc 0",
        "vhigh ref_high 0 dc {vdd}",
        "rra ref_low ref_a 50",
        "rrb ref_high ref_b 50",
        "",
        "* sampler tracking, for the held level",
        "xsspda tank_p tank_n ref_a hold_pa hold_na pulse_a pulse_ba vdd vdd vdd_rf 0 ib_a sspd",
        "",
        "* sampler holding with its pump, for the hold capacitance",
        "* The held nodes float at the operating point, so 1 GOhm ties them to the tracked level.",
        "xsspdb tank_p tank_n ref_b hold_pb hold_nb pulse_b pulse_bb vdd vdd vdd_rf 0 ib_b sspd",
        "rtie_p hold_pb hold_pa 1g",
        "rtie_n hold_nb hold_na 1g",
        "iac 0 hold_pb dc 0 ac 1",
        "xpumpb hold_nb hold_pb ref_high ref_low out_b ref_low ref_low ref_high vdd 0 ib_pb gm_pump",
        "vob out_b 0 dc %.6f" % vctrl,
        "",
        "* pump open to vctrl, inputs at the held level",
        "ecp mid_p 0 hold_pa 0 1",
        "ecn mid_n 0 hold_na 0 1",
        "vgp in_p mid_p dc 0 ac 0.5",
        "vgn in_n mid_n dc 0 ac -0.5",
        "xpumpc in_n in_p ref_high ref_low out_c ref_low ref_low ref_high vdd 0 ib_pc gm_pump",
        "voc out_c 0 dc %.6f" % vctrl,
        "hsense sense 0 voc 1",
    ]
    return "\n".join(lines + control(
        "op",
        "let hold_common = (v(hold_pa) + v(hold_na)) / 2",
        "print hold_common",
        "ac lin 1 10meg 10meg",
        "let hold_cap = 1 / (2 * pi * 1e7 * mag(v(hold_pb)))",
        "let pump_gm = mag(v(sense))",
        "print hold_cap pump_gm",
        "noise v(sense) vgp dec 10 1k 1g 1",
        "setplot noise1", "write noise.raw"))


# Runs

def held_points(data, period_hint):
    """Tank and base voltages at BIAS_POINTS phases of the record's last whole cycle."""
    time, vd = data["time"], data["vd"]
    rises = np.asarray(waveforms.rising_crossings(time, vd))
    if rises.size < 3:
        raise ValueError("the settling run gave too few crossings")
    start, stop = rises[-2], rises[-1]
    if abs((stop - start) / period_hint - 1) > 0.2:
        raise ValueError("the settling run's last cycle is %.4g s long" % (stop - start))
    points = []
    for j in range(BIAS_POINTS):
        t = start + (stop - start) * j / BIAS_POINTS
        points.append({node: float(np.interp(t, time, data["v(%s)" % node]))
                       for node in ("tank_p", "tank_n", "xvco.base_p", "xvco.base_n")})
        points[-1]["base_p"] = points[-1].pop("xvco.base_p")
        points[-1]["base_n"] = points[-1].pop("xvco.base_n")
    return 2 * math.pi * np.arange(BIAS_POINTS) / BIAS_POINTS, points


def run_tank(folder, name, text):
    spice.run(text.replace("wrdata tank.txt", "wrdata %s.txt" % name)
              .replace("write noise.raw", "write %s.raw" % name)
              .replace("wrdata tank_ac.txt", "wrdata %s.txt" % name), folder, name)
    return folder / name


def lock_vctrl(params):
    """The lock band's control voltage at RATIO * FREF_HZ; outside its curve vmid, else the curve's middle.

    A curve of one point is extended by its local Kv inside the lock window.
    """
    volts = np.asarray(parameters.vector(params, "curve_vctrl_v"), float)
    hertz = np.asarray(parameters.vector(params, "curve_hz"), float)
    target = RATIO * FREF_HZ
    if volts.size == 1:
        slope = parameters.number(params, "kv_mid_hz_per_v")
        if slope <= 0:
            raise ValueError("the lock band's Kv must be positive to place its lock voltage")
        return float(np.clip(volts[0] + (target - hertz[0]) / slope, *LOCK_WINDOW_V))
    if hertz.min() <= target <= hertz.max():
        order = np.argsort(hertz)
        return float(np.interp(target, hertz[order], volts[order]))
    if "vmid_v" in params:
        return parameters.number(params, "vmid_v")
    return float(volts[volts.size // 2])


def measure_sources(header, netlist, folder, params):
    """Noise sources (name -> (kind, f_hz, psd)) and diagnostics at one corner."""
    header, netlist = os.path.abspath(header), os.path.abspath(netlist)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    band = int(round(parameters.number(params, "lock_band")))
    vctrl = lock_vctrl(params)
    temperature = parameters.number(params, "temperature_k")
    pulse = parameters.number(params, "pulse_s")
    netlist_text = open(netlist).read()
    coil_l, coil_r = coil_values(netlist_text)
    nominal = RATIO * FREF_HZ
    say("band %d, vctrl %.3f V, coil %.3g nH and %.3g Ohm" % (band, vctrl, coil_l * 1e9, coil_r))

    with ThreadPoolExecutor(max_workers=2) as pool:

        # Start the settling run and the independent decks
        settle_stop = SETTLE_LIMIT_CYCLES / nominal
        settling = pool.submit(run_tank, folder, "settle",
                               tank_run_deck(header, netlist, band, vctrl, settle_stop))
        pump = pool.submit(run_tank, folder, "pump", pump_deck(header, netlist, vctrl))
        supply = pool.submit(run_tank, folder, "supply", supply_deck(header, netlist, band, vctrl))
        tank_ac = pool.submit(run_tank, folder, "tank_ac",
                              tank_ac_deck(header, netlist, band, vctrl, nominal))

        # Read the settled frequency, amplitude and supply
        data = waveforms.read_wrdata(settling.result().with_suffix(".txt"),
                                     ["vd", "v(tank_p)", "v(tank_n)", "v(xvco.base_p)",
                                      "v(xvco.base_n)", "v(vdd_rf)"])
        settled = max(settled_time(data["time"], data["vd"]), SETTLE_CYCLES / nominal)
        f0, amplitude = oscillator.frequency_and_amplitude(data["time"], data["vd"], settled)
        vdd_rf = float(np.mean(data["v(vdd_rf)"][data["time"] >= settled]))
        capacitance = 1 / ((2 * math.pi * f0) ** 2 * coil_l)
        qmax = capacitance * amplitude
        say("settled after %.2f ns at %.4f GHz, %.3f V peak, vdd_rf %.4f V, qmax %.4g C"
            % (settled * 1e9, f0 * 1e-9, amplitude, vdd_rf, qmax))

        # Start the kicked and clean runs
        kicks = kick_times(f0, settled + 1 / f0)
        stop = kicks[-1] + (QUIET_CYCLES + 1) / f0
        current = KICK_SHARE * qmax / kick_charge(1.0)
        charge = kick_charge(current)

        # Give the clean run the same source at zero current, so both runs share their breakpoints
        clean = pool.submit(run_tank, folder, "clean",
                            tank_run_deck(header, netlist, band, vctrl, stop, kicks, 0.0))
        kicked = pool.submit(run_tank, folder, "kicked",
                             tank_run_deck(header, netlist, band, vctrl, stop, kicks, current))

        # Read the pushing late, because the bias nodes take several ns to follow the supply step
        pushing_start = max(settled, PUSHING_START_CYCLES / nominal)
        pushing_stop = pushing_start + (PUSHING_STOP_CYCLES - PUSHING_START_CYCLES) / nominal
        pushed = [pool.submit(run_tank, folder, "push_%s" % tag,
                              pushed_deck(header, netlist, band, vctrl, vdd_rf + step, pushing_stop))
                  for tag, step in (("low", -PUSHING_STEP_V), ("high", PUSHING_STEP_V))]

        # Hold the core at points of its cycle
        phases, held = held_points(data, 1 / f0)
        held_runs = [pool.submit(run_tank, folder, "held%02d" % j,
                                 held_deck(header, netlist, band, vctrl, point))
                     for j, point in enumerate(held)]

        # Read Gamma from the kicked and clean runs
        runs = [waveforms.read_wrdata(run.result().with_suffix(".txt"), ["vd"])
                for run in (clean, kicked)]
        theta, gamma = isf((runs[0]["time"], runs[0]["vd"]), (runs[1]["time"], runs[1]["vd"]),
                           kicks, charge, qmax, f0)
        gamma_rms, gamma_dc = gamma_stats(theta, gamma)
        say("Gamma rms %.4f, Gamma dc %.4f over %d kicks of %.3g C (%.2f%% of qmax)"
            % (gamma_rms, gamma_dc, len(kicks), charge, 100 * charge / qmax))

        # Weight each device's noise by Gamma
        gamma_at = np.interp(phases, theta, gamma, period=2 * math.pi)
        spectra = []
        for run in held_runs:
            vectors = read_raw(run.result().with_suffix(".raw"))
            spectra.append(device_psd(vectors, OSCILLATOR_BLOCKS))
        by_device = cycle_phase_noise(gamma_at, spectra, vectors["frequency"], f0, qmax)
        by_device["coil"] = tank_phase_noise(
            gamma_rms ** 2 * coil_current_psd(coil_l, coil_r, f0, temperature), qmax, GRID_HZ)
        s_oscillator = np.sum(list(by_device.values()), axis=0)
        by_block = {}
        for device, value in by_device.items():
            block = device.split(".")[1] if "." in device else device
            by_block[block] = by_block.get(block, 0) + value
        l_1mhz = float(dbc_hz(loglog(1e6, GRID_HZ, s_oscillator)))

        # Measure the loaded tank
        ac = read_columns(tank_ac.result().with_suffix(".txt"), 2)
        tank_peak_hz, tank_ohm, loaded_q = tank_q(ac[:, 0], ac[:, 1])
        coil_q = 2 * math.pi * f0 * coil_l / coil_r
        tank_power = amplitude ** 2 / (2 * tank_ohm)

        # Read the supply noise and the pushing
        vectors = read_raw(supply.result().with_suffix(".raw"))
        supply_psd = sum(device_psd(vectors, SUPPLY_BLOCKS).values())
        supply_psd = loglog(GRID_HZ, vectors["frequency"], supply_psd)
        frequencies = []
        for run in pushed:
            wave = waveforms.read_wrdata(run.result().with_suffix(".txt"), ["vd"])
            frequencies.append(oscillator.frequency_and_amplitude(
                wave["time"], wave["vd"], pushing_start)[0])
        pushing = pushing_hz_per_v(frequencies[0], frequencies[1],
                                   vdd_rf - PUSHING_STEP_V, vdd_rf + PUSHING_STEP_V)

        # Read the detector and pump
        pump_log = pump.result().with_suffix(".log").read_text()
        hold_common = spice.printed(pump_log, "hold_common")
        hold_cap = spice.printed(pump_log, "hold_cap")
        pump_gm = spice.printed(pump_log, "pump_gm")
        vectors = read_raw(pump.result().with_suffix(".raw"))
        pump_psd = sum(device_psd(vectors, PUMP_BLOCKS).values())
        duty = pulse * FREF_HZ
        pump_psd = gated_psd(vectors["frequency"], pump_psd, duty)
        pump_psd = loglog(GRID_HZ, vectors["frequency"], pump_psd)
        sampled = sampled_current_psd(pump_gm, pulse, hold_cap, temperature)

    # Add the filter resistor
    resistor = model_noise.filter_resistor_source(params, GRID_HZ.copy())

    sources = {
        "oscillator": ("oscillator", GRID_HZ.copy(), s_oscillator),
        "sampler": ("pump_current", GRID_HZ.copy(), np.full_like(GRID_HZ, sampled)),
        "pump": ("pump_current", GRID_HZ.copy(), pump_psd),
        "filter_resistor": resistor,
        "supply": ("supply_voltage", GRID_HZ.copy(), supply_psd),
    }
    info = {
        "frequency_hz": f0, "amplitude_v": amplitude, "vdd_rf_v": vdd_rf, "vctrl_v": vctrl,
        "tank_capacitance_f": capacitance, "qmax_c": qmax, "kick_charge_c": charge,
        "isf_theta_rad": theta, "isf_gamma": gamma, "gamma_rms": gamma_rms, "gamma_dc": gamma_dc,
        "l_1mhz_dbc_hz": l_1mhz,
        "oscillator_by_block_1mhz_dbc_hz": {block: float(dbc_hz(loglog(1e6, GRID_HZ, value)))
                                            for block, value in by_block.items()},
        "coil_q": coil_q, "tank_q": loaded_q, "tank_peak_hz": tank_peak_hz,
        "tank_parallel_ohm": tank_ohm, "tank_power_w": tank_power, "temperature_k": temperature,
        "pushing_hz_per_v": pushing, "pushing_frequencies_hz": frequencies,
        "hold_common_v": hold_common, "hold_capacitance_f": hold_cap, "pump_gm_a_per_v": pump_gm,
        "pump_duty": duty, "sampler_a2_per_hz": sampled,
    }
    return sources, info


def leeson(info, offset_hz=1e6):
    return model_noise.leeson_dbc_hz(offset_hz, info["frequency_hz"], info["tank_q"],
                                     info["tank_power_w"], info["temperature_k"])


def report(sources, info):
    """Print the oscillator's figures and each source at 1 MHz, all marked as estimates."""
    info["leeson_1mhz_dbc_hz"] = leeson(info)
    say("oscillator at %.4f GHz, Gamma rms %.4f, Gamma dc %.4f, qmax %.4g C"
        % (info["frequency_hz"] * 1e-9, info["gamma_rms"], info["gamma_dc"], info["qmax_c"]))
    say("free-running L(1 MHz) %.2f dBc/Hz, %s" % (info["l_1mhz_dbc_hz"], CAPTION))
    say("Leeson's L(1 MHz) %.2f dBc/Hz beside it, from tank Q %.2f (coil alone %.2f), "
        "%.3g mW in the tank and F = 2" % (info["leeson_1mhz_dbc_hz"], info["tank_q"], info["coil_q"],
                                            info["tank_power_w"] * 1e3))
    for block, value in sorted(info["oscillator_by_block_1mhz_dbc_hz"].items()):
        say("  of which %s %.2f dBc/Hz" % (block, value))
    say("pushing %.4g MHz/V from %.4f and %.4f GHz at vdd_rf %.4f V +- %.0f mV"
        % (info["pushing_hz_per_v"] * 1e-6, info["pushing_frequencies_hz"][0] * 1e-9,
           info["pushing_frequencies_hz"][1] * 1e-9, info["vdd_rf_v"], PUSHING_STEP_V * 1e3))
    say("hold capacitance %.4g fF a side at %.4f V, pump gm %.4g uA/V, duty %.3f"
        % (info["hold_capacitance_f"] * 1e15, info["hold_common_v"], info["pump_gm_a_per_v"] * 1e6,
           info["pump_duty"]))
    units = {"oscillator": "rad^2/Hz", "pump_current": "A^2/Hz", "control_voltage": "V^2/Hz",
             "supply_voltage": "V^2/Hz"}
    for name, (kind, f, psd) in sources.items():
        say("  source %s (%s) at 1 MHz: %.4g %s, %s"
            % (name, kind, loglog(1e6, f, psd), units[kind], CAPTION))


def measure(header, netlist, folder, params):
    """(sources, info) for the model's jitter estimate at one corner, with its figures printed."""
    sources, info = measure_sources(header, netlist, folder, params)
    report(sources, info)
    save_sources(folder, sources, info)
    return sources, info


def read_params(path):
    """Values of a parameter file, lists kept, without the model's completeness check."""
    with open(path, "rb") as handle:
        tables = tomllib.load(handle)
    try:
        return {name: table["value"] for name, table in tables.items()}
    except (TypeError, KeyError):
        raise ValueError("%s: every table needs a value" % path) from None


def save_sources(folder, sources, info):
    """Write the sources (sources.csv, kinds in the header) and the scalar diagnostics (info.json)."""
    folder = Path(folder)
    names = list(sources)
    table = np.column_stack([GRID_HZ] + [loglog(GRID_HZ, sources[n][1], sources[n][2]) for n in names])
    header = ",".join(["f_hz"] + ["%s:%s" % (n, sources[n][0]) for n in names])
    np.savetxt(folder / "sources.csv", table, delimiter=",", header=header, comments="")
    scalars = {key: value for key, value in info.items() if isinstance(value, (int, float))}
    (folder / "info.json").write_text(json.dumps(scalars, indent=1, sort_keys=True) + "\n")


def load_sources(folder):
    """(sources, info) as save_sources wrote them."""
    folder = Path(folder)
    try:
        lines = (folder / "sources.csv").read_text().splitlines()
        info = json.loads((folder / "info.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError("%s: no saved noise sources (%s)" % (folder, error)) from None
    columns = lines[0].split(",") if lines else []
    if len(columns) < 2 or columns[0] != "f_hz" or not all(":" in c for c in columns[1:]):
        raise ValueError("%s: sources.csv must start with f_hz and name:kind columns" % folder)
    table = np.loadtxt(folder / "sources.csv", delimiter=",", skiprows=1, ndmin=2)
    if table.shape[1] != len(columns):
        raise ValueError("%s: sources.csv rows do not match its header" % folder)
    sources = {}
    for k, column in enumerate(columns[1:], start=1):
        name, kind = column.split(":", 1)
        sources[name] = (kind, table[:, 0], table[:, k])
    return sources, info


# Bench noise

def jitter_figures(folder, params, sources, info, run):
    """Print the jitter by source and write the output phase noise for the plot."""
    import plot_noise
    values = params | {"pushing_hz_per_v": float(info["pushing_hz_per_v"])}
    total, shares = model_noise.jitter_s(values, sources)
    for name, share in sorted(shares.items()):
        print("jitter_%s_fs = %.2f" % (name, share * 1e15))
    print("oscillator_1mhz_dbc_hz = %.2f" % info["l_1mhz_dbc_hz"])
    print("leeson_1mhz_dbc_hz = %.2f" % info["leeson_1mhz_dbc_hz"])
    print("pushing_hz_per_v = %.6g" % values["pushing_hz_per_v"])
    say("jitter is %s, since ngspice's devices are silent in a transient" % CAPTION)
    print("jitter_fs = %.2f" % (total * 1e15))

    # Write the output phase noise by source
    grid = model_noise.log_grid(1e3, 1e9, 40)
    output = model_noise.output_phase_noise(values, sources, grid)
    plot_noise.write_table(Path(folder) / "phase_noise.csv", grid, output, run)
    return total


def bench(workers):
    """Loop gain and noise sources measured at this corner, then the jitter by source."""
    import characterise
    header, netlist = spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST")
    folder = Path(spice.setting("SIGNOFF_DIR"))
    corner = spice.setting("SIGNOFF_CORNER")
    run = "signoff bench noise, corner %s" % corner

    # Measure the loop's gain for this bench alone
    # The jitter needs mid-window Kv only, so the window's ends are not run
    params = characterise.measure(header, netlist, folder / "characterise", corner, LOOP_NEEDS, workers,
                                  points=(characterise.MIDDLE,))
    names = {name: run for name in params}
    parameters.save(folder / "loop_parameters.toml", params, names)

    # Run the noise decks and judge
    sources, info = measure(header, netlist, folder / "noise", params)
    jitter_figures(folder, params, sources, info, run)


def main():
    parser = argparse.ArgumentParser(description="Jitter by source at one corner, or only the noise sources "
                                                 "for a parameter file")
    parser.add_argument("--params", help="parameter file (TOML); without it the bench measures the loop itself")
    parser.add_argument("--header", help="model header, default $SIGNOFF_HEADER")
    parser.add_argument("--netlist", help="cells, default $SIGNOFF_NETLIST")
    parser.add_argument("--folder", help="run folder, default $SIGNOFF_DIR/noise")
    parser.add_argument("--workers", type=int, default=int(os.environ.get("CHARACTERISE_WORKERS", 3)),
                        help="ngspice runs side by side while the loop is measured (default 3)")
    arguments = parser.parse_args()
    try:
        if not arguments.params:
            bench(arguments.workers)
            return
        header = arguments.header or spice.setting("SIGNOFF_HEADER")
        netlist = arguments.netlist or spice.setting("SIGNOFF_NETLIST")
        folder = arguments.folder or os.path.join(spice.setting("SIGNOFF_DIR"), "noise")
        measure(header, netlist, folder, read_params(arguments.params))
    except (spice.SimulationFailed, ValueError, OSError, RuntimeError) as error:
        sys.exit("noise: %s" % error)


if __name__ == "__main__":
    main()
