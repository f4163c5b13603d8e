"""Oscillator tail's saturation voltage from the replica sweep"""

import os
import re
import sys

import numpy as np

DROP = 0.05
SPAN = 0.2
MEASURES = ("diode_v", "tail_v", "tail_min")


def saturation_voltage(drain, current, reference, span=SPAN, drop=DROP):
    """Drain voltage below which the current falls more than drop under its saturation line.

    The line is drawn through the currents at reference and reference + span, so the
    channel-length modulation above the knee is not read as the knee.
    """
    drain = np.asarray(drain, float)
    current = np.asarray(current, float)
    if drain.ndim != 1 or drain.shape != current.shape or len(drain) < 3:
        raise ValueError("the sweep needs matching drain and current columns of at least 3 points")
    if np.any(np.diff(drain) <= 0):
        raise ValueError("the drain sweep must rise")
    if not drain[0] < reference < reference + span <= drain[-1]:
        raise ValueError("the saturation line at %.3f to %.3f V lies outside the sweep %.3f to %.3f V"
                         % (reference, reference + span, drain[0], drain[-1]))

    # Draw the saturation line
    base = np.interp(reference, drain, current)
    slope = (np.interp(reference + span, drain, current) - base) / span
    if base <= 0:
        raise ValueError("the replica carries no current at %.3f V" % reference)
    share = current / (base + slope * (drain - reference))

    # Walk down from the reference to the first point under the line by more than drop
    below = np.nonzero((drain < reference) & (share < 1 - drop))[0]
    if len(below) == 0:
        raise ValueError("the current never falls %.0f%% under its saturation line" % (100 * drop))
    low = below[-1]
    high = low + 1
    fraction = ((1 - drop) - share[low]) / (share[high] - share[low])
    return float(drain[low] + fraction * (drain[high] - drain[low]))


def read_measures(log_text, names=MEASURES):
    """Values of ngspice meas lines ("name = value ...") by name; a missing one raises."""
    values = {}
    for name in names:
        found = re.search(r"^%s\s*=\s*([-+0-9.eE]+)" % name, log_text, re.M)
        if not found:
            raise ValueError("the run log has no measure %s" % name)
        values[name] = float(found.group(1))
    return values


def read_sweep(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2:
        raise ValueError("%s holds no drain and current columns" % path)
    return data[:, 0], data[:, 1]


def main():
    workdir = os.environ.get("SIGNOFF_DIR", os.getcwd())
    print("tail_knee: replica sweep in %s" % workdir, flush=True)
    with open(os.path.join(workdir, "run.log")) as log:
        measured = read_measures(log.read())
    drain, current = read_sweep(os.path.join(workdir, "replica.txt"))
    vdsat = saturation_voltage(drain, current, measured["diode_v"])
    print("tail_vdsat_v = %.4f" % vdsat)
    print("tail_margin_v = %.4f" % (measured["tail_min"] - vdsat))
    print("tail_mean_margin_v = %.4f" % (measured["tail_v"] - vdsat))


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print("tail_knee failed: %s" % error, file=sys.stderr)
        sys.exit(1)
