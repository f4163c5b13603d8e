#!/usr/bin/env python3
# Crossings runs

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/crossings/crossings.toml"
BUILD = ROOT / "build" / "crossings"

CORNERS = ["slow_cold", "fast_hot_low", "slow_bcs", "fast_wcs"]
BENCHES = ["buffer", "vco", "window", "ldo", "startup", "divider", "band_ends", "helper", "detector"]

# Benches with a simulator workaround, run where the plain bench found no operating point
WORKAROUNDS = {"divider_kicked": ["fast_wcs"], "helper_shunted": ["slow_cold"]}

CELLS = [
    "coil", "vco_core", "bank",
    "sspd", "gm_pump", "loop_filter",
    "pfd", "fll_pump",
    "cml_div2", "cml2cmos", "tspc_div2", "cml_buffer",
    "window_comp", "ldo", "bias",
]
BENCH_FILES = ["vco.sp", "divider.sp", "helper.sp", "window.sp", "ldo.sp", "startup.sp",
               "buffer.sp", "detector.py", "measure.py", "oscillator.py", "spice.py"]


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit("crossings: git %s failed: %s" % (" ".join(arguments), done.stderr.strip()))
    return done.stdout


def one_worker(text):
    """Run the detector's phase points one at a time, so that the bench keeps to one core."""
    text, count = re.subn(r"ThreadPoolExecutor\(max_workers=\d+\)", "ThreadPoolExecutor(max_workers=1)", text)
    if count != 1:
        raise ValueError("expected one thread pool in benches/detector.py, found %d" % count)
    return text


def kicked_divider(text):
    """Start the divider chain with a short current kick on each stage in place of its .ic line.

    The .ic line keeps the transient's operating point from converging at fast_wcs,
    while the same deck without it converges.
    """
    # Leave a deck that already starts by kicks as it is
    if not re.search(r"^\.ic ", text, re.M) and re.search(r"^ikick\d", text, re.M):
        return text
    kick = "\n".join("ikick%d d%dn d%dp pulse(0 1m 0 20p 20p 40p 1)" % (stage, stage, stage)
                     for stage in (1, 2, 3))
    text, count = re.subn(r"^\.ic .*$", kick, text, count=1, flags=re.M)
    if count == 0:
        raise ValueError("expected an .ic line in benches/divider.sp, found none")
    return re.sub(r"^\.ic .*\n", "", text, flags=re.M)


def shunted_helper(text):
    """Add the divider bench's 1 TOhm shunt to the helper bench, whose operating point fails at slow_cold."""
    if re.search(r"^\.options .*rshunt", text, re.M):
        return text
    text, count = re.subn(r"^(\.include \.\./circuits/loop_filter\.spice)$", r"\1\n.options rshunt=1e12",
                          text, flags=re.M)
    if count != 1:
        raise ValueError("expected one loop_filter include in benches/helper.sp, found %d" % count)
    return text


def copy_head():
    """Copy the circuits and benches at HEAD into build/crossings and return the commit."""
    commit = git("rev-parse", "HEAD").strip()
    for folder in ("circuits", "benches"):
        (BUILD / folder).mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        (BUILD / "circuits" / (cell + ".spice")).write_text(git("show", "HEAD:circuits/%s.spice" % cell))
    for name in BENCH_FILES:
        text = git("show", "HEAD:benches/%s" % name)
        if name == "detector.py":
            text = one_worker(text)
        (BUILD / "benches" / name).write_text(text)
        if name == "divider.sp":
            (BUILD / "benches" / "divider_kicked.sp").write_text(kicked_divider(text))
        if name == "helper.sp":
            (BUILD / "benches" / "helper_shunted.sp").write_text(shunted_helper(text))
    (BUILD / "commit.txt").write_text(commit + "\n")
    return commit


def simulate(bench, corner, commit, results):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    print("crossings: %s at %s ..." % (bench, corner), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    # Keep the log, the row table and the values of this run
    folder = BUILD / "runs" / ("%s.%s" % (bench, corner))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(done.stdout + done.stderr)
    spec = ROOT / "build" / "signoff" / ("crossings.sim." + bench) / "spec"
    kept = []
    for name in ("table.md", "values.csv"):
        if (spec / name).exists():
            (folder / name).write_text((spec / name).read_text())
            kept.append(name)
    for name in ("run.log", "command.log", "run.sp"):
        source = spec / bench / corner / name
        if source.exists():
            (folder / name).write_text(source.read_text())
    results["%s/%s" % (bench, corner)] = {
        "bench": bench, "corner": corner, "commit": commit, "exit": done.returncode,
        "command": " ".join(command),
    }

    # Pass on the rows that signoff judged
    lines = done.stdout.splitlines()
    ran = (any(line.startswith("%s %s:" % (bench, corner)) for line in lines)
           and not any(line.startswith("row ") and ", not measured:" in line for line in lines))
    for line in lines:
        if line.startswith("row "):
            print("  " + line, flush=True)
    state = "ran" if ran and len(kept) == 2 else "did not run"
    print("crossings: %s at %s: %s, exit %d" % (bench, corner, state, done.returncode), flush=True)
    results["%s/%s" % (bench, corner)]["ran"] = ran
    return ran and len(kept) == 2, done.returncode == 0


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the crossings")
    parser.add_argument("--bench", action="append", help="bench name, repeatable")
    parser.add_argument("--corner", action="append", help="crossing name, repeatable")
    arguments = parser.parse_args()
    benches = arguments.bench or BENCHES
    corners = arguments.corner or CORNERS
    for name in benches + corners:
        if name not in BENCHES + CORNERS + list(WORKAROUNDS):
            sys.exit("crossings: unknown bench or crossing %r" % name)

    # Copy the circuits and benches at HEAD
    try:
        commit = copy_head()
    except ValueError as error:
        sys.exit("crossings: %s" % error)
    print("crossings: circuits and benches of commit %s" % commit, flush=True)

    # Keep earlier results of other runs
    store = BUILD / "results.json"
    results = json.loads(store.read_text()) if store.exists() else {}

    # Run one bench at one crossing at a time
    failed, missed = [], []
    plan = [(bench, corner) for bench in benches if bench in BENCHES for corner in corners]
    plan += [(bench, corner) for bench, chosen in WORKAROUNDS.items()
             if bench in benches or not arguments.bench for corner in chosen if corner in corners]
    for bench, corner in plan:
        ran, met = simulate(bench, corner, commit, results)
        if not ran:
            failed.append("%s at %s" % (bench, corner))
        elif not met:
            missed.append("%s at %s" % (bench, corner))
        store.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")

    print("crossings: %d runs, %d did not run, %d with a missed row" % (len(plan), len(failed), len(missed)))
    for name in failed:
        print("  did not run: " + name)
    for name in missed:
        print("  missed a row: " + name)
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
