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
