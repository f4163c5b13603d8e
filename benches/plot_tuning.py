"""Generates doc/plots/tuning_typ.png from the tuning tables of the typical corner"""

import csv
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLES = os.path.join(ROOT, "build", "signoff", "pll.sim.tuning", "spec", "tuning", "typ*", "tuning.csv")
OUTPUT = os.path.join(ROOT, "doc", "plots", "tuning_typ.png")


def read_curves(path):
    curves = {}
    with open(path) as table:
        for row in csv.DictReader(table):
            curves.setdefault(int(row["band"]), []).append(
                (float(row["vctrl_v"]), float(row["frequency_hz"]) / 1e9))
    return {band: sorted(points) for band, points in curves.items()}


def main():
    tables = sys.argv[1:] or sorted(glob.glob(TABLES))
    if not tables:
        sys.exit("no tuning table found; run: signoff sim signoff/pll.toml tuning --corner typ")
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    styles = ["-", "--"]

    # Draw one line a band for each temperature
    for index, path in enumerate(tables):
        print("reading %s" % path)
        label = os.path.basename(os.path.dirname(path)).replace("typ_temp_", "") + " C"
        for band, points in read_curves(path).items():
            vctrl, frequency = zip(*points)
            axes.plot(vctrl, frequency, styles[index % 2], color="C%d" % (band % 10), linewidth=1,
                      label=label if band == 0 else None)

    axes.axhspan(7.8, 8.2, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning curves of the 16 bands, typical corner")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    figure.savefig(OUTPUT)
    print("wrote %s" % OUTPUT)


if __name__ == "__main__":
    main()
