#!/usr/bin/env python3
# Crossings runs

import argparse
import json
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "benches/crossings/crossings.toml"
BUILD = ROOT / "build" / "crossings"

CORNERS = ["slow_cold", "fast_hot_low", "slow_bcs", "fast_wcs"]
BENCHES = ["buffer", "vco", "window", "ldo", "startup", "divider", "band_ends", "helper", "detector"]

CELLS = [
    "coil", "vco_core", "bank",
    "sspd", "gm_pump", "loop_filter",
    "pfd", "fll_pump",
    "cml_div2", "cml2cmos", "tspc_div2", "cml_buffer",
    "window_comp", "ldo", "bias",
]
BENCH_FILES = ["vco.sp", "tail_knee.py", "divider.sp", "helper_pulses.py", "window.sp", "ldo.sp",
               "startup.sp", "buffer.sp", "detector.py", "measure.py", "oscillator.py", "spice.py"]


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


def one_helper_worker(text):
    """Run the helper's pulse decks one at a time, so that the bench keeps to one core."""
    text, count = re.subn(r'os\.environ\.get\("HELPER_WORKERS", "\d+"\)', 'os.environ.get("HELPER_WORKERS", "1")', text)
    if count != 1:
        raise ValueError("expected one HELPER_WORKERS default in benches/helper_pulses.py, found %d" % count)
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
        if name == "helper_pulses.py":
            text = one_helper_worker(text)
        (BUILD / "benches" / name).write_text(text)
    (BUILD / "commit.txt").write_text(commit + "\n")
    return commit


def simulate(bench, corner, commit, results):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    print("crossings: %s at %s ..." % (bench, corner), flush=True)
    start = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    minutes = (time.monotonic() - start) / 60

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
        "command": " ".join(command), "minutes": round(minutes, 1),
    }

    # Pass on the rows that signoff judged
    lines = done.stdout.splitlines()
    ran = (any(line.startswith("%s %s:" % (bench, corner)) for line in lines)
           and not any(line.startswith("row ") and ", not measured:" in line for line in lines))
    for line in lines:
        if line.startswith("row "):
            print("  " + line, flush=True)
    state = "ran" if ran and len(kept) == 2 else "did not run"
    print("crossings: %s at %s: %s, exit %d, %.1f minutes" % (bench, corner, state, done.returncode, minutes),
          flush=True)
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
        if name not in BENCHES + CORNERS:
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
