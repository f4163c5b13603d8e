#!/usr/bin/env python3
# Follow a signoff sim of one bench while it runs

import argparse
import subprocess
import sys
import time
from pathlib import Path

HEARTBEAT_S = 120
POLL_S = 2


def new_lines(path, offset):
    """Complete lines added to path past offset, and the offset after them."""
    if not path.is_file():
        return [], offset
    if path.stat().st_size < offset:
        offset = 0
    with path.open("rb") as handle:
        handle.seek(offset)
        chunk = handle.read()
    end = chunk.rfind(b"\n")
    if end < 0:
        return [], offset
    text = chunk[: end + 1].decode("utf-8", errors="replace")
    return text.splitlines(), offset + end + 1


def read_figures(path):
    """The bench's 'name = value' lines, in order, from its command log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.isidentifier():
            figures[name] = value.strip()
    return figures


def format_minutes(seconds):
    return f"{int(seconds // 60)} min {int(seconds % 60):02d} s"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="typ")
    parser.add_argument("--show", nargs="*", default=[], help="figures to print at the end")
    arguments = parser.parse_args()

    name = Path(arguments.config).stem
    run = Path("build/signoff") / f"{name}.sim.{arguments.bench}" / "spec"
    log = run / arguments.bench / arguments.corner / "command.log"

    # Start the run, dropping the last run's log, which signoff would empty anyway
    log.unlink(missing_ok=True)
    command = ["signoff", "sim", arguments.config, arguments.bench, "--corner", arguments.corner]
    print(f"follow: {' '.join(command)}, bench log {log}", flush=True)
    started = time.monotonic()
    process = subprocess.Popen(command)

    # Print the bench's lines as they come, and a heartbeat between them
    offset = 0
    last_output = started
    while True:
        finished = process.poll() is not None
        lines, offset = new_lines(log, offset)
        for line in lines:
            print(f"  {line}", flush=True)
        now = time.monotonic()
        if lines:
            last_output = now
        elif now - last_output >= HEARTBEAT_S:
            print(f"follow: still running after {format_minutes(now - started)}", flush=True)
            last_output = now
        if finished:
            break
        time.sleep(POLL_S)

    print(f"follow: signoff sim ended with status {process.returncode} after "
          f"{format_minutes(time.monotonic() - started)}", flush=True)
    if process.returncode != 0:
        return process.returncode

    # Print the chosen figures
    figures = read_figures(log)
    missing = [figure for figure in arguments.show if figure not in figures]
    for figure in arguments.show:
        if figure in figures:
            print(f"{figure} = {figures[figure]}")
    if missing:
        print(f"follow: the bench printed no {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
