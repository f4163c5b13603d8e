#!/usr/bin/env python3
# PNG plot of the lock run's phase error against time

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ["time_ns", "error_ps"]
MODEL_COLUMN = "model_ps"
BAND_PS = 2.0
HOLD_CYCLES = 16


def read_lock_table(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    names = [cell.strip() for cell in rows[0]] if rows else []
    if names not in (COLUMNS, COLUMNS + [MODEL_COLUMN]):
        raise ValueError(f"{path}: the first line must be {','.join(COLUMNS)}, optionally with ,{MODEL_COLUMN}")

    # Parse the edges
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(names):
            raise ValueError(f"{path}:{number}: {len(row)} fields, {len(names)} expected")
        try:
            values.append([float(cell) for cell in row])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {','.join(row)!r}") from None
    if len(values) < HOLD_CYCLES:
        raise ValueError(f"{path}: {len(values)} edges, at least {HOLD_CYCLES} needed for the hold mean")
    table = np.array(values)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: time_ns does not increase")
    return table[:, 0], table[:, 1], (table[:, 2] if len(names) > 2 else None)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Plot the lock run's phase error against time, with the 2 ps band around its hold mean.")
    parser.add_argument("table", type=Path, help="CSV with columns time_ns,error_ps")
    parser.add_argument("image", type=Path, nargs="?", help="PNG to write (default: the table's name)")
    parser.add_argument("--hold", type=float,
                        help="phase error where the loop holds, in ps (default: the mean of the last edges)")
    args = parser.parse_args(argv)
    image = args.image or args.table.with_suffix(".png")

    print(f"plot_lock: reading {args.table}")
    try:
        time, error, model = read_lock_table(args.table)
    except ValueError as problem:
        print(f"plot_lock: {problem}", file=sys.stderr)
        return 1

    # Centre the band on the hold, or on the mean of the last edges of a run that reaches it
    if args.hold is None:
        mean = error[-HOLD_CYCLES:].mean()
        label = "hold mean"
    else:
        mean = args.hold
        label = "hold"

    # Draw the error and the band
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axes.axhspan(mean - BAND_PS, mean + BAND_PS, color="tab:green", alpha=0.2,
                 label=f"{label} ±{BAND_PS:g} ps")
    axes.axhline(mean, color="tab:green", linewidth=0.8)
    axes.plot(time, error, color="tab:blue", marker=".", linewidth=1.0, label="phase error (transistors)")
    if model is not None:
        axes.plot(time, model, color="tab:orange", linewidth=1.0, label="phase-domain model")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("phase error (ps)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="best")
    figure.tight_layout()

    # Write the image
    figure.savefig(image, dpi=100)
    plt.close(figure)
    print(f"plot_lock: wrote {image} ({time.size} edges, {label} {mean:.2f} ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
