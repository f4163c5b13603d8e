#!/usr/bin/env python3
# Device voltages over the stress states

import argparse
import math
import pathlib
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT))

import characterise  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
import terminals  # noqa: E402

LV_LIMIT = 1.32
HV_LIMIT = 3.63
VCB_LIMIT = 3.8

# Lock: vctrl held at the lock estimate through a short quiet start, then four reference
# cycles. The estimate comes from runs read at 18 ns, where the oscillator still drifts
# by a few MHz, which the closed loop takes up within the cycles judged.
LOCK_QUIET = 20e-9
LOCK_CYCLES = 4
CURVE_SETTLE = 18e-9
WORKERS = 2

# The transient operating point of the whole deck fails at some held vctrl values (at slow
# in band 12, 0.480 and 0.486 V fail where 0.490 V converges), so the held value is
# rounded to 10 mV and stepped up by 10 mV when the operating point fails.
OP_STEP = 0.01
OP_ATTEMPTS = 3

# The judged cycles must run near lock. At fast the transient operating point once left
# vbg at 0.65 V behind its 10 us filter, so vdd_rf sat at 0.64 V, the tank never started
# and the lock state judged a dead oscillator (CI run of commit 124e698). Such a state is
# run again with vctrl 10 mV higher, and the bench fails if none runs.
# 0.3 V lies below the least swing of any band at any crossing (0.303 V), and 50 MHz is
# ten times the few MHz that the lock estimate leaves.
LOCK_SWING_MIN = 0.3
LOCK_OFFSET_MAX = 50e6

# Rail states: the tank's swing is up by 6 ns and then falls about 1% every 2 ns as the
# tail filter settles (fast, band 15), so the window from 14 to 20 ns reads it a few
# percent high rather than low.
RAIL_BANDS = (0, 15)
RAIL_STOP = 20e-9
RAIL_WINDOW = 6e-9
RAIL_CORNERS = ("fast",)

# Start-up: each supply ramps over 1 us, the second 1 us after the first is up, and
# bias_en rises with a 30 ps edge once both are up, as in benches/startup.sp.
RAMP = 1e-6
SECOND_AT = 2e-6
ENABLE_AT = 4e-6
STARTUP_STOP = 8e-6

# The start-up runs keep a 0.2 ns step ceiling. At 2 ns the trapezoidal steps rang on the
# filter-short latch as it flipped with the vdd ramp, and took its lf node 0.22 V over
# vdd33 (3.718 V drain-gate on xmpf1 at fast); at 0.2 and 0.05 ns it stays at the supply.
STARTUP_STEP = 0.2e-9

RANKED = 6

KINDS = {"thin": ("lv_max", LV_LIMIT), "thick": ("hv_max", HV_LIMIT), "npn": ("npn_vcb_max", VCB_LIMIT)}


class BenchFailed(RuntimeError):
    pass


def control(stop, step, raw):
    return f""".control
set num_threads=1
set filetype=binary
tran 1p {stop:.6g} 0 {step:.3g}
write {raw}
rusage totaltime traniter trantime
.endc
"""


def with_saves(deck, saves, stop, step, raw):
    """The deck with its control block replaced by one that writes every design node's voltage."""
    found = re.search(r"(?ms)^\.control\b.*?^\.endc\b[^\n]*\n?", deck)
    if not found:
        raise BenchFailed("the deck has no .control block to replace")
    return deck[:found.start()] + saves + "\n" + control(stop, step, raw) + deck[found.end():]


def judge(folder, name, deck, netlists, stop, step, window_start):
    """Run one state and return its worst voltages, over the operating point and the window."""
    texts = terminals.read_deck_texts(deck, netlists)
    devices = terminals.design_devices(texts, terminals.design_instances(texts))
    nodes = terminals.node_set(devices)
    counts = {kind: sum(device.kind == kind for device in devices) for kind in KINDS}
    print(f"soa: {name}: {counts['thin']} thin-oxide, {counts['thick']} thick-oxide and {counts['npn']} npn "
          f"devices on {len(nodes)} nodes", flush=True)
    raw = f"{name}.raw"
    log = spice.run(with_saves(deck, terminals.save_lines(nodes), stop, step, raw), folder, name)
    vectors = terminals.read_raw(pathlib.Path(folder) / raw)
    if "time" not in vectors:
        raise BenchFailed(f"{name}: the run wrote no time vector")
    time = vectors["time"]
    if time[-1] < stop * (1 - 1e-6):
        raise BenchFailed(f"{name}: the run ends at {time[-1] * 1e9:.3f} ns, not {stop * 1e9:.3f} ns")
    keep = (time >= window_start) | (np.arange(time.size) == 0)
    if np.count_nonzero(keep) < 10:
        raise BenchFailed(f"{name}: the run holds too few points after {window_start * 1e9:.1f} ns")
    voltages = {key: value[keep] for key, value in terminals.node_voltages(vectors, nodes).items()}
    found = terminals.device_worsts(devices, voltages, time[keep], name)
    worst = {}
    for kind in KINDS:
        ranked = sorted((item for device, item in zip(devices, found) if device.kind == kind),
                        key=lambda item: -item.volts)
        if ranked:
            worst[kind] = ranked[0]
            shown = ", ".join(f"{item.device} {item.pair} {item.volts:.3f} V" for item in ranked[:RANKED])
            print(f"soa: {name}: highest {KINDS[kind][0]}: {shown}", flush=True)
            print(f"soa: {name}: {KINDS[kind][0]} by block: {by_block(ranked)}", flush=True)
    cpu = re.search(r"Transient analysis time = (\S+)", log)
    if cpu:
        print(f"soa: {name}: {float(cpu[1]):.0f} s of transient", flush=True)
    for kind, item in worst.items():
        print(f"soa: {name}: {KINDS[kind][0]} {item.volts:.3f} V on {item.device} {item.pair} "
              f"at {item.time * 1e9:.2f} ns", flush=True)
    return worst, time[keep][1:], {key: value[1:] for key, value in voltages.items()}


def by_block(ranked):
    """The worst device of each block, blocks in falling order; the lock deck's blocks sit inside xpll."""
    seen = {}
    for item in ranked:
        parts = item.device.split(".")
        depth = 2 if parts[0] == "xpll" and len(parts) > 2 else 1
        seen.setdefault(".".join(parts[:depth]), (".".join(parts[depth:]), item))
    return ", ".join(f"{block} {inner} {item.pair} {item.volts:.3f} V" for block, (inner, item) in seen.items())


# States

def lock_estimate(folder, header, netlist):
    """Lock band from the characterisation's band search, and vctrl for 8.0 GHz from two short runs in it."""
    with ThreadPoolExecutor(WORKERS) as pool:
        search = {band: pool.submit(characterise.run_oscillator, header, netlist, folder / "search", band,
                                    characterise.MIDDLE, characterise.SEARCH_SETTLE, math.inf,
                                    characterise.SEARCH_MEASURE)
                  for band in characterise.SEARCH_BANDS}
        middle = {band: future.result()[0] for band, future in search.items()}
        band, _, _ = characterise.choose_lock_band(middle)
        sides = [pool.submit(characterise.run_oscillator, header, netlist, folder / "curve", band,
                             characterise.MIDDLE + sign * characterise.SLOPE_DELTA, CURVE_SETTLE, math.inf,
                             characterise.SEARCH_MEASURE)
                 for sign in (-1, 1)]
        below, above = (future.result()[0] for future in sides)
    kv = (above - below) / (2 * characterise.SLOPE_DELTA)
    if kv <= 0:
        raise BenchFailed(f"band {band} has a gain of {kv / 1e6:.1f} MHz/V")
    vctrl = characterise.MIDDLE + (loop.TARGET - (above + below) / 2) / kv
    print(f"soa: lock in band {band} at {vctrl:.4f} V ({(above + below) / 2e9:.4f} GHz at "
          f"{characterise.MIDDLE} V, {kv / 1e6:.0f} MHz/V)", flush=True)
    return band, vctrl


def lock_state(folder, header, netlist, estimate, out_div2=0):
    """The whole deck at the lock estimate, released just before the first of a few reference edges.

    out_div2 = 1 runs it with the output in 4 GHz mode (pair A' and pair B's cascodes to clk_out).
    """
    band, estimate = estimate
    name = "lock4" if out_div2 else "lock"
    edge = LOCK_QUIET
    stop = edge + LOCK_CYCLES * loop.TREF + 0.2e-9
    for attempt in range(OP_ATTEMPTS):
        vctrl = round(estimate / OP_STEP) * OP_STEP + attempt * OP_STEP
        deck = loop.deck(header, netlist, band, vctrl, loop.pulse(edge, LOCK_CYCLES + 1), stop, "unused.data",
                         ["v(vdd)"], c1=vctrl, release=edge - loop.RELEASE_BEFORE, out_div2=out_div2)
        try:
            worst, time, voltages = judge(folder, name, deck, [netlist, ROOT / "circuits" / "pll.spice"], stop,
                                          loop.STEP_CEILING, edge)
        except spice.SimulationFailed:
            log = (folder / f"{name}.log").read_text() if (folder / f"{name}.log").is_file() else ""
            if "Transient op failed" not in log or attempt == OP_ATTEMPTS - 1:
                raise
            print(f"soa: the lock deck's operating point fails with vctrl held at {vctrl:.3f} V, "
                  f"so it is held {OP_STEP * 1e3:.0f} mV higher", flush=True)
            continue

        # Check that the judged cycles ran near lock
        swing, offset = lock_figures(time, voltages)
        if swing >= LOCK_SWING_MIN and abs(offset) <= LOCK_OFFSET_MAX:
            break
        text = (f"the lock deck with vctrl held at {vctrl:.3f} V swings {swing:.3f} V at "
                f"{offset / 1e6:.1f} MHz from {loop.TARGET / 1e9:.1f} GHz")
        if attempt == OP_ATTEMPTS - 1:
            raise BenchFailed(f"{text}, so no lock state was judged")
        print(f"soa: {text}, so it is held {OP_STEP * 1e3:.0f} mV higher", flush=True)
    if not out_div2:
        print(f"band = {band}")
    print(f"vctrl_{name}_v = {vctrl:.4f}")
    print(f"{name}_offset_mhz = {offset / 1e6:.3f}")
    print(f"{name}_swing_v = {swing:.4f}")
    return worst


def lock_figures(time, voltages):
    """The tank's swing and its frequency's offset from the target over the judged cycles."""
    tank = voltages["xpll.tank_p"] - voltages["xpll.tank_n"]
    swing = float(np.ptp(tank) / 2)
    crossings = measure.rising_crossings(time, tank)
    if crossings.size < 2:
        return swing, math.inf
    return swing, (crossings.size - 1) / (crossings[-1] - crossings[0]) - loop.TARGET


def rail_state(folder, header, netlist, band, vctrl, name):
    """Oscillator, bank and tank loads on the regulator with vctrl parked at a rail."""
    deck, _ = characterise.oscillator_deck(header, netlist, band, vctrl, RAIL_STOP, "unused.txt")
    worst, time, voltages = judge(folder, name, deck, [netlist], RAIL_STOP, characterise.STEP_CEILING,
                                  RAIL_STOP - RAIL_WINDOW)
    print(f"swing_{name}_v = {np.ptp(voltages['tank_p'] - voltages['tank_n']) / 2:.4f}")
    return worst


def startup_deck(header, netlist, first):
    """bias and ldo as in benches/startup.sp, with the supplies ramped from zero in the given order."""
    def ramp(start, level):
        return f"pwl(0 0 {start:.6g} 0 {start + RAMP:.6g} {level})"

    core_at, high_at = (SECOND_AT, 0) if first == "vdd33" else (0, SECOND_AT)
    return f"""* Supply start-up, {first} first
.include {header}
.include {netlist}

* supplies from zero
v33 vdd33 0 {ramp(high_at, '{vdd33}')}
vcore vdd 0 {ramp(core_at, '{vdd}')}

* bias_en after both supplies, filt_short high with vdd, both through 50 Ohm
ven ensrc 0 pwl(0 0 {ENABLE_AT:.6g} 0 {ENABLE_AT + 30e-12:.6g} {{vdd}})
ren ensrc bias_en 50
vfs fssrc 0 {ramp(core_at, '{vdd}')}
rfs fssrc filt_short 50

* supply blocks
xbias vdd33 vdd 0 bias_en filt_short vbg en33 vmid vlo vhi
+ ib_vco ib_sspd ib_pump ib_fll ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win ib_ldo bias
xldo vdd33 vdd 0 en33 vbg ib_ldo vdd_rf rf_good ldo

* rail load of 32 mA at 1.2 V (bench ldo: 24.5 to 31.9 mA) and the consumers' bias diodes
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
xn10 ib_win ib_win 0 0 sg13_lv_nmos w=2u l=1u m=5
xcm vmid 0 cap_cmim w=163u l=163u
xwg rf_good 0 cparasitic c=5f

.option method=trap
.control
.endc
.end
"""


def startup_state(folder, header, netlist, first):
    name = f"{first}_first"
    worst, time, voltages = judge(folder, name, startup_deck(header, netlist, first), [netlist], STARTUP_STOP,
                                  STARTUP_STEP, 0.0)
    print(f"rail_peak_{name}_v = {voltages['vdd_rf'].max():.4f}")
    return worst


def states(corner, chosen=None):
    names = ["lock", "lock4"]
    if corner in RAIL_CORNERS or chosen:
        names += [f"band{band}_vctrl_{rail}" for band in RAIL_BANDS for rail in ("0", "vdd")]
    names += ["vdd33_first", "vdd_first"]
    if chosen:
        unknown = sorted(set(chosen) - set(names))
        if unknown:
            raise BenchFailed(f"no state {', '.join(unknown)} at corner {corner} (states: {', '.join(names)})")
        names = [name for name in names if name in chosen]
    return names


def run(folder, chosen=None):
    header, netlist = spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST")
    corner = spice.setting("SIGNOFF_CORNER")
    vdd = float(spice.setting("SIGNOFF_VDD"))
    folder.mkdir(parents=True, exist_ok=True)
    results = []
    estimate = None
    for name in states(corner, chosen):
        if name in ("lock", "lock4"):
            estimate = estimate or lock_estimate(folder, header, netlist)
            results.append(lock_state(folder, header, netlist, estimate, out_div2=int(name == "lock4")))
        elif name.startswith("band"):
            band = int(re.match(r"band(\d+)", name)[1])
            vctrl = vdd if name.endswith("vdd") else 0.0
            results.append(rail_state(folder, header, netlist, band, vctrl, name))
        else:
            results.append(startup_state(folder, header, netlist, name.split("_")[0]))
        for kind, found in results[-1].items():
            print(f"{KINDS[kind][0]}_{name}_v = {found.volts:.4f}", flush=True)

    worst = terminals.merge(results)
    missing = [kind for kind in KINDS if kind not in worst]
    if missing:
        raise BenchFailed(f"no state held a device of kind {', '.join(missing)}")
    for kind, (label, limit) in KINDS.items():
        found = worst[kind]
        verdict = "within" if found.volts <= limit else "over"
        print(f"soa: {label} {found.volts:.3f} V ({verdict} {limit} V) on {found.device} {found.pair} "
              f"in state {found.state} at {found.time * 1e9:.2f} ns", flush=True)
        print(f"{label}_v = {found.volts:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")


def main():
    parser = argparse.ArgumentParser(description="Largest device voltages over the lock, rail and start-up states")
    parser.add_argument("--state", action="append", help="run only this state (repeatable)")
    args = parser.parse_args()
    try:
        run(pathlib.Path(spice.setting("SIGNOFF_DIR")), args.state)
    except (BenchFailed, terminals.NetlistError, characterise.MeasurementFailed, loop.RunFailed,
            spice.SimulationFailed, ValueError, RuntimeError, OSError) as error:
        print(f"soa: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
