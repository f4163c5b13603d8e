#!/usr/bin/env python3
# Phase error of the behavioural loop

import argparse
import math
import pathlib
import sys

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import measure  # noqa: E402

FREF = 250e6
RATIO = 32
REF_LEVEL = 0.6


def main():
    parser = argparse.ArgumentParser(description="Phase error at each reference edge of the behavioural loop")
    parser.add_argument("runs", nargs="+", type=pathlib.Path,
                        help="wrdata files of loop_behavioural.sp (loop_gain_*.txt)")
    args = parser.parse_args()

    failed = False
    for path in args.runs:
        print(f"reading {path}", flush=True)
        try:
            data = measure.read_wrdata(path, ["v(ref)", "v(osc)"])

            # Find the edges and crossings
            edges = measure.rising_crossings(data["time"], data["v(ref)"], REF_LEVEL)
            crossings = measure.rising_crossings(data["time"], data["v(osc)"])

            # Drop edges within one oscillator period of the record's ends,
            # where the nearest crossing may fall outside the run
            period = 1 / (RATIO * FREF)
            edges = edges[(edges > crossings[0] + period) & (edges < crossings[-1] - period)]
            errors = measure.phase_errors_s(edges, crossings)
            figures = measure.loop_figures(edges, crossings, FREF, RATIO)
        except ValueError as error:
            print(f"{path}: {error}", file=sys.stderr)
            failed = True
            continue

        # Write one row per reference edge
        table = path.with_name(path.stem + "_phase_error.txt")
        rows = np.column_stack([edges * 1e9, errors * 1e12,
                                (errors - figures["mean_error_ps"] * 1e-12) * 1e12])
        np.savetxt(table, rows, fmt="%.6f", header="edge_ns error_ps offset_ps")
        print(f"wrote {table} ({len(edges)} edges)", flush=True)

        name = path.stem
        for key, value in figures.items():
            print(f"{name}.{key} = {value:.6g}")
        if math.isinf(figures["settle_ns"]):
            print(f"{name}: still outside the 2 ps band at the last edge", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
