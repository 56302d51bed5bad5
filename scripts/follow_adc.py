#!/usr/bin/env python3
"""Prints the progress of the adc bench runs under a signoff output folder.

Each run's ngspice log (adc.log) is read as it grows, and its calibration words and
codes are printed as they land, until the process given by --pid has ended.
"""
import argparse
import os
import re
import time
from pathlib import Path

PROGRESS = re.compile(r"signet (ready at|words|code) .*")


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--pid", type=int, required=True)
    parser.add_argument("--every", type=float, default=5)
    args = parser.parse_args()

    start = time.monotonic()
    offsets = {}
    stages = set()
    while True:
        running = alive(args.pid)
        # after ngspice, the model's block runs and the model itself at the same DC points
        for marker, stage in (("comparator_offset.sp", "model parameters from the blocks"), ("model.log", "model with its noise off")):
            for path in sorted(args.folder.glob(f"spec/adc/*/{marker}")):
                if (path, stage) not in stages:
                    stages.add((path, stage))
                    print(f"[{time.monotonic() - start:5.0f} s] {path.parent.name}: {stage}", flush=True)
        for log in sorted(args.folder.glob("spec/adc/*/adc.log")):
            run = log.parent.name
            if log not in offsets:
                offsets[log] = 0
                print(f"[{time.monotonic() - start:5.0f} s] {run}: ngspice started", flush=True)
            # a log that shrank was written anew by a later run
            if log.stat().st_size < offsets[log]:
                offsets[log] = 0
            with open(log, errors="replace") as handle:
                handle.seek(offsets[log])
                text = handle.read()
            complete = text.rfind("\n") + 1
            offsets[log] += len(text[:complete].encode(errors="replace"))
            for line in text[:complete].splitlines():
                match = PROGRESS.search(line)
                if match:
                    print(f"[{time.monotonic() - start:5.0f} s] {run}: {match.group(0)}", flush=True)
        if not running:
            return 0
        time.sleep(args.every)


if __name__ == "__main__":
    raise SystemExit(main())
