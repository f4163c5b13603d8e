# Logic bench cases under cocotb

import json
import os
import time
import traceback

import cocotb

from model import parameters

import cases
from closure import Unknown


def say(text):
    print(text, flush=True)


@cocotb.test()
async def logic_cases(dut):
    names = os.environ["LOGIC_CASES"].split(",")
    fref_hz = float(os.environ["LOGIC_FREF"])
    given = os.environ.get("LOGIC_FREF_GIVEN") == "1"
    params = parameters.load(os.environ["LOGIC_PARAMS"])
    results_path = os.environ["LOGIC_RESULTS"]
    results = []

    for index, name in enumerate(names, 1):
        say(f"case {index}/{len(names)}: {name}")
        result = cases.Result(name, say)
        started = time.time()

        # Count a crash or an unknown output as a miss of the case
        try:
            if name in cases.GIVEN_REFERENCE_CASES:
                await cases.CASES[name](dut, params, fref_hz, result, given=given)
            else:
                await cases.CASES[name](dut, params, fref_hz, result)
        except Unknown as error:
            result.check(False, str(error))
        except Exception as error:  # noqa: BLE001
            result.check(False, f"crashed: {type(error).__name__}: {error}")
            say(traceback.format_exc())

        verdict = "pass" if not result.misses else f"FAIL ({len(result.misses)} misses)"
        say(f"case {name}: {verdict} in {time.time() - started:.1f} s")
        results.append({"name": name, "misses": result.misses, "figures": result.figures,
                        "calibration_fail": result.calibration_fail})

        # Keep what has run so far
        with open(results_path, "w") as handle:
            json.dump(results, handle, indent=1)
