import argparse
import sys

import numpy as np

SINC_TAPS = 16
SINC_ORDER = 3


class MeasureError(Exception):
    pass


# WAVEFORM FILE
def read_wrdata(path):
    """Time and value columns of a wrdata file, with or without vector names or a single scale."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = None
    try:
        float(lines[0][0])
    except ValueError:
        names = lines.pop(0)
    if not lines:
        raise MeasureError(f"{path} holds no data")
    width = len(lines[0])
    if any(len(line) != width for line in lines):
        raise MeasureError(f"{path} has rows of unequal length")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    # wrdata repeats the scale before every vector unless wr_singlescale is set.
    if names is not None:
        paired = names.count(names[0]) > 1
    else:
        paired = width % 2 == 0 and all(np.array_equal(table[:, 0], table[:, column])
                                        for column in range(2, width, 2))
    if paired:
        if width % 2:
            raise MeasureError(f"{path} has an odd number of columns for time and value pairs")
        values = table[:, 1::2]
    else:
        values = table[:, 1:]
    time = table[:, 0]
    if values.shape[1] == 0:
        raise MeasureError(f"{path} holds no vector")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path} has a time column that goes backwards")
    return time, values


def codes_from_waveforms(time, dp, dn, t0, period, vth):
    """One code per clock, sampled at t0 + k * period inside the record."""
    if period <= 0:
        raise MeasureError("the sampling period must be positive")
    if len(time) < 2 or t0 < time[0] or t0 > time[-1]:
        raise MeasureError("the first sample time lies outside the record")
    count = int(np.floor((time[-1] - t0) / period * (1 + 1e-12))) + 1
    sample_times = t0 + period * np.arange(count)
    high_p = np.interp(sample_times, time, dp) > vth
    high_n = np.interp(sample_times, time, dn) > vth
    both = np.flatnonzero(high_p & high_n)
    if both.size:
        raise MeasureError(f"DP and DN both high at {sample_times[both[0]]:.6g} s "
                           f"({both.size} of {count} samples)")
    return high_p.astype(int) - high_n.astype(int)


def read_codes(path, t0, period, vth):
    time, values = read_wrdata(path)
    if values.shape[1] < 2:
        raise MeasureError(f"{path} needs DP and DN, found {values.shape[1]} vector")
    return codes_from_waveforms(time, values[:, 0], values[:, 1], t0, period, vth)


# CLOCK PHASES
PHASE_NAMES = ("ph1", "ph2", "cclk")


def rising_edges(time, values, vth):
    """Times at which values rises through vth, interpolated between samples."""
    above = values > vth
    index = np.flatnonzero(~above[:-1] & above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (vth - v0) * (t1 - t0) / (v1 - v0)


def clock_phases(time, ph1, ph2, cclk, first_rise, period, vth, minimum=4):
    """Number of clock periods checked; every one must hold exactly one rising edge of each phase.

    Period n is named by its CLK rise at first_rise + n * period. Its window opens a quarter
    period earlier, in the middle of the previous phase 2, because phase 1 can rise as little
    as 2 ns after CLK and would sit on the edge of a window that opened with CLK. Phase 2 and
    cclk follow the CLK fall by at most 45 ns (the clkgen testbench with cclk saved, at ss_cold
    and ff_hot), so they stay about 930 ns inside the end. The check runs from the period of
    the first cclk edge to the last period the record holds in full.
    """
    time = np.asarray(time, dtype=float)
    phases = [np.asarray(values, dtype=float) for values in (ph1, ph2, cclk)]
    if period <= 0:
        raise MeasureError("the clock period must be positive")
    if time.ndim != 1 or len(time) < 2 or any(values.shape != time.shape for values in phases):
        raise MeasureError("the phases need one value for every time point, and at least two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the time column goes backwards")

    # Window index of every edge
    lead = period / 4
    edges = [rising_edges(time, values, vth) for values in phases]
    slots = [np.floor((times - first_rise + lead) / period).astype(int) for times in edges]
    if slots[2].size == 0:
        raise MeasureError(f"no cclk rising edge through {vth:.3g} V in the record")
    first = int(slots[2][0])
    last = int(np.floor((time[-1] - first_rise + lead) / period)) - 1
    count = last - first + 1
    if count < minimum:
        raise MeasureError(f"{max(count, 0)} whole clock periods from the first cclk edge, "
                           f"the check needs {minimum}")

    # Edges in each checked period
    counts = np.zeros((3, count), dtype=int)
    for row, slot in enumerate(slots):
        inside = slot[(slot >= first) & (slot <= last)] - first
        counts[row] = np.bincount(inside, minlength=count)
    bad = np.flatnonzero((counts != 1).any(axis=0))
    if bad.size:
        column = bad[0]
        faults = []
        for name, edges_here in zip(PHASE_NAMES, counts[:, column]):
            if edges_here == 0:
                faults.append(f"no {name}")
            elif edges_here > 1:
                faults.append(f"{edges_here} {name} edges")
        start = first_rise + (first + column) * period
        raise MeasureError(f"{' and '.join(faults)} in the clock period of the CLK rise at "
                           f"{start * 1e3:.4f} ms; {bad.size} of {count} periods miss or repeat a phase")
    return count


def reset_release(time, reset, vth):
    """Time at which the integrator reset falls for good; a reset raised again after it fails.

    Once released, the reset line stays low for the whole run: a pulse on it puts x1 and x2 back
    to VCM, which the loop cannot correct (note Transistor records on the 1.5 pF integrator).
    """
    time = np.asarray(time, dtype=float)
    reset = np.asarray(reset, dtype=float)
    if time.ndim != 1 or reset.shape != time.shape or len(time) < 2:
        raise MeasureError("the reset needs one value for every time point, and at least two points")
    falls = rising_edges(time, -reset, -vth)
    if falls.size == 0:
        raise MeasureError(f"the reset never falls through {vth:.3g} V in the record")
    rises = rising_edges(time, reset, vth)
    again = rises[rises > falls[0]]
    if again.size:
        raise MeasureError(f"the reset rises again {again.size} times after its release at "
                           f"{falls[0] * 1e3:.4f} ms, first at {again[0] * 1e3:.4f} ms")
    return float(falls[0])


# FILTERS
def triangular_window(length):
    k = np.arange(length)
    weights = np.minimum(k + 1, length - k).astype(float)
    return weights / weights.sum()


def windowed_mean(codes, length=256):
    """Mean of the first length codes under a triangular window."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < length:
        raise MeasureError(f"{len(codes)} samples, the window needs {length}")
    return float(np.dot(triangular_window(length), codes[:length]))


def windowed_means(codes, length=256, first=0):
    """Windowed mean for every window start from first that the record holds in full."""
    codes = np.asarray(codes, dtype=float)
    starts = len(codes) - length - first + 1
    if first < 0 or starts < 1:
        raise MeasureError(f"{len(codes)} samples, a window from sample {first} needs {first + length}")
    weights = triangular_window(length)
    return np.array([np.dot(weights, codes[start:start + length]) for start in range(first, first + starts)])


def sinc3(codes, taps=SINC_TAPS):
    """Three cascaded moving averages; output n uses codes up to n, earlier codes taken as zero."""
    codes = np.asarray(codes, dtype=float)
    box = np.ones(taps) / taps
    response = np.convolve(np.convolve(box, box), box)
    return np.convolve(codes, response)[:len(codes)]


def sinc3_gain(frequency, clock, taps=SINC_TAPS):
    x = np.pi * frequency / clock
    return (np.sin(taps * x) / (taps * np.sin(x))) ** SINC_ORDER


def sine_amplitude(codes, clock, frequency, start, samples):
    """Amplitude in full-scale units from a fit of dc, sin and cos after sinc3."""
    settle = SINC_ORDER * (SINC_TAPS - 1)
    if start < settle:
        raise MeasureError(f"the fit starts at sample {start}, before the filter fills at {settle}")
    if len(codes) < start + samples:
        raise MeasureError(f"{len(codes)} samples, the fit needs {start + samples}")
    filtered = sinc3(codes)[start:start + samples]
    phase = 2 * np.pi * frequency / clock * np.arange(start, start + samples)
    basis = np.column_stack([np.ones(samples), np.sin(phase), np.cos(phase)])
    (_, sine, cosine), *_ = np.linalg.lstsq(basis, filtered, rcond=None)
    return float(np.hypot(sine, cosine) / sinc3_gain(frequency, clock))


# COMMANDS
def main(argv=None):
    parser = argparse.ArgumentParser(description="Bitstream figures from ngspice wrdata files")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("dc", "sine"):
        command = commands.add_parser(name)
        command.add_argument("file")
        command.add_argument("--t0", type=float, required=True, help="first sample time, s")
        command.add_argument("--period", type=float, required=True, help="clock period, s")
        command.add_argument("--vth", type=float, required=True, help="logic threshold, V")
    commands.choices["dc"].add_argument("--dc-fs", type=float, required=True)
    commands.choices["dc"].add_argument("--length", type=int, default=256)
    sine = commands.choices["sine"]
    sine.add_argument("--amplitude", type=float, required=True, help="input amplitude, FS")
    sine.add_argument("--frequency", type=float, default=1000.0)
    sine.add_argument("--start", type=int, default=64, help="first fitted sample")
    sine.add_argument("--samples", type=int, default=256)
    args = parser.parse_args(argv)

    try:
        codes = read_codes(args.file, args.t0, args.period, args.vth)
        if args.command == "dc":
            error = 100 * (windowed_mean(codes, args.length) - args.dc_fs)
            print(f"error_pct_fs = {error:.4f}")
        else:
            amplitude = sine_amplitude(codes, 1 / args.period, args.frequency,
                                       args.start, args.samples)
            print(f"amplitude_error_pct_fs = {100 * (amplitude - args.amplitude):.4f}")
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
