#!/usr/bin/env python3
# Sequencer logic bench

import argparse
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
DEFAULT_PARAMS = ROOT / "tests" / "cases" / "logic_typ.toml"
SEED = "20261"

sys.path[:0] = [str(ROOT), str(TB)]

from model.parameters import FREF_HZ  # noqa: E402

from cases import CALIBRATION_FAIL_CASES, CASES  # noqa: E402


def say(text):
    print(text, flush=True)


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise SystemExit("logic: no RTL found in rtl/")
    return files


def require(tool):
    if shutil.which(tool) is None:
        raise SystemExit(f"logic: {tool} is not on PATH")


def reset_test(folder):
    """Build and run the reset testbench; return its unknown outputs and wrong reset values."""
    require("iverilog")
    require("vvp")
    image = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(TB / "reset_tb.sv")]
                           + [str(path) for path in sources()], capture_output=True, text=True)
    if build.returncode != 0:
        raise SystemExit(f"logic: the reset testbench does not build:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    figures = {}
    for name in ("unknown_outputs", "reset_value_misses"):
        counts = [line for line in run.stdout.splitlines() if line.startswith(f"{name} = ")]
        if run.returncode != 0 or len(counts) != 1:
            raise SystemExit(f"logic: the reset test did not report {name}:\n{run.stdout}{run.stderr}")
        figures[name] = int(counts[0].split("=")[1])
    for line in run.stdout.splitlines():
        if line.startswith(("unknown output ", "wrong reset value ")):
            say(f"  {line}")
    return figures["unknown_outputs"], figures["reset_value_misses"]


def closed_loop(folder, names, fref_hz, given, params):
    """Run the cases under cocotb and return their results."""
    require("iverilog")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise SystemExit(f"logic: cocotb is not installed ({error})")

    results_path = folder / "results.json"
    if results_path.exists():
        results_path.unlink()
    runner = get_runner("icarus")
    build_dir = folder / "sim_build"
    runner.build(sources=sources(), hdl_toplevel="sequencer", build_args=["-g2012"],
                 timescale=("1ns", "1ps"), build_dir=build_dir, always=True,
                 log_file=folder / "build.log")
    environment = {
        "PYTHONPATH": os.pathsep.join([str(ROOT), str(TB), os.environ.get("PYTHONPATH", "")]),
        "COCOTB_RANDOM_SEED": SEED,
        "LOGIC_CASES": ",".join(names),
        "LOGIC_FREF": repr(fref_hz),
        "LOGIC_FREF_GIVEN": "1" if given else "0",
        "LOGIC_PARAMS": str(params),
        "LOGIC_RESULTS": str(results_path),
    }
    runner.test(test_module="test_logic", hdl_toplevel="sequencer", test_dir=TB, build_dir=build_dir,
                extra_env=environment, seed=SEED, results_xml=str(folder / "results.xml"))
    if not results_path.exists():
        raise SystemExit("logic: the cocotb run wrote no results")
    results = json.loads(results_path.read_text())
    ran = [result["name"] for result in results]
    if ran != names:
        raise SystemExit(f"logic: cases {names} were asked for, but only {ran} ran")
    return results


def main():
    parser = argparse.ArgumentParser(description="Sequencer bench closed around the loop model")
    parser.add_argument("--fref", type=float, help=f"reference frequency in Hz (default {FREF_HZ:.0f}); "
                                                   "fref_low and fref_high take it in place of their own")
    parser.add_argument("--params", type=Path, default=DEFAULT_PARAMS, help="model parameter file")
    parser.add_argument("--case", choices=sorted(CASES), help="run one case")
    options = parser.parse_args()

    if not options.params.is_file():
        raise SystemExit(f"logic: parameter file {options.params} not found")
    # Keep to a folder of its own, since the model bench calls this from its run folder
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "logic"
    else:
        folder = ROOT / "build" / "logic" / "run"

    folder.mkdir(parents=True, exist_ok=True)
    names = [options.case] if options.case else list(CASES)
    fref_hz = FREF_HZ if options.fref is None else options.fref
    if not fref_hz > 0:
        raise SystemExit(f"logic: the reference must be positive, got {options.fref}")
    say(f"logic: parameters {options.params}, reference {fref_hz / 1e6:.3f} MHz, run folder {folder}")

    # Run the reset test
    unknown = None
    wrong = None
    if not options.case:
        say("reset test")
        unknown, wrong = reset_test(folder)

    # Run the closed-loop cases
    results = closed_loop(folder, names, fref_hz, options.fref is not None, options.params.resolve())
    failures = 0
    calibration_fail = 0
    say("")
    say(f"{'case':<16} result")

    # Count wrong reset values as one more failed case
    if wrong is not None:
        failures += bool(wrong)
        say(f"{'reset values':<16} {'pass' if not wrong else 'FAIL'}")
        if wrong:
            say(f"{'':<16}   {wrong} samples of a register output away from its reset value")
    for result in results:
        failures += bool(result["misses"])
        calibration_fail += result["name"] in CALIBRATION_FAIL_CASES and result["calibration_fail"]
        say(f"{result['name']:<16} {'pass' if not result['misses'] else 'FAIL'}")
        for miss in result["misses"]:
            say(f"{'':<16}   {miss}")

    say(f"failures = {failures}")
    if not options.case or options.case in CALIBRATION_FAIL_CASES:
        say(f"calibration_fail_cases = {calibration_fail}")
    if unknown is not None:
        say(f"unknown_outputs = {unknown}")
    if options.case == "cold_start":
        figure = results[0]["figures"].get("cold_start_us")
        if figure is None:
            raise SystemExit("logic: the cold start was not measured")
        say(f"cold_start_us = {figure:.3f}")
        figures = results[0]["figures"]
        say(f"cold_start_band = {figures['band']}")
        say(f"cold_start_vctrl_v = {figures['vctrl_v']:.4f}")
        say(f"cold_start_phase_error_ps = {figures['phase_error_ps']:.3f}")
    if options.case in (None, "longest_path"):
        figure = next(result for result in results if result["name"] == "longest_path")["figures"]
        if "longest_path_us" in figure:
            say(f"longest_path_us = {figure['longest_path_us']:.3f}")


if __name__ == "__main__":
    main()
