#!/usr/bin/env python3
"""Progress of the oscillator runs of a signoff sim while it runs"""

import argparse
import os
import re
import sys
import time

POLL_SECONDS = 2.0
MAX_POLLS = 3600


def targets(deck):
    """Stop time in us and count of CLK rises that a deck asks for, or None when unreadable."""
    try:
        with open(deck) as handle:
            text = handle.read()
    except OSError:
        return None
    stop = re.search(r"(?m)^tran \S+ ([0-9.eE+-]+)u$", text)
    rises = re.search(r"(?m)^while rises < (\d+)$", text)
    if not stop or not rises:
        return None
    return float(stop.group(1)), int(rises.group(1))


def read_progress(path):
    """Simulated time in us and CLK rises so far, or None while the file is being written."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
        return float(fields[0]) * 1e6, int(float(fields[1]))
    except (OSError, ValueError, IndexError):
        return None


def report(folder, seen):
    """Print every progress file under the folder that changed since the last poll."""
    lines = []
    for root, _, files in os.walk(folder):
        for name in sorted(files):
            if not name.endswith(".progress"):
                continue
            path = os.path.join(root, name)
            now = read_progress(path)
            if now is None or seen.get(path) == now:
                continue
            seen[path] = now
            run = os.path.relpath(os.path.join(root, name[:-len(".progress")]), folder)
            wanted = targets(os.path.join(root, name[:-len(".progress")] + ".sp"))
            goal = f" of {wanted[1]}" if wanted else ""
            lines.append(f"progress: {run} at {now[0]:.1f} us, CLK rise {now[1]}{goal}")
    for line in lines:
        print(line, flush=True)
    return len(lines)


def running(pid):
    """Whether the process still runs; a zombie that its shell has not reaped yet counts as ended."""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            state = handle.read().rsplit(")", 1)[1].split()[0]
    except (OSError, IndexError):
        return False
    return state != "Z"


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the progress of the oscillator runs under a run folder")
    parser.add_argument("folder", help="the --out folder of the signoff sim")
    parser.add_argument("pid", type=int, help="process of the signoff sim; the watch ends with it")
    args = parser.parse_args(argv)
    seen = {}
    for _ in range(MAX_POLLS):
        if not running(args.pid):
            break
        report(args.folder, seen)
        time.sleep(POLL_SECONDS)
    else:
        print(f"progress: stopped watching after {MAX_POLLS} polls", flush=True)
    report(args.folder, seen)
    return 0


if __name__ == "__main__":
    sys.exit(main())
