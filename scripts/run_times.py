#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run_times.py  Run time of every bench run of a sign-off
# ------------------------------------------------------------------------------
"""Prints a line per ngspice run under a sign-off folder: the CPU seconds,
accepted and rejected timepoints and Newton iterations that `rusage all`
wrote to its log, or the wall time to the last log output where the deck
prints no rusage.

Usage: run_times.py SIGNOFF_FOLDER
"""
import os
import re
import sys

FIELDS = {
    "cpu_s": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
    "accepted": r"Accepted timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
    "iterations": r"Transient iterations = (\d+)",
}


def usage(log_text):
    """Figures of the last rusage report in a log, or None."""
    found = {}
    for name, pattern in FIELDS.items():
        values = re.findall(pattern, log_text)
        if not values:
            return None
        found[name] = float(values[-1])
    return found


def runs(folder):
    for root, _, files in sorted(os.walk(folder)):
        if "run.sp" in files and "run.log" in files:
            yield root


def line(folder, run):
    with open(os.path.join(run, "run.log"), errors="replace") as handle:
        figures = usage(handle.read())
    name = os.path.relpath(run, os.path.join(folder, "spec")) if os.path.isdir(
        os.path.join(folder, "spec")) else os.path.relpath(run, folder)
    if figures is None:
        wall = os.path.getmtime(os.path.join(run, "run.log")) - os.path.getmtime(
            os.path.join(run, "run.sp"))
        return f"  {name}: last output after {wall:.0f} s (no rusage)"
    return (f"  {name}: {figures['cpu_s']:.0f} s CPU, {figures['accepted']:.0f} timepoints "
            f"({figures['rejected']:.0f} rejected), {figures['iterations']:.0f} iterations")


def main(argv):
    if len(argv) != 2 or not os.path.isdir(argv[1]):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    for run in runs(argv[1]):
        print(line(argv[1], run))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
