#!/usr/bin/env python3
# Operating-point probe of a failed crossing run

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "build" / "crossings" / "benches"))

CONFIG = "benches/crossings/crossings.toml"


def variants(deck):
    """Deck text for each change of the corner that might clear the operating point."""
    found = {"as run": deck}
    found["rshunt 1e12"] = deck.replace("\n.include cells.spice\n", "\n.include cells.spice\n.options rshunt=1e12\n", 1)
    found["temp -20"] = re.sub(r"^\.temp .*$", ".temp -20", deck, count=1, flags=re.M)
    found["temp 0"] = re.sub(r"^\.temp .*$", ".temp 0", deck, count=1, flags=re.M)
    for library, corner in (("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"),
                            ("cornerMOSlv.lib", "mos_tt")):
        found["%s %s" % (library.split(".")[0][6:], corner)] = re.sub(
            r"(%s) \w+" % re.escape(library), r"\1 " + corner, deck, count=1)
    if re.search(r"^\.ic ", deck, flags=re.M):
        found["no .ic"] = re.sub(r"^\.ic .*$", "", deck, flags=re.M)
    for name, text in found.items():
        if name != "as run" and text == deck:
            raise ValueError("the variant %r left the deck unchanged" % name)
    return found


def operating_point(deck):
    """Cut the deck's transient to two steps, so that only its operating point is solved.

    A lone op analysis of these decks ran for minutes where the transient's own
    operating point gave up within seconds, so the transient is kept.
    """
    body = re.sub(r"^\.control$.*?^\.endc$", "", deck, flags=re.M | re.S)
    body, count = re.subn(r"^\.tran .*$", ".tran 1p 2p", body, flags=re.M)
    if count != 1:
        raise ValueError("expected one .tran line, found %d" % count)
    if "\n.end" not in body:
        raise ValueError("the deck has no .end line")
    head, _, tail = body.rpartition("\n.end")
    return head + "\n.control\nset num_threads=1\nrun\n.endc\n.end" + tail


def main():
    parser = argparse.ArgumentParser(description="Probe the operating point of a crossing run")
    parser.add_argument("bench")
    parser.add_argument("corner")
    arguments = parser.parse_args()

    # Use the runner copied at HEAD
    try:
        import spice
    except ImportError as error:
        raise ValueError("no runner under build/crossings/benches (%s); run benches/crossings/run.py" % error)

    # Let signoff write the deck and cells for this corner
    # The run itself is expected to fail, so only the files it leaves are checked.
    print("op_probe: writing the %s deck at %s" % (arguments.bench, arguments.corner), flush=True)
    subprocess.run(["signoff", "sim", CONFIG, arguments.bench, "--corner", arguments.corner],
                   cwd=ROOT, capture_output=True, text=True)
    written = ROOT / "build" / "signoff" / ("crossings.sim." + arguments.bench) / "spec" / arguments.bench / arguments.corner
    for name in ("run.sp", "cells.spice"):
        if not (written / name).exists():
            sys.exit("op_probe: signoff wrote no %s in %s" % (name, written))
    folder = ROOT / "build" / "crossings" / "debug" / ("%s.%s" % (arguments.bench, arguments.corner))
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(written / "cells.spice", folder / "cells.spice")
    deck = (written / "run.sp").read_text()

    # Run each variant's operating point
    summary = []
    for index, (name, text) in enumerate(variants(deck).items()):
        try:
            spice.run(operating_point(text), folder, "op%d" % index)
            state = "converges"
        except spice.SimulationFailed as error:
            state = "fails (%s)" % str(error).split(": ", 1)[-1]
        summary.append("%-16s %s" % (name, state))
        print("op_probe: " + summary[-1], flush=True)
    (folder / "probe.txt").write_text("\n".join(summary) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ValueError as error:
        sys.exit("op_probe: %s" % error)
