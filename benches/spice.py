# ngspice runner

import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(
    r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|simulation interrupted"
    r"|Timestep too small|no such vector",
    re.M)


class SimulationFailed(RuntimeError):
    pass


def setting(name):
    """One of signoff's environment settings, or a clear failure outside signoff."""
    value = os.environ.get(name)
    if not value:
        raise SimulationFailed(f"{name} is not set; run this through signoff sim or signoff run")
    return value


def kit_spiceinit(folder):
    """Put the kit's .spiceinit, with one thread, beside decks run outside signoff."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return
    target = Path(folder) / ".spiceinit"
    if target.exists():
        return
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    text = kit.read_text().replace("$PDK_ROOT/$PDK", "$PDK_ROOT/ihp-sg13g2")
    target.write_text(text + "set num_threads=1\n")


def run(deck, folder, name):
    """Write deck as folder/name.sp, run it in batch mode and return its log text.

    Any error line, abort, time-step failure or non-zero exit raises SimulationFailed,
    so a void run is never read as a result.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit_spiceinit(folder)
    path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    log_path.write_text(log)
    bad = FAILURE.search(log)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise SimulationFailed(f"ngspice failed on {path}: {reason} (log {log_path})")
    return log


def printed(log, name):
    """The value that a deck printed as 'name = number', failing when it is absent."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.M | re.I)
    if not found:
        raise SimulationFailed(f"the run printed no value for {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationFailed(f"{name} = {found[-1]!r} is not a number") from None
