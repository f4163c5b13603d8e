#!/usr/bin/env python3
# Reference spur bench

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from detector import (F_OSC, F_REF, REF_EDGE, STEP, T_REF, detector_lines, environment,
                      find_lock, run_deck)
from measure import read_wrdata, spur_dbc, tone_amplitude
from oscillator import kv_hz_per_v, measure_frequency

CYCLES = 14
MEASURE_CYCLES = 8
LOCK_VCTRL = 0.6
BANK_OHMS = 10


def load_lines(delay, band):
    """The bank's vctrl input on the same tank signal, and the window comparator."""
    bits = []
    for bit in range(4):
        level = "{vdd}" if band >> bit & 1 else "0"
        bits += ["vband%d band%d_src 0 dc %s" % (bit, bit, level),
                 "rband%d band%d_src band%d 1k" % (bit, bit, bit)]
    phase = -360.0 * F_OSC * delay
    return [
        "",
        "* bank on its own copy of the tank signal",
        "vbp bank_src_p 0 sin(1.2 0.4 %g 0 0 %.6f)" % (F_OSC, phase),
        "vbn bank_src_n 0 sin(1.2 -0.4 %g 0 0 %.6f)" % (F_OSC, phase),
        "rbp bank_src_p bank_p %g" % BANK_OHMS,
        "rbn bank_src_n bank_n %g" % BANK_OHMS,
    ] + bits + [
        "xbank bank_p bank_n vctrl band0 band1 band2 band3 vdd vdd_rf 0 bank",
        "",
        "* window comparator",
        "vlo vlo_src 0 dc 0.35",
        "rlo vlo_src vlo 1k",
        "vhi vhi_src 0 dc 0.85",
        "rhi vhi_src vhi 1k",
        "iib_win vdd ib_win dc 50u",
        "xwin vctrl vlo vhi drift_lo drift_hi vdd 0 ib_win window_comp",
        "xwd1 drift_lo 0 cparasitic c=5f",
        "xwd2 drift_hi 0 cparasitic c=5f",
    ]


def ripple_deck(header, netlist, delay, band):
    stop = REF_EDGE + CYCLES * T_REF + 4 * STEP
    return "\n".join([
        "* spur at %.3f ps, band %d" % (delay * 1e12, band),
        ".include %s" % header,
        ".include %s" % netlist,
    ] + detector_lines(delay) + load_lines(delay, band) + [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran %g %g 0 %g" % (STEP, stop, STEP),
        "let control = v(vctrl)",
        "wrdata ripple.txt control",
        ".endc",
        ".end",
    ]) + "\n"


def lock_band(header, netlist, workdir):
    """Successive approximation on the band code at the lock control voltage."""
    band = 0
    for bit in (3, 2, 1, 0):
        trial = band | 1 << bit
        frequency = measure_frequency(header, netlist, workdir, trial, [LOCK_VCTRL])[0][0]
        print("spur: band %2d runs at %.4f GHz" % (trial, frequency / 1e9), flush=True)
        if frequency <= F_OSC:
            band = trial
    return band


def main():
    header, netlist, workdir = environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    os.makedirs(workdir, exist_ok=True)

    # Find the band and the oscillator gain
    band = lock_band(header, netlist, os.path.join(workdir, "oscillator"))
    kv = kv_hz_per_v(header, netlist, os.path.join(workdir, "oscillator"), band, LOCK_VCTRL)
    print("spur: band %d, Kv %.1f MHz/V" % (band, kv / 1e6), flush=True)

    # Put the sample on the zero crossing
    zero = find_lock(header, netlist, workdir, vdd)

    # Run the locked detector into the loaded filter
    print("spur: %d reference cycles at lock" % CYCLES, flush=True)
    run_deck(workdir, "ripple", ripple_deck(header, netlist, zero, band))
    data = read_wrdata(os.path.join(workdir, "ripple.txt"), ["control"])
    stop = REF_EDGE + CYCLES * T_REF
    start = stop - MEASURE_CYCLES * T_REF
    v1 = tone_amplitude(data["time"], data["control"], F_REF, start, stop)

    print("band = %d" % band)
    print("v1_uv = %.6g" % (v1 * 1e6))
    print("kv_mhz_per_v = %.6g" % (kv / 1e6))
    print("spur_dbc = %.6g" % spur_dbc(kv, v1, F_REF))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError) as error:
        sys.exit("spur: %s" % error)
