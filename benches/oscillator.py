"""Oscillator frequency and gain from transient runs of the tank"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
import spice  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

SETTLE_CYCLES = 12
MEASURE_CYCLES = 16
NOMINAL_HZ = 8.0e9
POINTS_PER_CYCLE = 50

# Input capacitance a side used for a load block whose netlist is not there yet
ESTIMATED_LOAD = {"cml_div2": "25f", "cml_buffer": "25f", "sspd": "25f"}


class Measurement(tuple):
    """(frequencies, amplitudes), also readable as ["frequency"] and ["amplitude"]."""

    KEYS = {"frequency": 0, "amplitude": 1}

    def __new__(cls, frequencies, amplitudes):
        return super().__new__(cls, (np.array(frequencies), np.array(amplitudes)))

    def __getitem__(self, key):
        return super().__getitem__(self.KEYS.get(key, key) if isinstance(key, str) else key)


def has_cell(netlist_text, name):
    return re.search(r"^\s*\.subckt\s+%s\s" % name, netlist_text, re.I | re.M) is not None


def load_lines(netlist_text, out_div2=0):
    """The tank's loads; out_div2 = 1 drives the buffer's mode input high (4 GHz output)."""
    lines = ["* tank loads"]

    if has_cell(netlist_text, "cml_div2"):
        lines += [
            "xdiv1 tank_p tank_n d4g_p d4g_n vdd_rf vss ib_div1 cml_div2 itail=3m",
            "xwd1 d4g_p vss cparasitic c=20f",
            "xwd2 d4g_n vss cparasitic c=20f",
        ]
    else:
        lines += ["xed1 tank_p vss cparasitic c=%s" % ESTIMATED_LOAD["cml_div2"],
                  "xed2 tank_n vss cparasitic c=%s" % ESTIMATED_LOAD["cml_div2"]]

    if has_cell(netlist_text, "cml_buffer"):
        mode = ["vmode mode_src 0 dc {vdd}", "rmode mode_src out_div2 1k"] if out_div2 else []
        lines += mode + [
            "xbuf tank_p tank_n d4g_p d4g_n clk_p clk_n %s vdd vdd_rf vss ib_buf cml_buffer"
            % ("out_div2" if out_div2 else "vss"),
            "xcl1 clk_p vss cap_cmim w=10u l=10u",
            "xcl2 clk_n vss cap_cmim w=10u l=10u",
        ]
    else:
        lines += ["xeb1 tank_p vss cparasitic c=%s" % ESTIMATED_LOAD["cml_buffer"],
                  "xeb2 tank_n vss cparasitic c=%s" % ESTIMATED_LOAD["cml_buffer"]]

    # Hold the reference low so that the sampler's followers load the tank
    # without sampling, which leaves the tuning unchanged.
    if has_cell(netlist_text, "sspd"):
        lines += [
            "vref ref_src 0 dc 0",
            "rref ref_src ref 50",
            "xsspd tank_p tank_n ref hold_p hold_n pulse pulse_b vdd vdd vdd_rf vss ib_sspd sspd",
            "xwh1 hold_p vss cparasitic c=10f",
            "xwh2 hold_n vss cparasitic c=10f",
            "xwp1 pulse vss cparasitic c=5f",
            "xwp2 pulse_b vss cparasitic c=5f",
        ]
    else:
        lines += ["xes1 tank_p vss cparasitic c=%s" % ESTIMATED_LOAD["sspd"],
                  "xes2 tank_n vss cparasitic c=%s" % ESTIMATED_LOAD["sspd"]]
    return lines


def supply_lines(netlist_text):
    if has_cell(netlist_text, "ldo") and has_cell(netlist_text, "bias"):
        # Keep the reference filter shorted, since a run of a few nanoseconds
        # starts from the operating point and never leaves BIAS.
        return [
            "* regulator and bias",
            "vdd33 vdd33 0 dc {vdd33}",
            "ven ven 0 dc {vdd}",
            "ren ven bias_en 1k",
            "rsh ven filt_short 1k",
            "xbias vdd33 vdd vss bias_en filt_short vbg en33 vmid vlo vhi",
            "+ ib_vco ib_sspd ib_pump ib_fll ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win ib_ldo bias",
            "xldo vdd33 vdd vss en33 vbg ib_ldo vdd_rf rf_good ldo",
            "xwrg rf_good vss cparasitic c=5f",
            "* sinks for the currents this bench does not use",
        ] + ["xsink_%s %s %s vss vss sg13_lv_nmos w=2u l=0.5u" % (name, name, name)
             for name in ("ib_pump", "ib_fll", "ib_div2", "ib_div3", "ib_c2c", "ib_win")], "regulator"
    return [
        "* supply in place of the regulator",
        "vrf vrf_src 0 dc 1.2",
        "rrf vrf_src vdd_rf 0.5",
        "xcrf vdd_rf vss cap_cmim w=70u l=70u",
        "iib_vco vdd ib_vco dc 50u",
        "iib_div1 vdd ib_div1 dc 50u",
        "iib_buf vdd ib_buf dc 50u",
        "iib_sspd vdd ib_sspd dc 50u",
    ], "supply"


def oscillator_deck(header, netlist, band, vctrl, loads=True):
    """Return the deck text for one run and the name of the vdd_rf source."""
    netlist_text = open(netlist).read()
    period = 1.0 / NOMINAL_HZ
    settle = SETTLE_CYCLES * period
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * period
    step = period / POINTS_PER_CYCLE
    supply, source = supply_lines(netlist_text)
    bits = ["vb%d b%d_src 0 dc %s" % (k, k, "{vdd}" if band >> k & 1 else "0") for k in range(4)]
    bits += ["rb%d b%d_src b%d 1k" % (k, k, k) for k in range(4)]

    lines = [
        "* oscillator band %d vctrl %.4f" % (band, vctrl),
        ".include %s" % header,
        ".include %s" % netlist,
        "",
        "vdd vdd 0 dc {vdd}",
        "vss vss 0 dc 0",
    ] + supply + [
        "",
        "* oscillator",
        "xcoil tank_p tank_n vdd_rf vss coil",
        "xvco tank_p tank_n vdd_rf vss ib_vco vco_core",
        "xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd vdd_rf vss bank",
        "xw1 tank_p vss cparasitic c=12f",
        "xw2 tank_n vss cparasitic c=12f",
        "",
        "* control voltage with the filter's output capacitance",
        "vctl vctl_src 0 dc %.6f" % vctrl,
        "rctl vctl_src vctrl 10k",
        "xcctl vctrl vss cap_cmim w=31u l=31u",
        "",
        "* band code",
    ] + bits + [""] + (load_lines(netlist_text) if loads else []) + [
        "",
        "* Kick the tank with one short differential current pulse so that every",
        "* run starts the same way. A .ic line here makes ngspice 45 crash with the",
        "* kit's OSDI devices.",
        "istart tank_n tank_p pulse(0 2m 0 20p 20p 40p 1)",
        ".save v(tank_p) v(tank_n) v(vdd_rf)",
        ".control",
        "set num_threads=1",
        "tran %.4g %.4g 0 %.4g" % (step, stop, step),
        "let tm = time",
        "let vd = v(tank_p) - v(tank_n)",
        "wrdata tank.txt vd v(vdd_rf)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", settle


def frequency_and_amplitude(time, signal, start):
    """Mean frequency from rising crossings after start, and the peak differential amplitude."""
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    keep = time >= start
    crossings = measure.rising_crossings(time[keep], signal[keep])
    if len(crossings) < 3:
        raise RuntimeError("only %d rising crossings after %.3g s; the oscillator did not start"
                           % (len(crossings), start))
    frequency = (len(crossings) - 1) / (crossings[-1] - crossings[0])
    window = signal[keep][(time[keep] >= crossings[0]) & (time[keep] <= crossings[-1])]
    amplitude = 0.5 * (window.max() - window.min())
    return frequency, amplitude


def measure_frequency(header, netlist, workdir, band, vctrl_values, loads=True):
    """Run the oscillator once per control voltage.

    header, netlist: the corner's model header and the cells (paths).
    workdir: folder for the decks and their data, made if missing.
    band: bank code 0 to 15. vctrl_values: control voltages in volts.
    loads: put the divider, buffer and sampler on the tank, as netlists
    where the netlist holds them and as estimated capacitance otherwise.
    Returns a Measurement: (frequencies in Hz, differential peak amplitudes
    in V), one numpy array entry per control voltage, also readable as
    result["frequency"] and result["amplitude"]. Raises RuntimeError when
    ngspice fails or the tank gives too few crossings.
    """
    frequencies, amplitudes = [], []
    for vctrl in vctrl_values:
        name = "osc_b%02d_v%04d" % (band, int(round(vctrl * 1000)))
        deck, settle = oscillator_deck(os.path.abspath(header), os.path.abspath(netlist),
                                       band, vctrl, loads)
        deck = deck.replace("wrdata tank.txt", "wrdata %s.txt" % name)
        spice.run(deck, workdir, name)
        data_path = os.path.join(workdir, name + ".txt")
        if not os.path.exists(data_path):
            raise RuntimeError("ngspice wrote no data for %s" % name)
        data = np.loadtxt(data_path)
        if data.ndim != 2 or len(data) < 10:
            raise RuntimeError("no usable waveform in %s" % data_path)
        frequency, amplitude = frequency_and_amplitude(data[:, 0], data[:, 1], settle)
        frequencies.append(frequency)
        amplitudes.append(amplitude)
    return Measurement(frequencies, amplitudes)


def kv_hz_per_v(header, netlist, workdir, band, vctrl, delta=0.05, loads=True):
    """Oscillator gain in Hz/V from runs at vctrl - delta and vctrl + delta."""
    frequencies, _ = measure_frequency(header, netlist, workdir, band,
                                       [vctrl - delta, vctrl + delta], loads)
    return (frequencies[1] - frequencies[0]) / (2 * delta)
