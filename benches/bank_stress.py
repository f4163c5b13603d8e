"""Largest voltage across the bank's transistors"""

import itertools
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import oscillator  # noqa: E402
import spice  # noqa: E402

TERMINALS = ("d", "g", "s", "b")
BANDS = (0, 15)
SWITCH_LENGTH = "0.13u"
SWITCH_LEAST_WIDTH_UM = 20.0


def bank_transistors(netlist_text, cell="bank"):
    """Name, four terminal nets and parameters of each MOS device in the cell."""
    match = re.search(r"^\.subckt\s+%s\s+([^\n]*)\n(.*?)^\.ends" % cell, netlist_text, re.M | re.S | re.I)
    if not match:
        raise RuntimeError("the netlist holds no subcircuit %s" % cell)
    ports = match.group(1).split()
    body = match.group(2).replace("\n+", " ")
    devices = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 6 or fields[0][0].upper() not in "XM":
            continue
        if not re.match(r"sg13_(lv|hv)_[np]mos$", fields[5]):
            continue
        parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        devices.append((fields[0], tuple(fields[1:5]), parameters))
    if not devices:
        raise RuntimeError("subcircuit %s holds no MOS device" % cell)
    return ports, devices


def is_switch(parameters):
    """A bank switch: minimum length and at least one unit's width."""
    width = parameters.get("w", "0")
    width_um = float(width.rstrip("u")) if width.endswith("u") else float(width) * 1e6
    return parameters.get("l") == SWITCH_LENGTH and width_um >= SWITCH_LEAST_WIDTH_UM


def probe(net, ports, instance="xbank"):
    """The vector that holds a net of the bank in the testbench."""
    if net in ports:
        return None if net == "vss" else net
    return "%s.%s" % (instance, net)


def largest_pair(waveforms, terminals):
    """Largest |V(a) - V(b)| over the run between any two of a device's terminals.

    waveforms: net name to array of volts (None for ground); terminals: four nets.
    Returns (volts, first terminal, second terminal).
    """
    best = (-1.0, None, None)
    for (first_name, first), (second_name, second) in itertools.combinations(zip(TERMINALS, terminals), 2):
        if first == second:
            continue
        for net in (first, second):
            if net not in waveforms:
                raise RuntimeError("no waveform for net %s" % net)
        difference = np.abs(np.asarray(waveforms[first], float) - np.asarray(waveforms[second], float))
        if difference.size == 0 or not np.all(np.isfinite(difference)):
            raise RuntimeError("unusable waveform between %s and %s" % (first, second))
        if difference.max() > best[0]:
            best = (float(difference.max()), first_name, second_name)
    return best


def run_case(header, netlist, workdir, band, vctrl, ports, devices):
    """Oscillator run at one band and control voltage; the largest pair of every device."""
    nets = sorted({net for _, terminals, _ in devices for net in terminals})
    vectors = {net: probe(net, ports) for net in nets}
    saved = [vector for vector in vectors.values() if vector]
    deck, settle = oscillator.oscillator_deck(os.path.abspath(header), os.path.abspath(netlist), band, vctrl)
    name = "stress_b%02d_v%04d" % (band, int(round(vctrl * 1000)))
    listed = " ".join("v(%s)" % vector for vector in saved)
    deck = re.sub(r"^\.save .*$", ".save v(tank_p) v(tank_n) " + listed, deck, flags=re.M)
    deck = re.sub(r"^wrdata .*$", "wrdata %s.txt %s" % (name, listed), deck, flags=re.M)
    spice.run(deck, workdir, name)
    data = np.loadtxt(os.path.join(workdir, name + ".txt"))
    if data.ndim != 2 or data.shape[1] != 2 * len(saved):
        raise RuntimeError("%s.txt holds %s columns for %d vectors" % (name, data.shape, len(saved)))
    keep = data[:, 0] >= settle
    columns = {vector: data[keep, 2 * index + 1] for index, vector in enumerate(saved)}
    waveforms = {net: (columns[vector] if vector else np.zeros(int(keep.sum()))) for net, vector in vectors.items()}
    return [(device, largest_pair(waveforms, terminals), is_switch(parameters))
            for device, terminals, parameters in devices]


def main():
    header = spice.setting("SIGNOFF_HEADER")
    netlist = spice.setting("SIGNOFF_NETLIST")
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = float(spice.setting("SIGNOFF_VDD"))
    ports, devices = bank_transistors(open(netlist).read())
    print("bank_stress: %d MOS devices, bands %s, vctrl at 0 and %.2f V"
          % (len(devices), list(BANDS), vdd), flush=True)

    # Run both bands at both rails
    switch_worst = (-1.0, "")
    other_worst = (-1.0, "")
    for band, vctrl in itertools.product(BANDS, (0.0, vdd)):
        results = run_case(header, netlist, workdir, band, vctrl, ports, devices)
        switches = [result for result in results if result[2]]
        worst = max(switches, key=lambda result: result[1][0])
        print("band %2d vctrl %.2f V: switch %s %.3f V (%s-%s)"
              % (band, vctrl, worst[0], worst[1][0], worst[1][1], worst[1][2]), flush=True)
        for device, (volts, first, second), switch in results:
            where = "%s %s-%s, band %d, vctrl %.2f V" % (device, first, second, band, vctrl)
            if switch and volts > switch_worst[0]:
                switch_worst = (volts, where)
            if not switch and volts > other_worst[0]:
                other_worst = (volts, where)

    print("largest on a switch: %s" % switch_worst[1])
    if other_worst[0] >= 0:
        print("largest on another bank device: %s" % other_worst[1])
    print("switch_pair_v = %.4f" % switch_worst[0])
    if other_worst[0] >= 0:
        print("bank_other_pair_v = %.4f" % other_worst[0])


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError) as error:
        print("bank_stress failed: %s" % error, file=sys.stderr)
        sys.exit(1)
