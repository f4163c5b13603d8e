#!/usr/bin/env python3
# Helper pump dead zone and busy threshold

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

MIDDLE = 0.6

# Pulse timing. A first edge pair with no offset puts every detector in its reset
# state, because the flip-flops may come out of the operating point with an output
# high. The detector's reset then holds until about 2 ns at the slow corner, and
# an earlier divider edge is lost. vmid is fed through 50 Ohm and the preset holds
# until the detectors are idle, because a pump left on by the operating point charged
# C1 to 0.88 V through a 1 kOhm feed and cut the pump's headroom in that channel only.
CLEAN_EDGE = 0.2e-9
PRESET_END = 1.6e-9
CLEAR_EDGE = 1.9e-9
TEST_EDGE = 2.6e-9
EDGE = 30e-12
CHARGE_FROM = 2.0e-9
FLAG_READ = 4.1e-9
SECOND_CLEAR = 4.2e-9
READ = 5.0e-9
STOP = 5.05e-9
MAX_STEP = 5e-12
CHANNELS_PER_RUN = 3

# Widths searched. The first round spans the whole range on a coarse grid and also
# holds the baseline and the two wide pulses that give the current. Each later round
# halves both brackets in one run of two channels, because a run's cost follows its
# channel count: six halvings take the 60 ps grid step below the resolution with 12
# channels a side, where four points a round from a 30 ps grid took 16 and a finer grid.
FIRST_GRID = tuple(step * 1e-12 for step in range(60, 361, 60))
BASELINE_WIDTH = 0.0
WIDE = (360e-12, 460e-12)
ROUND_POINTS = (1,) * 6
RESOLUTION = 1.25e-12
FLAG_WIDTH = 300e-12
LEAST_CURRENT = 20e-6

# Charge starts once a pulse has moved this many seconds of pump current
CHARGE_START_S = 1e-12

SIDES = (("up", 1), ("down", -1))


class MeasurementFailed(RuntimeError):
    pass


# Bisection bookkeeping

def interior(bracket, points):
    """Widths that split bracket (lo, hi) into points + 1 equal steps."""
    lo, hi = bracket
    if not hi > lo or points < 1:
        raise MeasurementFailed(f"cannot split the bracket {lo:.4g} to {hi:.4g} s into {points + 1} steps")
    return tuple(lo + (hi - lo) * (index + 1) / (points + 1) for index in range(points))


def narrow(bracket, widths, outcomes):
    """The new bracket around the first width whose outcome is true.

    The bracket's low end must be false and its high end true; widths are the tried
    points inside it. Outcomes that turn back to false above a true one fail, because
    then the threshold is not a single crossing.
    """
    lo, hi = bracket
    points = sorted(zip(widths, outcomes))
    if len(points) != len(widths) or len(widths) != len(outcomes):
        raise MeasurementFailed(f"{len(outcomes)} outcomes against {len(widths)} widths")
    if any(not lo < width < hi for width, _ in points):
        raise MeasurementFailed("a tried width lies outside its bracket")
    seen = [bool(outcome) for _, outcome in points]
    if True in seen and not all(seen[seen.index(True):]):
        raise MeasurementFailed("the outcome is not monotonic in the pulse width: "
                                + ", ".join(f"{width * 1e12:.1f} ps {'yes' if outcome else 'no'}"
                                            for width, outcome in points))
    below = [width for width, outcome in points if not outcome]
    above = [width for width, outcome in points if outcome]
    return (max(below, default=lo), min(above, default=hi))


def first_bracket(widths, outcomes, label):
    """Bracket of the first true outcome on the coarse grid, failing when none or all are true."""
    points = sorted(zip(widths, outcomes))
    if not points:
        raise MeasurementFailed(f"{label}: no widths were tried")
    if points[0][1]:
        raise MeasurementFailed(f"{label}: already true at the narrowest width, {points[0][0] * 1e12:.1f} ps")
    if not points[-1][1]:
        raise MeasurementFailed(f"{label}: still false at the widest width, {points[-1][0] * 1e12:.1f} ps")
    inner = [width for width, _ in points[1:-1]]
    return narrow((points[0][0], points[-1][0]), inner, [outcome for _, outcome in points[1:-1]])


def crossing(bracket):
    """Middle of a final bracket."""
    lo, hi = bracket
    return (lo + hi) / 2


def pump_current(wide_charges, widths=WIDE):
    """Current from the charge of two wide pulses, positive in the pumping direction.

    A detector that missed an edge leaves the pump on for the rest of the run, which
    gives the same charge at every width, so a current under LEAST_CURRENT fails.
    """
    (narrow_width, wide_width), (narrow_charge, wide_charge) = widths, wide_charges
    current = (wide_charge - narrow_charge) / (wide_width - narrow_width)
    if not np.isfinite(current) or current < LEAST_CURRENT or narrow_charge <= 0:
        raise MeasurementFailed(f"the charge does not grow with the pulse width as a pump's would "
                                f"({current:.3g} A, {narrow_charge:.3g} C at {narrow_width * 1e12:.0f} ps)")
    return float(current)


def flag_level(voltage, vdd):
    """Whether a read flag voltage is set, failing on a level between the rails."""
    if not np.isfinite(voltage) or not -0.1 * vdd < voltage < 1.1 * vdd:
        raise MeasurementFailed(f"fll_busy read {voltage:.3g} V, outside the rails")
    if 0.2 * vdd < voltage < 0.8 * vdd:
        raise MeasurementFailed(f"fll_busy read {voltage:.3g} V, neither set nor clear")
    return voltage > vdd / 2


# Decks

def source(name, node, offset):
    """A clock source whose second rising edge comes offset after the test edge."""
    return (f"v{name} {node} 0 pwl(0 0 {CLEAN_EDGE:.6g} 0 {CLEAN_EDGE + EDGE:.6g} {{vdd}} "
            f"{CLEAN_EDGE + 0.2e-9:.6g} {{vdd}} {CLEAN_EDGE + 0.2e-9 + EDGE:.6g} 0 "
            f"{TEST_EDGE + offset:.6g} 0 {TEST_EDGE + offset + EDGE:.6g} {{vdd}})")


def clear_source(name, node, again):
    """fll_clr rising once before the test edge, and for the flag channel again after it."""
    points = [(0, 0), (CLEAR_EDGE, 0), (CLEAR_EDGE + EDGE, "{vdd}")]
    if again:
        points += [(SECOND_CLEAR - 0.15e-9, "{vdd}"), (SECOND_CLEAR - 0.15e-9 + EDGE, 0),
                   (SECOND_CLEAR, 0), (SECOND_CLEAR + EDGE, "{vdd}")]
    return f"v{name} {node} 0 pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def femtoseconds(width):
    return round(width * 1e15)


def channel_name(sign, width):
    return f"{'u' if sign > 0 else 'd'}{femtoseconds(width)}"


def deck(header, netlist, sign, widths, flag_channel=False):
    """pfd, fll_pump and loop_filter channels, one for each net-error pulse width.

    A divider edge after the reference edge is a slow oscillator, so sign 1 pumps up.
    Returns the deck and the channel names in the order of widths.
    """
    names = [channel_name(sign, width) for width in widths]
    if len(set(names)) != len(names):
        raise MeasurementFailed("two channels of one run have the same width")
    lines = [
        f"* helper pulses, {'up' if sign > 0 else 'down'}",
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 dc {vdd}",
        f"vmid vmid_src 0 dc {MIDDLE}",
        "rmid vmid_src vmid 50",
        f"vpre pre_src 0 pwl(0 {{vdd}} {PRESET_END:.6g} {{vdd}} {PRESET_END + EDGE:.6g} 0)",
        "rpre pre_src preset 50",
        "ven en_src 0 dc {vdd}",
        clear_source("clr", "clr_src", False),
        source("ref", "ref_src", 0.0),
    ]
    channels = list(zip(names, widths, [""] * len(names)))
    if flag_channel:
        lines.append(clear_source("clr_flag", "clr_flag_src", True))
        channels.append(("flag", FLAG_WIDTH, "_flag"))
    for name, width, clear in channels:
        lines += [
            source(f"div_{name}", f"div_src_{name}", sign * width),
            f"rref_{name} ref_src ref_{name} 50",
            f"rdiv_{name} div_src_{name} div_{name} 50",
            f"ren_{name} en_src en_{name} 50",
            f"rclr_{name} clr{clear}_src clr_{name} 50",
            f"xcr_{name} ref_{name} 0 cparasitic c=5f",
            f"xcd_{name} div_{name} 0 cparasitic c=5f",
            f"xce_{name} en_{name} 0 cparasitic c=5f",
            f"xcc_{name} clr_{name} 0 cparasitic c=5f",
            f"iib_{name} vdd ib_{name} dc 50u",
            f"xpfd_{name} ref_{name} div_{name} up_{name} dn_{name} vdd 0 pfd",
            f"xfll_{name} up_{name} dn_{name} en_{name} clr_{name} out_{name} busy_{name} vdd 0 ib_{name} fll_pump",
            f"vq_{name} out_{name} vctrl_{name} dc 0",
            f"xfilt_{name} vctrl_{name} vmid preset vdd 0 loop_filter",
            f"xcv_{name} vctrl_{name} 0 cparasitic c=20f",
            f"xbusy_{name} busy_load_{name} busy_{name} vdd 0 sg13g2_inv_1",
            f"xcb_{name} busy_{name} 0 cparasitic c=5f",
        ]

    # Charge over the test pulse, and the flag at the end
    # Skip gmin stepping, which fails on these decks, and go straight to source stepping
    lines += [
        ".options method=trap gminsteps=0",
        ".control",
        "set num_threads=1",
        "save v(vdd) " + " ".join(f"vq_{name}#branch v(busy_{name})" for name, _, _ in channels),
        f"tran 1p {STOP:.6g} 0 {MAX_STEP:.6g}",
        f"meas tran supply find v(vdd) at={READ:.6g}",
        "print supply",
    ]
    for name, _, _ in channels:
        lines += [f"meas tran q_{name} integ i(vq_{name}) from={CHARGE_FROM:.6g} to={READ:.6g}",
                  f"meas tran flag_{name} find v(busy_{name}) at={READ:.6g}",
                  f"print q_{name} flag_{name}"]
    if flag_channel:
        lines += [f"meas tran pulse_flag find v(busy_flag) at={FLAG_READ:.6g}", "print pulse_flag"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run_side(header, netlist, folder, sign, widths, tag, flag_channel=False):
    """Charge (in the pumping direction) and flag of each width, plus the DR-10 flag reads."""
    text, names = deck(header, netlist, sign, widths, flag_channel)
    log = spice.run(text, folder, f"helper_{'up' if sign > 0 else 'down'}_{tag}")
    vdd = spice.printed(log, "supply")
    if not 0.5 < vdd < 2.0:
        raise MeasurementFailed(f"the supply read {vdd:.3g} V")
    found = {femtoseconds(width): (sign * spice.printed(log, f"q_{name}"), flag_level(spice.printed(log, f"flag_{name}"), vdd))
             for width, name in zip(widths, names)}
    flags = {}
    if flag_channel:
        flags = {"busy_after_pulse": flag_level(spice.printed(log, "pulse_flag"), vdd),
                 "busy_after_clear": flag_level(spice.printed(log, "flag_flag"), vdd)}
    return found, flags


def run_widths(pool, header, netlist, folder, sign, widths, tag, flag_channel=False):
    """run_side over widths in runs of a few channels, side by side in pool.

    A deck of many channels costs more than its channels run apart, because the
    operating point takes more iterations and every edge of every channel sets a step.
    """
    chunks = [widths[start:start + CHANNELS_PER_RUN] for start in range(0, len(widths), CHANNELS_PER_RUN)]
    futures = [pool.submit(run_side, header, netlist, folder, sign, chunk, f"{tag}_{index}",
                           flag_channel and index == 0)
               for index, chunk in enumerate(chunks)]
    found, flags = {}, {}
    for future in futures:
        more, read = future.result()
        found.update(more)
        flags.update(read)
    return found, flags


# One side

def measure_side(pool, header, netlist, folder, sign):
    label = "up" if sign > 0 else "down"
    grid = (BASELINE_WIDTH,) + FIRST_GRID + (WIDE[1],)
    found, flags = run_widths(pool, header, netlist, folder, sign, grid, "grid", flag_channel=sign > 0)
    baseline = found[femtoseconds(BASELINE_WIDTH)][0]
    current = pump_current(tuple(found[femtoseconds(width)][0] for width in WIDE))
    start = current * CHARGE_START_S

    def flows(width):
        return found[femtoseconds(width)][0] - baseline >= start

    def busy(width):
        return found[femtoseconds(width)][1]

    brackets = {"dead": first_bracket(FIRST_GRID, [flows(width) for width in FIRST_GRID], f"{label} charge"),
                "busy": first_bracket(FIRST_GRID, [busy(width) for width in FIRST_GRID], f"{label} fll_busy")}
    tests = {"dead": flows, "busy": busy}

    # Refine both crossings in shared runs
    for index, points in enumerate(ROUND_POINTS):
        tried = {key: interior(bracket, points) for key, bracket in brackets.items()
                 if bracket[1] - bracket[0] > RESOLUTION}
        if not tried:
            break
        widths = sorted({femtoseconds(width) * 1e-15 for values in tried.values() for width in values})
        more, _ = run_widths(pool, header, netlist, folder, sign, widths, f"round{index + 1}")
        found.update(more)
        for key, values in tried.items():
            brackets[key] = narrow(brackets[key], values, [tests[key](width) for width in values])
    for key, (lo, hi) in brackets.items():
        if hi - lo > RESOLUTION:
            raise MeasurementFailed(f"{label} {key}: the bracket is still {(hi - lo) * 1e12:.2f} ps wide")

    dead = crossing(brackets["dead"])
    threshold = crossing(brackets["busy"]) - dead
    print(f"helper {label}: {current * 1e6:.1f} uA, charge from {dead * 1e12:.1f} ps, "
          f"fll_busy {threshold * 1e12:.1f} ps later (baseline {baseline * 1e15:.3f} fC)", flush=True)
    return {"dead": dead, "threshold": threshold, "current": current}, flags


def measure(header, netlist, folder, workers=1):
    """Dead zone, busy threshold and current of both sides of the helper pump, in s and A."""
    folder = Path(folder)
    with ThreadPoolExecutor(max(1, workers)) as pool, ThreadPoolExecutor(len(SIDES)) as sides:
        futures = {label: sides.submit(measure_side, pool, header, netlist, folder, sign) for label, sign in SIDES}
        results = {label: future.result() for label, future in futures.items()}
    up, down = results["up"][0], results["down"][0]
    return {
        "dead_zone_up_s": up["dead"],
        "dead_zone_down_s": down["dead"],
        "dead_zone_s": (up["dead"] + down["dead"]) / 2,
        "busy_threshold_up_s": up["threshold"],
        "busy_threshold_down_s": down["threshold"],
        "busy_threshold_s": max(up["threshold"], down["threshold"]),
        "helper_up_a": up["current"],
        "helper_down_a": down["current"],
        "helper_current_a": (up["current"] + down["current"]) / 2,
    } | {name: float(value) for name, value in results["up"][1].items()}


def main():
    header, netlist = spice.setting("SIGNOFF_HEADER"), spice.setting("SIGNOFF_NETLIST")
    folder = Path(spice.setting("SIGNOFF_DIR")) / "helper_pulses"
    workers = int(os.environ.get("HELPER_WORKERS", "2"))
    values = measure(header, netlist, folder, workers)
    figures = {
        "dead_zone_up_ps": values["dead_zone_up_s"] * 1e12,
        "dead_zone_down_ps": values["dead_zone_down_s"] * 1e12,
        "busy_threshold_up_ps": values["busy_threshold_up_s"] * 1e12,
        "busy_threshold_down_ps": values["busy_threshold_down_s"] * 1e12,
        "helper_up_ua": values["helper_up_a"] * 1e6,
        "helper_down_ua": values["helper_down_a"] * 1e6,
        "busy_after_pulse": values["busy_after_pulse"],
        "busy_after_clear": values["busy_after_clear"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasurementFailed, spice.SimulationFailed, ValueError, OSError) as error:
        print(f"helper_pulses: {error}", file=sys.stderr)
        sys.exit(1)
