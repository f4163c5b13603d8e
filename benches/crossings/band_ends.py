#!/usr/bin/env python3
# Band ends at the crossings

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "build" / "crossings" / "benches"))

WINDOW = (0.35, 0.85)

# Run both ends at each crossing, although slow-cold puts the top band at risk
# and fast-hot the bottom band.
BANDS = (0, 15)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError("%s is not set; run this through signoff sim" % name)
    return value


def main():
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    workdir = setting("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

    # Import the oscillator bench copied at HEAD
    try:
        import oscillator
    except ImportError as error:
        raise RuntimeError("no oscillator bench under build/crossings/benches (%s); "
                           "run benches/crossings/run.py" % error)

    # Run each band at both ends of the window
    for band in BANDS:
        print("band_ends: band %d at %.2f and %.2f V, corner %s" % (band, *WINDOW, corner), flush=True)
        frequencies, amplitudes = oscillator.measure_frequency(
            header, netlist, os.path.join(workdir, "band%02d" % band), band, WINDOW)
        print("band %d: %.4f to %.4f GHz, amplitude %.3f to %.3f V"
              % (band, frequencies[0] / 1e9, frequencies[1] / 1e9, amplitudes.min(), amplitudes.max()),
              flush=True)
        print("band%d_low_ghz = %.4f" % (band, frequencies[0] / 1e9))
        print("band%d_high_ghz = %.4f" % (band, frequencies[1] / 1e9))
        print("band%d_amplitude_v = %.3f" % (band, amplitudes.min()))


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError, ValueError) as error:
        print("band_ends failed: %s" % error, file=sys.stderr)
        sys.exit(1)
