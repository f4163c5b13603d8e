#!/usr/bin/env python3
# Output phase noise plot

import argparse
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_OUT = os.path.join(ROOT, "doc", "plots", "phase_noise_typ.png")
CAPTION = "Estimate from simulated sensitivities and device noise (ngspice has no periodic noise analysis)."


def write_table(path, f_hz, output, run):
    """Write the model's output S_phi by source as L(f) in dBc/Hz.

    output is model.noise.output_phase_noise's dict (rad^2/Hz, with "total").
    The first line names the run, then a header f_hz, one column per source, total.
    """
    if "total" not in output:
        raise ValueError("the output phase noise has no total")
    names = [name for name in output if name != "total"] + ["total"]
    f = np.asarray(f_hz, float)
    columns = [f]
    for name in names:
        values = np.asarray(output[name], float)
        if values.shape != f.shape:
            raise ValueError("source %s holds %d values for %d frequencies" % (name, values.size, f.size))
        columns.append(10 * np.log10(np.maximum(values, 1e-300) / 2))
    with open(path, "w") as handle:
        handle.write("# run: %s\n" % run)
        handle.write(",".join(["f_hz"] + names) + "\n")
        np.savetxt(handle, np.column_stack(columns), delimiter=",", fmt="%.6g")


def read_table(path):
    """(run, f_hz, {name: dBc/Hz}) from a table that write_table wrote."""
    if not os.path.isfile(path):
        raise ValueError("%s: no such file" % path)
    with open(path) as handle:
        lines = handle.read().splitlines()
    if len(lines) < 4 or not lines[0].startswith("# run:"):
        raise ValueError("%s: expected a '# run:' line, a header and at least two rows" % path)
    run = lines[0][len("# run:"):].strip()
    names = lines[1].split(",")
    if names[0] != "f_hz" or names[-1] != "total" or len(names) < 3:
        raise ValueError("%s: the header must be f_hz, the sources and total, got %r" % (path, lines[1]))
    try:
        table = np.array([[float(x) for x in line.split(",")] for line in lines[2:] if line.strip()])
    except ValueError:
        raise ValueError("%s: a row holds something that is not a number" % path) from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError("%s: rows do not match the header's %d columns" % (path, len(names)))
    f = table[:, 0]
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise ValueError("%s: frequencies must be positive and increasing" % path)
    return run, f, {name: table[:, k + 1] for k, name in enumerate(names[1:])}


def jitter_fs(f_hz, l_dbc_hz, f_low=1e4, f_high=1e8, carrier_hz=8e9):
    """Rms jitter of one column over the jitter band, for the legend."""
    keep = (f_hz >= f_low) & (f_hz <= f_high)
    s_phi = 2 * 10 ** (l_dbc_hz[keep] / 10)
    return math.sqrt(np.trapezoid(s_phi, f_hz[keep])) / (2 * math.pi * carrier_hz) * 1e15


def plot(path, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    run, f, columns = read_table(path)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    for name, values in columns.items():
        style = dict(color="black", linewidth=2) if name == "total" else dict(linewidth=1.2)
        axes.semilogx(f, values, label="%s (%.0f fs)" % (name.replace("_", " "), jitter_fs(f, values)),
                      **style)
    axes.axvspan(1e4, 1e8, color="0.93", zorder=0)
    axes.set_xlabel("offset from 8.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(max(-200, min(np.min(v) for v in columns.values()) - 5),
                  max(np.max(v) for v in columns.values()) + 5)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title("Output phase noise by source, jitter over 10 kHz to 100 MHz", fontsize=10)
    figure.text(0.01, 0.01, "%s Drawn by benches/plot_noise.py. Run: %s" % (CAPTION, run),
                fontsize=6, wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    figure.savefig(out, dpi=110)
    print("plot_noise: wrote %s from %s" % (out, path), flush=True)


def table_from_run(folder, parameter_file, out, run):
    """Write the table from a noise run's saved sources and a parameter file, through the model."""
    sys.path.insert(0, ROOT)
    sys.path.insert(0, os.path.join(ROOT, "benches"))
    import noise
    from model import noise as model_noise
    from model import parameters

    sources, info = noise.load_sources(folder)
    params = dict(parameters.load(parameter_file), pushing_hz_per_v=info["pushing_hz_per_v"])
    f = model_noise.log_grid(1e3, 1e9, 40)
    write_table(out, f, model_noise.output_phase_noise(params, sources, f), run)
    total, shares = model_noise.jitter_s(params, sources)
    print("plot_noise: jitter %.1f fs over 10 kHz to 100 MHz (%s), wrote %s"
          % (total * 1e15, ", ".join("%s %.1f" % item for item in ((n, v * 1e15) for n, v in shares.items())),
             out), flush=True)


def main():
    parser = argparse.ArgumentParser(description="Draw the output phase noise by source")
    parser.add_argument("table", help="CSV of f_hz, one column per source and total, in dBc/Hz")
    parser.add_argument("--out", default=DEFAULT_OUT)
    parser.add_argument("--sources", help="first write the table from this noise run folder")
    parser.add_argument("--params", help="parameter file for --sources")
    parser.add_argument("--run", help="the runs behind the table, for --sources")
    arguments = parser.parse_args()
    try:
        if arguments.sources:
            if not arguments.params or not arguments.run:
                raise ValueError("--sources needs --params and --run")
            table_from_run(arguments.sources, arguments.params, arguments.table, arguments.run)
        plot(arguments.table, arguments.out)
    except ValueError as error:
        sys.exit("plot_noise: %s" % error)


if __name__ == "__main__":
    main()
