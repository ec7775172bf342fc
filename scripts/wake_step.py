"""Common-mode steps in wake bench runs, for the wake notes.

Usage:
    python3 scripts/wake_step.py RUN_FOLDER...
    python3 scripts/wake_step.py --short-steps RUN_FOLDER OUT_FOLDER

Each RUN_FOLDER is one run folder of the wake bench (`signoff sim signoff/cadtrilevel.toml wake
--corner C --out DIR` writes them under DIR/spec/wake). The common modes of x1, x2 and the first
virtual grounds are read at the end of every phase 2 after ENABLE (20 ns before CLK rises), as
the wake bench judges them. For each it prints the largest change from one clock to the next (the
step at the reset release is the largest) and the largest distance from the final value (the mean
of the last three samples), in mV.

--short-steps copies the run's deck into OUT_FOLDER, adds a source with a breakpoint every 0.1 ns
from 1 ns before to 40 ns after every CLK edge, which holds the step short through every phase
edge, reruns it with ngspice and prints the same figures. It costs about nine times the CPU of
the ordinary run.
"""

import os
import shutil
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from cadtrilevel.measure import read_wrdata
from cadtrilevel.settle import crossing_time

PERIOD = 3.90625e-6
CLOCK_FIRST_RISE = 0.5e-6
CLOCK_HIGH = 1953.125e-9
NAMES = ["enable", "ready", "x1p", "x1n", "x2p", "x2n", "vg1p", "vg1n", "vbp", "vdda"]

# SHORT STEPS
STEP = 0.1e-9
BEFORE_EDGE = 1e-9
AFTER_EDGE = 40e-9


def steps(path):
    time, values = read_wrdata(path)
    if values.shape[1] != len(NAMES):
        raise SystemExit(f"{path} needs {len(NAMES)} vectors, found {values.shape[1]}")
    columns = dict(zip(NAMES, values.T))
    supply = float(np.median(columns["vdda"]))
    t_enable = crossing_time(time, columns["enable"], supply / 2)
    first = int(np.ceil((t_enable - CLOCK_FIRST_RISE) / PERIOD))
    count = int(np.floor((time[-1] - CLOCK_FIRST_RISE) / PERIOD)) - first
    samples = CLOCK_FIRST_RISE + (first + np.arange(count)) * PERIOD - 20e-9
    result = {}
    for name in ("x1", "x2", "vg1"):
        cm = (np.interp(samples, time, columns[name + "p"]) + np.interp(samples, time, columns[name + "n"])) / 2
        change = np.diff(cm)
        largest = int(np.argmax(np.abs(change)))
        final = cm[-3:].mean()
        result[name] = (1e3 * change[largest], 1e6 * samples[largest + 1], 1e3 * np.max(np.abs(cm - final)))
    return result


def breakpoint_source(stop):
    """A PWL source on its own node with a corner every STEP through each CLK edge up to `stop`."""
    corners = []
    level = 0
    clock = 0
    while CLOCK_FIRST_RISE + clock * PERIOD < stop:
        for edge in (CLOCK_FIRST_RISE + clock * PERIOD, CLOCK_FIRST_RISE + clock * PERIOD + CLOCK_HIGH):
            for index in range(int(round((BEFORE_EDGE + AFTER_EDGE) / STEP))):
                at = edge - BEFORE_EDGE + index * STEP
                if at < stop:
                    level ^= 1
                    corners.append(f"{at * 1e9:.4f}n {level}")
        clock += 1
    lines = ["* Breakpoints through every CLK edge, written by scripts/wake_step.py --short-steps",
             "vshort short 0 pwl(0 0"]
    for start in range(0, len(corners), 8):
        lines.append("+ " + " ".join(corners[start:start + 8]))
    lines[-1] += ")"
    lines.append("rshort short 0 1k")
    return "\n".join(lines) + "\n"


def rerun_short(run, out):
    deck = open(os.path.join(run, "run.sp")).read()
    if ".control" not in deck or "tran 10n 60u" not in deck:
        raise SystemExit(f"{run}/run.sp is not a wake bench deck")
    os.makedirs(out, exist_ok=True)
    shutil.copy(os.path.join(run, "cells.spice"), out)
    with open(os.path.join(out, "short_steps.inc"), "w") as handle:
        handle.write(breakpoint_source(60e-6))
    with open(os.path.join(out, "run.sp"), "w") as handle:
        handle.write(deck.replace(".control", ".include short_steps.inc\n.control", 1))
    with open(os.path.join(out, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not os.path.exists(os.path.join(out, "wake.txt")):
        raise SystemExit(f"ngspice failed in {out} (exit {status}); see run.log")


def main():
    arguments = sys.argv[1:]
    if arguments[:1] == ["--short-steps"]:
        if len(arguments) != 3:
            raise SystemExit(__doc__)
        rerun_short(arguments[1], arguments[2])
        arguments = [arguments[2]]
    if not arguments:
        raise SystemExit(__doc__)
    print("run | x1 step mV (at us) | x2 step mV (at us) | vg1 step mV (at us) | largest distance from final x1 / x2 / vg1 mV")
    for folder in arguments:
        result = steps(os.path.join(folder, "wake.txt"))
        cells = [f"{step:+.2f} ({at:.2f})" for step, at, _ in result.values()]
        distance = " / ".join(f"{far:.2f}" for _, _, far in result.values())
        print(f"{folder} | " + " | ".join(cells) + f" | {distance}")


if __name__ == "__main__":
    main()
