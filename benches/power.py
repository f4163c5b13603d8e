#!/usr/bin/env python3
# Power by block in lock

import argparse
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

PLL = ROOT / "circuits" / "pll.spice"
RAILS = ("vdd33", "vdd", "vdd_rf")
CYCLES = 8
AVERAGED = 4

# Every instance of the top level that touches a rail, with its name in the figures and
# the rails it must touch. The coil's centre tap carries the oscillator core's tail
# current, so the oscillator's power is the coil's row plus the core's.
BLOCKS = {
    "xbias": ("bias", ("vdd33", "vdd")),
    "xldo": ("ldo", ("vdd33", "vdd", "vdd_rf")),
    "xcoil": ("coil", ("vdd_rf",)),
    "xvco": ("vco_core", ("vdd_rf",)),
    "xbank": ("bank", ("vdd", "vdd_rf")),
    "xbuf": ("buffer", ("vdd", "vdd_rf")),
    "xsspd": ("sspd", ("vdd", "vdd_rf")),
    "xpump": ("pump", ("vdd",)),
    "xfilt": ("filter", ("vdd",)),
    "xdiv1": ("div1", ("vdd_rf",)),
    "xdiv2": ("div2", ("vdd_rf",)),
    "xdiv3": ("div3", ("vdd_rf",)),
    "xc2c": ("c2c", ("vdd",)),
    "xdiv4": ("div4", ("vdd",)),
    "xdiv5": ("div5", ("vdd",)),
    "xcnt1": ("cnt1", ("vdd",)),
    "xcnt2": ("cnt2", ("vdd",)),
    "xreg1": ("reg1", ("vdd",)),
    "xreg2": ("reg2", ("vdd",)),
    "xpfd": ("pfd", ("vdd",)),
    "xfll": ("fll", ("vdd",)),
    "xwin": ("window", ("vdd",)),
}

# The regulator sources vdd_rf, so its output is reported as delivered and kept out of the sum
REGULATOR = ("xldo", "vdd_rf")


class RunFailed(RuntimeError):
    pass


# Netlist rewriting

def logical_lines(lines):
    """Lines with their '+' continuations joined, as (first index, last index, text)."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined and not joined[-1][2].lstrip().startswith("*"):
            first, _, text = joined[-1]
            joined[-1] = (first, index, text + " " + line[1:].strip())
        else:
            joined.append((index, index, line))
    return joined


def split_instance(text):
    """(name, nodes, cell, parameters) of a subcircuit call."""
    tokens = text.split()
    plain = [index for index, token in enumerate(tokens) if "=" not in token]
    if len(plain) < 3:
        raise RunFailed(f"cannot read the instance line {text!r}")
    cell = plain[-1]
    return tokens[0], tokens[1:cell], tokens[cell], tokens[cell + 1:]


def sense_name(instance, rail):
    return f"vsense_{instance}_{rail}"


def sense_netlist(text, blocks=BLOCKS, subcircuit="pll"):
    """The netlist with every rail pin of the subcircuit's instances fed through a 0 V source.

    Returns (text, meters), where meters lists (instance, block, rail, source) with the
    source named as ngspice names it below an instance xpll. Fails when an expected
    instance or rail pin is absent, or when an instance not in blocks touches a rail.
    """
    lines = text.splitlines()
    header = [index for index, line in enumerate(lines)
              if re.match(rf"(?i)\.subckt\s+{re.escape(subcircuit)}\s", line)]
    if len(header) != 1:
        raise RunFailed(f"the netlist holds {len(header)} definitions of subcircuit {subcircuit}")
    ends = next((index for index in range(header[0], len(lines))
                 if re.match(r"(?i)\.ends\b", lines[index].strip())), None)
    if ends is None:
        raise RunFailed(f"subcircuit {subcircuit} has no .ends")
    known_nodes = set(" ".join(lines[header[0]:ends]).lower().split())

    body = lines[header[0] + 1:ends]
    rewritten = list(body)
    found = {}
    meters = []
    for first, last, line in logical_lines(body):
        stripped = line.strip()
        if not stripped.lower().startswith("x"):
            continue
        name, nodes, cell, parameters = split_instance(stripped)
        touched = [rail for rail in RAILS if rail in (node.lower() for node in nodes)]
        key = name.lower()
        if key not in blocks:
            if touched:
                raise RunFailed(f"instance {name} ({cell}) sits on {', '.join(touched)} but has no block name")
            continue
        block, expected = blocks[key]
        if set(touched) != set(expected):
            raise RunFailed(f"instance {name} touches {', '.join(touched) or 'no rail'}, "
                            f"expected {', '.join(expected)}")
        renamed = {}
        for rail in expected:
            node = f"sense_{rail}_{key}"
            if node in known_nodes:
                raise RunFailed(f"node {node} already exists in {subcircuit}")
            renamed[rail] = node
            meters.append((key, block, rail, f"v.xpll.{sense_name(key, rail)}"))
        nodes = [renamed.get(node.lower(), node) for node in nodes]
        rewritten[first] = " ".join([name] + nodes + [cell] + parameters)
        for index in range(first + 1, last + 1):
            rewritten[index] = None
        found[key] = True

    missing = sorted(set(blocks) - set(found))
    if missing:
        raise RunFailed(f"subcircuit {subcircuit} has no instance {', '.join(missing)}")

    sources = ["* rail sense sources"]
    sources += [f"{sense_name(instance, rail)} {rail} sense_{rail}_{instance} dc 0"
                for instance, _, rail, _ in meters]
    body = [line for line in rewritten if line is not None]
    result = lines[:header[0] + 1] + body + sources + lines[ends:]
    return "\n".join(result) + "\n", meters


def sensed_deck(deck_text, netlist_path):
    """The lock deck with its include of circuits/pll.spice pointed at the rewritten copy."""
    include = f'.include "{PLL}"'
    if deck_text.count(include) != 1:
        raise RunFailed(f"the lock deck does not include {PLL} exactly once")
    return deck_text.replace(include, f'.include "{netlist_path}"').replace(
        "Whole-loop lock run", "Power by block in lock", 1)


# Averaging

def block_powers(data, meters, window):
    """Mean power into each (block, rail) pin over the window, in W, positive when drawn."""
    powers = {}
    for _, block, rail, source in meters:
        current = data[f"i({source})"]
        powers[(block, rail)] = measure.mean_power_w(data["time"], data[f"v({rail})"], current, *window)
    return powers


def rail_totals(powers, meters):
    """Sums of the blocks' draw on each rail, with the regulator's vdd_rf output kept apart."""
    regulator = next(block for instance, block, rail, _ in meters if (instance, rail) == REGULATOR)
    totals = {rail: 0.0 for rail in RAILS}
    for (block, rail), power in powers.items():
        if (block, rail) != (regulator, REGULATOR[1]):
            totals[rail] += power
    delivered = -powers[(regulator, REGULATOR[1])]
    return totals, delivered


def figures(powers, meters):
    """The printed figures in mW, by block and rail, then the sums."""
    totals, delivered = rail_totals(powers, meters)
    regulator = next(block for instance, block, rail, _ in meters if (instance, rail) == REGULATOR)
    lines = {}
    for (block, rail), power in powers.items():
        if (block, rail) == (regulator, REGULATOR[1]):
            lines[f"{block}_{rail}_out_mw"] = delivered * 1e3
        else:
            lines[f"{block}_{rail}_mw"] = power * 1e3
    for rail in RAILS:
        lines[f"blocks_{rail}_mw"] = totals[rail] * 1e3
    lines["blocks_supply_mw"] = (totals["vdd"] + totals["vdd33"]) * 1e3
    return lines


# Run

def lock_preset(header, netlist, folder, corner):
    """Lock band and the vctrl of 8.0 GHz in it, from the settled mid-window point and its gain."""
    try:
        import characterise
    except ImportError as error:
        raise RunFailed(f"benches/characterise.py cannot be imported ({error})") from None
    params = characterise.measure(header, netlist, folder, corner, needs={"kv"}, workers=1,
                                  points=(characterise.MIDDLE,))
    band = int(params["lock_band"])
    frequency, gain = params["curve_hz"][0], params["kv_mid_hz_per_v"]
    vctrl = characterise.MIDDLE + (loop.TARGET - frequency) / gain
    print(f"power: band {band} runs {frequency / 1e9:.6f} GHz at {characterise.MIDDLE} V with "
          f"{gain / 1e6:.1f} MHz/V, so vctrl is preset to {vctrl:.4f} V", flush=True)
    return band, vctrl


def run(folder, cycles, band=None, vctrl=None):
    header, netlist = spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST")
    corner = spice.setting("SIGNOFF_CORNER")
    folder.mkdir(parents=True, exist_ok=True)
    if cycles <= AVERAGED:
        raise RunFailed(f"the run needs more than {AVERAGED} reference cycles, got {cycles}")

    # Find the lock point unless it is given
    if band is None or vctrl is None:
        found_band, found_vctrl = lock_preset(header, netlist, folder / "characterise", corner)
        band = found_band if band is None else band
        vctrl = found_vctrl if vctrl is None else vctrl

    # Rewrite the top level with its sense sources
    sensed, meters = sense_netlist(PLL.read_text())
    sensed_path = folder / "pll_sensed.spice"
    sensed_path.write_text(sensed)
    print(f"power: {len(meters)} rail pins fed through sense sources", flush=True)

    # Run the whole deck from the bench's preset through the quiet start and a few cycles
    probes = loop.pass_devices()
    saved = loop.SAVED + probes + [f"i({source})" for *_, source in meters]
    stop = loop.QUIET + cycles * loop.TREF + 0.2e-9
    data_path = folder / "power.data"
    print(f"power: band {band}, vctrl and C1 held at {vctrl:.4f} V until "
          f"{(loop.QUIET - loop.RELEASE_BEFORE) * 1e9:.1f} ns, {cycles} reference cycles to {stop * 1e9:.1f} ns",
          flush=True)
    text = loop.deck(header, netlist, band, vctrl, loop.pulse(loop.QUIET, cycles + 1), stop, data_path.name,
                     saved, c1=vctrl, release=loop.QUIET - loop.RELEASE_BEFORE)
    log = spice.run(sensed_deck(text, sensed_path), folder, "power")
    data = measure.read_wrdata(data_path, saved)

    # Average over the last cycles
    time = data["time"]
    edges = measure.rising_crossings(time, data["v(ref_in)"], float(data["v(vdd)"][-1]) / 2)
    if len(edges) < AVERAGED + 1:
        raise RunFailed(f"the run shows {len(edges)} reference edges, fewer than {AVERAGED + 1}")
    window = (edges[-AVERAGED - 1], edges[-1])
    powers = block_powers(data, meters, window)
    printed = figures(powers, meters)

    # Rail totals as bench loop reads them
    core = -measure.mean_power_w(time, data["v(vdd)"], data["i(vdd)"], *window)
    regulated = measure.mean_power_w(time, data["v(vdd_rf)"], sum(data[probe] for probe in probes), *window)
    supply33 = -measure.mean_power_w(time, data["v(vdd33)"], data["i(vdd33)"], *window)

    # How near lock the window is
    tank = loop.differential(data, "v(xpll.tank_p)", "v(xpll.tank_n)")
    crossings = measure.rising_crossings(time, tank)
    errors = measure.wrapped_s(measure.phase_errors_s(edges, crossings), 1 / loop.TARGET)
    frequency = measure.frequency_hz(time, tank, *window)

    cpu, points = loop.cost(log)
    print(f"band = {band}")
    print(f"vctrl_preset_v = {vctrl:.4f}")
    print(f"cycles = {cycles}")
    print(f"averaged_cycles = {AVERAGED}")
    print(f"frequency_error_hz = {frequency - loop.TARGET:.6g}")
    print(f"cycle_slips = {measure.cycle_slips(errors[-AVERAGED - 1:], 1 / loop.TARGET)}")
    for name, value in printed.items():
        print(f"{name} = {value:.4f}")
    print(f"core_mw = {core * 1e3:.4f}")
    print(f"vdd33_mw = {supply33 * 1e3:.4f}")
    print(f"regulated_mw = {regulated * 1e3:.4f}")
    print(f"power_mw = {(core + regulated) * 1e3:.4f}")
    print(f"supply_mw = {(core + supply33) * 1e3:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"timepoints = {points}")
    sys.stdout.flush()


def main():
    parser = argparse.ArgumentParser(description="Power of each block from each rail in lock, whole transistor deck")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles after the quiet start")
    parser.add_argument("--band", type=int, help="band code; by default the one nearest 8.0 GHz")
    parser.add_argument("--vctrl", type=float, help="preset vctrl in V; by default 8.0 GHz on the settled curve")
    args = parser.parse_args()
    try:
        run(pathlib.Path(spice.setting("SIGNOFF_DIR")), args.cycles, args.band, args.vctrl)
    except (RunFailed, loop.RunFailed, ValueError, RuntimeError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
