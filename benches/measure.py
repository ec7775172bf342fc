import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "python"))

from cadtrilevel.measure import (MeasureError, clock_phases, codes_from_waveforms, read_wrdata, reset_release,
                                 sine_amplitude)
from cadtrilevel.settle import crossing_time, wake_times

# BENCH TIMING
# Every top-level bench starts CLK at 0.5 us; codes are read at CLK rising edges, half a clock
# after the comparators decide.
PERIOD = 3.90625e-6
CLOCK_FIRST_RISE = 0.5e-6
CLOCK = 1 / PERIOD
DC_SETTLE = 32
SINE_START = 64
SINE_SAMPLES = 256
WINDOW = 256
FULL_SCALE = 0.9
SPLIT_FIRST = 5


def codes_after_ready(path):
    time, values = read_wrdata(path)
    if values.shape[1] != 4:
        raise MeasureError(f"{path} needs DP, DN, READY and the input level, found {values.shape[1]} vectors")
    dp, dn, ready, level = values.T
    vth = float(np.max(ready)) / 2
    t_ready = crossing_time(time, ready, vth)
    first = int(np.ceil((t_ready - CLOCK_FIRST_RISE) / PERIOD))
    t0 = CLOCK_FIRST_RISE + first * PERIOD
    return codes_from_waveforms(time, dp, dn, t0, PERIOD, vth), float(np.median(level))


def phase_periods(folder):
    """Clock periods in phases.txt, each checked for one edge of ph1, ph2 and cclk, and the
    integrator reset checked to stay low from its release to the end of the run."""
    path = os.path.join(folder, "phases.txt")
    time, values = read_wrdata(path)
    if values.shape[1] != 4:
        raise MeasureError(f"{path} needs ph1, ph2, cclk and rsta, found {values.shape[1]} vectors")
    ph1, ph2, cclk, rsta = values.T
    vth = float(np.max(values[:, :3])) / 2
    try:
        periods = clock_phases(time, ph1, ph2, cclk, CLOCK_FIRST_RISE, PERIOD, vth)
        reset_release(time, rsta, vth)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error
    return periods


def check_phases(folder):
    print(f"clock_periods = {phase_periods(folder)}")


def run_sine(folder):
    check_phases(folder)
    codes, amplitude = codes_after_ready(os.path.join(folder, "bits.txt"))
    fitted = sine_amplitude(codes, CLOCK, 1000.0, SINE_START, SINE_SAMPLES)
    print(f"amplitude_fs = {fitted:.6f}")
    print(f"amplitude_error_pct_fs = {100 * (fitted - amplitude):.4f}")


def run_wake(folder):
    check_phases(folder)
    path = os.path.join(folder, "wake.txt")
    time, values = read_wrdata(path)
    names = ["enable", "ready", "x1p", "x1n", "x2p", "x2n", "vg1p", "vg1n", "vbp", "vdda"]
    if values.shape[1] != len(names):
        raise MeasureError(f"{path} needs {len(names)} vectors, found {values.shape[1]}")
    columns = dict(zip(names, values.T), time=time)
    ready, settled = wake_times(columns, CLOCK_FIRST_RISE, PERIOD)
    print(f"ready_only_us = {ready * 1e6:.3f}")
    print(f"settled_us = {settled * 1e6:.3f}")
    print(f"ready_us = {max(ready, settled) * 1e6:.3f}")
    print(f"settle_margin_us = {(ready - settled) * 1e6:.3f}")


def run_split(folder):
    path = os.path.join(folder, "split.txt")
    time, values = read_wrdata(path)
    if values.shape[1] != 5:
        raise MeasureError(f"{path} needs x1p, x1n, DP, DN and the input level, found {values.shape[1]} vectors")
    x1p, x1n, dp, dn, level = values.T
    dc_fs = float(np.median(level))
    vth = float(max(np.max(dp), np.max(dn))) / 2

    # x1 is held in phase 1, so it is read just before phase 2 of each clock
    clocks = np.arange(SPLIT_FIRST, int((time[-1] - CLOCK_FIRST_RISE) / PERIOD))
    sample_times = CLOCK_FIRST_RISE + (clocks + 0.5) * PERIOD - 20e-9
    x1 = np.interp(sample_times, time, x1p - x1n) / FULL_SCALE
    codes = (np.interp(sample_times, time, dp) > vth).astype(int) - (np.interp(sample_times, time, dn) > vth)
    steps, codes = np.diff(x1), codes[:-1]
    zero = steps[codes == 0]
    nonzero = steps[codes != 0]
    if zero.size < 4 or nonzero.size < 4:
        raise MeasureError(f"{path} holds too few clocks of each code")

    # The loop holds x1 bounded, so the share of nonzero codes balances the mean steps.
    share = zero.mean() / (zero.mean() - nonzero.mean())
    mean = share * np.sign(dc_fs)
    print(f"step_zero_fs = {zero.mean():.6f}")
    print(f"step_code_fs = {nonzero.mean():.6f}")
    print(f"step_spread_fs = {max(np.ptp(zero), np.ptp(nonzero)):.6f}")
    print(f"mean_fs = {mean:.6f}")
    print(f"error_pct_fs = {100 * (mean - dc_fs):.4f}")


def main():
    commands = {"sine": run_sine, "split": run_split, "wake": run_wake, "power": check_phases}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        sys.exit(f"usage: measure.py {{{','.join(commands)}}}")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        commands[sys.argv[1]](folder)
    except (MeasureError, ValueError) as error:
        sys.exit(f"measure.py {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
