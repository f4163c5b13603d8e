#!/usr/bin/env python3
# Split form of the lock check

import math
import re

import numpy as np

# Blocks that the settling run replaces
REPLACED = ("xcoil", "xvco", "xbank", "xdiv1", "xdiv2", "xdiv3", "xc2c", "xdiv4", "xdiv5", "xcnt1", "xcnt2")

# The first CML stage's two clock gates on each side of the tank, an estimate. The
# calibration run scales the drive to the measured swing, so this only sets the
# sampler's surroundings.
DIVIDER_INPUT_F = 40e-15

CURVE_SPAN = 0.06
CURVE_ORDER = 3
EDGE_SHARPNESS = 8


class SplitFailed(RuntimeError):
    pass


def tank_resistance(coil_text, frequency):
    """Resistance of each side of the tank at resonance, from the coil's halves and their coupling."""
    values = {}
    for name in ("l1", "l2", "r1", "r2", "k12"):
        found = re.search(rf"(?im)^{name}\s+(?:\S+\s+){{2}}(\S+)\s*$", coil_text)
        if not found:
            raise SplitFailed(f"the coil has no element {name} to read")
        values[name] = spice_number(found[1])
    inductance = values["l1"] + values["l2"] + 2 * values["k12"] * math.sqrt(values["l1"] * values["l2"])
    series = values["r1"] + values["r2"]
    reactance = 2 * math.pi * frequency * inductance
    return reactance ** 2 / series / 2


def spice_number(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    found = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not found:
        raise SplitFailed(f"{text!r} is not a SPICE number")
    return float(found[1]) * scales.get(found[2] or "", 1.0)


def curve_polynomial(curve, vlock, target):
    """Coefficients (lowest first, no constant) of f - target against vctrl - vlock, fitted near the lock."""
    offsets = np.linspace(-CURVE_SPAN, CURVE_SPAN, 61)
    values = np.array([curve.value(vlock + offset) for offset in offsets]) - target
    basis = np.column_stack([offsets ** power for power in range(1, CURVE_ORDER + 1)])
    coefficients, *_ = np.linalg.lstsq(basis, values - curve.value(vlock) + target, rcond=None)
    fitted = basis @ coefficients + curve.value(vlock) - target
    miss = float(np.max(np.abs(fitted - values)))
    return [float(value) for value in coefficients], miss


def divider_current(pll_text):
    """Sum of the CML stages' tail currents, from their instances."""
    tails = re.findall(r"(?im)^xdiv\d\s.*\bcml_div2\s+itail=(\S+)", pll_text)
    if not tails:
        raise SplitFailed("the top level has no cml_div2 stage with an itail to read")
    return sum(spice_number(tail) for tail in tails)


def tail_ratio(vco_text):
    """The oscillator tail's mirror ratio, the repeat count of its tail device xmt."""
    found = re.search(r"(?im)^xmt\s.*\bm=(\d+)\s*$", vco_text)
    if not found:
        raise SplitFailed("the oscillator core has no tail device xmt with a repeat count to read")
    return int(found[1])


def settling_top(pll_text, vlock, coefficients, amplitude, common, resistance, target, mirror):
    """The top level with the oscillator and dividers behavioural, as subcircuit pll_split.

    Node osc_adv holds the oscillator's phase lead over an ideal clock at target,
    in radians, integrated from the lock band's curve. Each tank side is driven
    through the tank's resistance at resonance.
    """
    lines = pll_text.splitlines()
    found = set()
    kept = []
    for line in lines:
        first = line.split()[0].lower() if line.strip() else ""
        if first in REPLACED:
            found.add(first)
            continue

        # Drop the couplers between the CML stages with the stages themselves
        if re.search(r"\scml_couple\s*$", line):
            continue
        kept.append(line)
    missing = sorted(set(REPLACED) - found)
    if missing:
        raise SplitFailed(f"the top level lacks {', '.join(missing)}, so the split form cannot replace them")
    text = "\n".join(kept)
    if not re.search(r"(?im)^\.subckt\s+pll\s", text) or not re.search(r"(?im)^\.ends\s+pll\s*$", text):
        raise SplitFailed("the top level is not subcircuit pll")
    text = re.sub(r"(?im)^\.subckt\s+pll\s", ".subckt pll_split ", text)

    omega = 2 * math.pi * target
    offset = f"(v(vctrl)-{vlock:.9g})"
    frequency = f"{coefficients[-1]:.9g}"
    for value in reversed(coefficients[:-1]):
        frequency = f"{value:.9g}+{offset}*({frequency})"
    frequency = f"{offset}*({frequency})"
    phase = f"({omega:.16g}*time+v(osc_adv))"
    behaviour = f"""
* behavioural oscillator: phase lead over an ideal {target / 1e9:g} GHz clock
bosc_adv vss osc_adv i={2 * math.pi * 1e-12:.12g}*({frequency})
cosc_adv osc_adv vss 1p
bosc_p osc_p vss v={common:.6f}+{amplitude:.6f}*sin{phase}
bosc_n osc_n vss v={common:.6f}-{amplitude:.6f}*sin{phase}
rosc_p osc_p tank_p {resistance:.4g}
rosc_n osc_n tank_n {resistance:.4g}

* oscillator's bias input and supply draw
vosc_ib ib_vco ib_vco_in dc 0
xosc_ib ib_vco_in ib_vco_in vss vss sg13_lv_nmos w=10u l=1u ng=2
fosc vdd_rf vss vosc_ib {mirror}

* behavioural dividers: first stage's input load, the stages' supply draw, div and cnt_clk
cdiv_p tank_p vss {DIVIDER_INPUT_F:.4g}
cdiv_n tank_n vss {DIVIDER_INPUT_F:.4g}
idiv vdd_rf vss dc {divider_current(pll_text):.6g}

* the first stage's outputs held at its common mode, for the buffer's 4 GHz path
ed4g_p d4g_p vss vdd_rf vss 0.75
ed4g_n d4g_n vss vdd_rf vss 0.75
xdiv1_ib ib_div1 ib_div1 vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xdiv2_ib ib_div2 ib_div2 vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xdiv3_ib ib_div3 ib_div3 vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xc2c_ib ib_c2c ib_c2c vss vss sg13_lv_nmos w=4u l=0.5u ng=1
bdiv div_src vss v=v(vdd)*(0.5+0.5*tanh({EDGE_SHARPNESS}*sin({phase}/32)))
rdiv div_src div 1k
bcnt cnt_src vss v=v(vdd)*(0.5+0.5*tanh({EDGE_SHARPNESS}*sin({phase}/128)))
rcnt cnt_src cnt_clk 1k
"""
    return re.sub(r"(?im)^\.ends\s+pll\s*$", behaviour + ".ends pll_split", text) + "\n"


def source_crossings(advance, target, until):
    """Rising differential zero crossings of the behavioural source with a fixed phase lead."""
    period = 1 / target
    first = (-advance / (2 * math.pi)) % 1 * period
    return np.arange(first, until, period)


def oscillator_cycles(edges, crossings):
    """Oscillator cycles from the first crossing to each edge, interpolated between the crossings around it."""
    edges = np.asarray(edges, dtype=float)
    crossings = np.asarray(crossings, dtype=float)
    if edges.ndim != 1 or crossings.ndim != 1 or crossings.size < 2:
        raise SplitFailed(f"{crossings.size} oscillator crossings, at least 2 needed")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(crossings))):
        raise SplitFailed("the edges or crossings hold NaN or infinite values")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(crossings) <= 0):
        raise SplitFailed("the edges and the crossings must each rise")
    if edges.size and (edges[0] < crossings[0] or edges[-1] >= crossings[-1]):
        raise SplitFailed(f"the edges from {edges[0]:.9g} to {edges[-1]:.9g} s leave the oscillator's crossings "
                          f"[{crossings[0]:.9g}, {crossings[-1]:.9g}] s")
    index = np.searchsorted(crossings, edges, side="right") - 1
    return index + (edges - crossings[index]) / (crossings[index + 1] - crossings[index])


def cycle_counts(edges, crossings):
    """Whole oscillator cycles in each reference cycle, from the phase unwrapped from the first edge.

    The cycles from the first edge to each edge are rounded before they are
    differenced, so a locked crossing that drifts across a reference edge never
    moves a cycle from one interval to the next, and a slip shows in the interval
    where the phase has moved by half a cycle.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise SplitFailed(f"{edges.size} reference edges, at least 2 needed to count")
    cycles = oscillator_cycles(edges, crossings)
    whole = np.round(cycles - cycles[0]).astype(int)
    return np.diff(whole)


def mean_frequency_hz(edges, crossings):
    """Oscillator frequency over the edges' span, from the cycles at its two ends."""
    cycles = oscillator_cycles(edges, crossings)
    return float((cycles[-1] - cycles[0]) / (edges[-1] - edges[0]))


def filter_charges(time, vctrl, node, edges, c1, c2):
    """Charge that enters the filter in each reference cycle, from C1 and C2 at the edges."""
    at_edges = [(np.interp(edge, time, vctrl), np.interp(edge, time, node)) for edge in edges]
    charges = [c2 * (later[0] - earlier[0]) + c1 * (later[1] - earlier[1])
               for earlier, later in zip(at_edges[:-1], at_edges[1:])]
    return np.array(charges)


def correction_slope(errors, zero, charges):
    """Charge per second of phase error past the zero, fitted over the cycles.

    A late oscillator (error past the zero) must charge the filter to raise vctrl,
    so the right sign is positive.
    """
    offsets = np.asarray(errors, dtype=float) - zero
    charges = np.asarray(charges, dtype=float)
    if offsets.size != charges.size or offsets.size < 3:
        raise SplitFailed(f"{offsets.size} errors and {charges.size} charges, at least 3 of each needed")
    if np.ptp(offsets) < 0.5e-12:
        raise SplitFailed(f"the errors span {np.ptp(offsets) * 1e12:.2f} ps, too little to show a correction")
    return float(np.polyfit(offsets, charges, 1)[0])


def charge_zero(errors, charges, shape, period):
    """Phase error at which the filter's charge a cycle rises through zero, where the loop holds.

    shape(error) is the detector curve with its rising zero at error 0. It is
    shifted and scaled to fit the charges, so the straight line's bend over a
    step of several ps does not move the zero.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 3:
        raise SplitFailed(f"{errors.size} errors and {charges.size} charges, at least 3 of each needed")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise SplitFailed("the errors or charges hold NaN or infinite values")
    if np.ptp(errors) < 0.5e-12:
        raise SplitFailed(f"the errors span {np.ptp(errors) * 1e12:.2f} ps, too little to place the zero")
    slope, intercept = np.polyfit(errors, charges, 1)
    if slope <= 0:
        raise SplitFailed("the charge falls as the error grows, so the loop has no hold point here")

    # Search the shift about the straight line's zero, then refine it
    centre, span = -intercept / slope, period / 8
    for _ in range(3):
        shifts = centre + np.linspace(-span, span, 401)
        curves = np.array([shape(errors - shift) for shift in shifts])
        power = np.sum(curves * curves, axis=1)
        scale = np.where(power > 0, curves @ charges / np.where(power > 0, power, 1), 0.0)
        residual = np.sum((charges - scale[:, None] * curves) ** 2, axis=1)
        residual[scale <= 0] = np.inf
        if not np.any(np.isfinite(residual)):
            raise SplitFailed("no rising stretch of the detector curve fits the charges")
        centre, span = float(shifts[np.argmin(residual)]), 2 * span / 400
    return centre
