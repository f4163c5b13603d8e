#!/usr/bin/env python3
# Sampling detector bench

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice  # noqa: E402
from measure import read_wrdata, sampled_gain_v_per_rad, rising_crossings, falling_crossings  # noqa: E402

F_OSC = 8.0e9
F_REF = 250e6
T_REF = 1 / F_REF
REF_EDGE = 1e-9
STEP = 1 / (50 * F_OSC)

# The tank is stood in for by a sine behind its own impedance
TANK_DC = 1.2
TANK_PEAK = 0.4
TANK_OHMS = 120

FINE_PS = [-20, -10, 0, 10, 20]
COARSE_POINTS = 8
RECORD = ("held", "common", "ipump", "irf", "isspd", "ipulse")
GM_STEP = 0.02
GM_VCTRL = [0.25, 0.6, 0.95]
GM_CODES = [0, 4, 7]


def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        sys.exit("detector: %s is not set; run this bench through signoff" % missing)


def run_deck(workdir, name, text):
    return spice.run(text, workdir, name)


def code_lines(code, prefix=""):
    lines = []
    for bit in range(3):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += ["v%strim%d %strim%d_src 0 dc %s" % (prefix, bit, prefix, bit, level),
                  "r%strim%d %strim%d_src %strim%d 1k" % (prefix, bit, prefix, bit, prefix, bit)]
    return lines


def tank_lines(delay, prefix="", ohms=TANK_OHMS):
    """Differential 8 GHz source whose rising differential crossing is late by delay."""
    phase = -360.0 * F_OSC * delay
    return [
        "v%stp %stank_src_p 0 sin(%g %g %g 0 0 %.6f)" % (prefix, prefix, TANK_DC, TANK_PEAK, F_OSC, phase),
        "v%stn %stank_src_n 0 sin(%g %g %g 0 0 %.6f)" % (prefix, prefix, TANK_DC, -TANK_PEAK, F_OSC, phase),
        "r%stp %stank_src_p %stank_p %g" % (prefix, prefix, prefix, ohms),
        "r%stn %stank_src_n %stank_n %g" % (prefix, prefix, prefix, ohms),
    ]


def detector_lines(delay, code=4):
    """Sampler, pump and filter with their sources; vctrl is preset to vmid until 0.5 ns."""
    return [
        "* supplies and bias currents",
        "vdd vdd 0 dc {vdd}",
        "vdd_s vdd_s 0 dc {vdd}",
        "vrf vdd_rf 0 dc 1.2",
        "iib_sspd vdd ib_sspd dc 50u",
        "iib_pump vdd ib_pump dc 50u",
        "",
        "* tank and reference",
    ] + tank_lines(delay) + [
        "xwt1 tank_p 0 cparasitic c=12f",
        "xwt2 tank_n 0 cparasitic c=12f",
        "vref ref_src 0 pulse(0 {vdd} %g 50p 50p %g %g)" % (REF_EDGE, T_REF / 2 - 50e-12, T_REF),
        "rref ref_src ref 50",
        "xwr ref 0 cparasitic c=15f",
        "",
        "* sequencer levels",
        "ven en_src 0 dc {vdd}",
        "ren en_src sspd_en 1k",
        "vpre pre_src 0 pulse({vdd} 0 0.5n 50p 50p 1 2)",
        "rpre pre_src preset 1k",
        "vmid vmid_src 0 dc 0.6",
        "rmid vmid_src vmid 1k",
    ] + code_lines(code) + [
        "",
        "* detector, pump and filter",
        "xsspd tank_p tank_n ref hold_p hold_n pulse pulse_b sspd_en vdd_s vdd_rf 0 ib_sspd sspd",
        "xpump hold_n hold_p pulse pulse_b pump_out trim0 trim1 trim2 vdd 0 ib_pump gm_pump",
        "vam pump_out vctrl dc 0",
        "xfilt vctrl vmid preset vdd 0 loop_filter",
        "xwh1 hold_p 0 cparasitic c=5f",
        "xwh2 hold_n 0 cparasitic c=5f",
        "xwp1 pulse 0 cparasitic c=5f",
        "xwp2 pulse_b 0 cparasitic c=5f",
        "xwv vctrl 0 cparasitic c=10f",
    ]


def phase_deck(header, netlist, name, delay, cycles=2):
    stop = REF_EDGE + cycles * T_REF
    return "\n".join([
        "* detector at %.3f ps" % (delay * 1e12),
        ".include %s" % header,
        ".include %s" % netlist,
    ] + detector_lines(delay) + [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran %g %g 0 %g" % (STEP, stop, STEP),
        "let held = v(hold_p) - v(hold_n)",
        "let common = (v(hold_p) + v(hold_n)) / 2",
        "let ipump = i(vam)",
        "let irf = -i(vrf)",
        "let isspd = -i(vdd_s)",
        "let ipulse = v(pulse)",
        "wrdata %s.txt held common ipump irf isspd ipulse" % name,
        ".endc",
        ".end",
    ]) + "\n"


def cycle_figures(data, cycle, vdd):
    """Held difference during the pulse, charge, pulse width and currents of one reference cycle."""
    missing = [name for name in ("time",) + RECORD if name not in data]
    if missing:
        raise ValueError("cycle record lacks %s" % ", ".join(missing))
    time = np.asarray(data["time"], dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("cycle record: time holds %d values, at least 2 needed" % time.size)
    data = {name: np.asarray(data[name], dtype=float) for name in ("time",) + RECORD}
    for name in RECORD:
        if data[name].shape != time.shape:
            raise ValueError("cycle record: %s holds %d values against %d time points"
                             % (name, data[name].size, time.size))
        if not np.all(np.isfinite(data[name])):
            raise ValueError("cycle record: %s holds NaN or infinite values" % name)
    start = REF_EDGE + cycle * T_REF
    stop = start + T_REF

    # Allow a step short at the end, because the summed stop time lands just past the last sample
    if time[0] > start or time[-1] < stop - STEP:
        raise ValueError("cycle %d [%.6g, %.6g] s is not inside the record [%.6g, %.6g] s"
                         % (cycle, start, stop, time[0], time[-1]))
    window = (time >= start) & (time <= stop)
    rises = rising_crossings(time[window], data["ipulse"][window], vdd / 2)
    falls = falling_crossings(time[window], data["ipulse"][window], vdd / 2)
    if rises.size != 1 or falls.size != 1 or falls[0] <= rises[0]:
        raise RuntimeError("cycle %d: expected one pulse, found %d rising and %d falling edges"
                           % (cycle, rises.size, falls.size))
    on = window & (time >= rises[0]) & (time <= falls[0])

    def mean(name, mask):
        return np.trapezoid(data[name][mask], time[mask]) / (time[mask][-1] - time[mask][0])

    return {
        "held": mean("held", on),
        "common": mean("common", on),
        "charge": np.trapezoid(data["ipump"][window], time[window]),
        "pulse": falls[0] - rises[0],
        "pulse_delay": rises[0] - REF_EDGE - cycle * T_REF,
        "irf": mean("irf", window),
        "isspd": mean("isspd", window),
    }


def run_phases(header, netlist, workdir, vdd, delays, tag):
    def one(item):
        index, delay = item
        name = "%s%02d" % (tag, index)
        run_deck(workdir, name, phase_deck(header, netlist, name, delay))
        data = read_wrdata(os.path.join(workdir, name + ".txt"), RECORD)
        return cycle_figures(data, 1, vdd)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, enumerate(delays)))


def lock_delay(delays, held):
    """Delay at which the fitted held difference falls through zero."""
    delays = np.asarray(delays, dtype=float)
    held = np.asarray(held, dtype=float)
    if delays.ndim != 1 or held.shape != delays.shape:
        raise ValueError("expected as many held values as delays, got shapes %s and %s"
                         % (held.shape, delays.shape))
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(held))):
        raise ValueError("the delays or held values hold NaN or infinite values")
    theta = 2 * math.pi * F_OSC * delays
    basis = np.column_stack([np.ones_like(theta), np.cos(theta), np.sin(theta)])
    (offset, a, b), _, rank, _ = np.linalg.lstsq(basis, held, rcond=None)
    if rank < 3:
        raise ValueError("%d delays give %d independent phases, 3 needed for the fit"
                         % (delays.size, rank))
    amplitude = math.hypot(a, b)
    if amplitude <= abs(offset):
        raise RuntimeError("the held difference never crosses zero (offset %.3g V, swing %.3g V)"
                           % (offset, amplitude))

    # Solve a cos(theta) + b sin(theta) = -offset on the falling side
    alpha = math.atan2(b, a)
    spread = math.acos(-offset / amplitude)
    for candidate in (alpha + spread, alpha - spread):
        if -a * math.sin(candidate) + b * math.cos(candidate) < 0:
            return (candidate % (2 * math.pi)) / (2 * math.pi * F_OSC), amplitude
    raise RuntimeError("no falling zero crossing in the fit")


def gm_deck(header, netlist, common):
    lines = ["* pump transconductance", ".include %s" % header, ".include %s" % netlist,
             "vdd vdd 0 dc {vdd}", "vhi hi 0 dc {vdd}"]
    names = []
    for code in GM_CODES:
        for vctrl in GM_VCTRL:
            for sign, label in ((1, "p"), (-1, "n")):
                tag = "c%dv%03d%s" % (code, int(round(vctrl * 100)), label)
                lines += ["iib_%s vdd ib_%s dc 50u" % (tag, tag),
                          "vip_%s inp_%s 0 dc %.6f" % (tag, tag, common + sign * GM_STEP / 2),
                          "vin_%s inn_%s 0 dc %.6f" % (tag, tag, common - sign * GM_STEP / 2),
                          "vout_%s out_%s 0 dc %.3f" % (tag, tag, vctrl)]
                lines += code_lines(code, tag)
                lines += ["xpump_%s inp_%s inn_%s hi 0 out_%s %strim0 %strim1 %strim2 vdd 0 ib_%s gm_pump"
                          % ((tag,) * 8)]
                names.append(tag)
    lines += [".control", "set num_threads=1", "op"]
    lines += ["print i(vout_%s)" % tag for tag in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def gm_figures(header, netlist, workdir, common):
    text, names = gm_deck(header, netlist, common)
    log = run_deck(workdir, "gm", text)
    current = {}
    for tag in names:
        found = re.search(r"^i\(vout_%s\)\s*=\s*(\S+)" % tag, log, re.M | re.I)
        if not found:
            raise RuntimeError("gm deck printed no current for %s" % tag)
        current[tag] = float(found.group(1))

    # Divide by twice the step, since the input swings from +GM_STEP to -GM_STEP
    def gm(code, vctrl):
        tag = "c%dv%03d" % (code, int(round(vctrl * 100)))
        return (current[tag + "p"] - current[tag + "n"]) / (2 * GM_STEP)

    return {(code, vctrl): gm(code, vctrl) for code in GM_CODES for vctrl in GM_VCTRL}


def find_lock(header, netlist, workdir, vdd):
    """Coarse sweep over one oscillator period, then the delay of the falling zero."""
    print("detector: coarse sweep, %d delays" % COARSE_POINTS, flush=True)
    delays = [k / (COARSE_POINTS * F_OSC) for k in range(COARSE_POINTS)]
    coarse = run_phases(header, netlist, workdir, vdd, delays, "coarse")
    zero, amplitude = lock_delay(delays, [point["held"] for point in coarse])
    print("detector: held swing %.3f V, zero at %.2f ps" % (amplitude, zero * 1e12), flush=True)
    return zero


def main():
    header, netlist, workdir = environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    os.makedirs(workdir, exist_ok=True)

    # Find the sampling instant
    zero = find_lock(header, netlist, workdir, vdd)

    # Sweep around the zero crossing
    print("detector: fine sweep at %s ps" % FINE_PS, flush=True)
    delays = [zero + step * 1e-12 for step in FINE_PS]
    fine = run_phases(header, netlist, workdir, vdd, delays, "fine")
    phases = [2 * math.pi * F_OSC * step * 1e-12 for step in FINE_PS]
    gain = -sampled_gain_v_per_rad(phases, [point["held"] for point in fine])
    charge_slope = sampled_gain_v_per_rad(phases, [point["charge"] for point in fine])
    centre = fine[FINE_PS.index(0)]

    # Measure the pump on its own at the held common mode
    print("detector: pump gm at %.3f V common mode" % centre["common"], flush=True)
    gm = gm_figures(header, netlist, workdir, centre["common"])
    kd = gain * gm[(4, 0.6)] * centre["pulse"] / T_REF

    figures = {
        "gain_v_per_rad": gain,
        "pulse_ns": centre["pulse"] * 1e9,
        "pulse_delay_ps": centre["pulse_delay"] * 1e12,
        "gm_us": gm[(4, 0.6)] * 1e6,
        "gm_code0_us": gm[(0, 0.6)] * 1e6,
        "gm_code7_us": gm[(7, 0.6)] * 1e6,
        "gm_vctrl_low_us": gm[(4, 0.25)] * 1e6,
        "gm_vctrl_high_us": gm[(4, 0.95)] * 1e6,
        "kd_ua_per_rad": kd * 1e6,
        "kd_charge_ua_per_rad": charge_slope / T_REF * 1e6,
        "held_common_v": centre["common"],
        "follower_ma": centre["irf"] / 2 * 1e3,
        "sspd_vdd_ma": centre["isspd"] * 1e3,
        "lock_delay_ps": zero * 1e12,
    }
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit("detector: %s" % error)
