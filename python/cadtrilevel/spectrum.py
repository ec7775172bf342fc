import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cadtrilevel.measure import MeasureError

CLOCK_HZ = 256000.0
OSR = 128
POINTS = 2 ** 16

# A Hann window puts a tone that sits exactly on bin k into bins k - 1, k and k + 1 alone, and
# the DC level into bins 0 and 1.
SIGNAL_HALF_WIDTH = 1
DC_BINS = 2

# Bins k +- 2 and k +- 3 hold only noise when the tone is on its bin. A tone half a bin off
# leaks about -35 dBc into them. They are refused only when they stand both above -60 dBc and
# 20 dB above the median noise bin, because a small tone on its bin has noise there that is
# above -60 dBc of itself.
LEAKAGE_BINS = (2, 3)
LEAKAGE_LIMIT_DBC = -60.0
LEAKAGE_OVER_NOISE_DB = 20.0


# The noise under the signal bins is taken from the noise-only bins k +- 2 and k +- 3, which
# the window fills with noise exactly as it fills bins k - 1 to k + 1. Bin k + d gets the value
# on the straight line from the mean of bins k - 3 and k - 2 (at k - 2.5) to the mean of bins
# k + 2 and k + 3 (at k + 2.5). That is exact for a noise density that is linear over the seven
# bins and reads high where it curves up steeply, as shaped noise does over the lowest bins.
NEIGHBOUR_BINS = (2, 3)


@dataclass(frozen=True)
class Sndr:
    sndr_db: float
    signal_bin: int
    band_bin: int
    noise_bins: int             # bins counted as noise, without those put back
    restored_bins: int          # in-band signal bins whose noise is put back
    signal_power: float
    noise_power: float
    worst_spur_dbc: float
    worst_spur_bin: int


# CODES FILE
def read_codes(path, points=None):
    """Codes 1, 0 and -1, one a line, as an int array; points checks the count."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()
    if not lines:
        raise MeasureError(f"{path} holds no codes")
    codes = np.empty(len(lines), dtype=int)
    for number, line in enumerate(lines):
        if line not in ("1", "0", "-1"):
            raise MeasureError(f"{path} line {number + 1} is not a code: {line[:20]!r}")
        codes[number] = int(line)
    if points is not None and len(codes) != points:
        raise MeasureError(f"{path} holds {len(codes)} codes, expected {points}")
    return codes


# SPECTRUM
def signal_bin(frequency, clock, points):
    """FFT bin of a coherent tone; a tone off its bin is refused."""
    exact = frequency * points / clock
    k = int(round(exact))
    if abs(exact - k) > 1e-9 * max(1.0, exact):
        raise MeasureError(f"{frequency} Hz is bin {exact:.4f} of {points} points at {clock} Hz, "
                           "not on a bin; the Hann window would leak it into the band")
    if not 0 < k < points // 2:
        raise MeasureError(f"{frequency} Hz lies outside the spectrum of {points} points")
    return k


def hann(points):
    """Periodic Hann window, the one whose bins a coherent tone does not leak beyond."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def power_spectrum(values):
    values = np.asarray(values, dtype=float)
    return np.abs(np.fft.rfft(values * hann(len(values)))) ** 2


def sndr(values, frequency, clock=CLOCK_HZ, osr=OSR):
    """In-band SNDR of a record holding one coherent tone, band DC to clock / (2 osr).

    Noise is the sum of the band bins from DC_BINS up, without the signal bins, plus an estimate
    of the noise under each signal bin inside the band, which is also taken off the signal. The
    worst spur is the largest noise bin against the tone's own bin, so a coherent spur reads as
    its amplitude ratio.
    """
    values = np.asarray(values, dtype=float)
    points = len(values)
    if points < 4 * osr or points % (2 * osr):
        raise MeasureError(f"{points} points do not split into whole bands of {2 * osr}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the record holds a value that is not finite")
    k = signal_bin(frequency, clock, points)
    band = points // (2 * osr)
    if k > band:
        raise MeasureError(f"the tone at bin {k} lies above the band edge at bin {band}")
    if k - max(NEIGHBOUR_BINS) < DC_BINS:
        raise MeasureError(f"the tone at bin {k} leaves no noise-only bins k - 3 and k - 2 above the "
                           f"DC bins 0 to {DC_BINS - 1}")

    spectrum = power_spectrum(values)
    signal_bins = np.arange(k - SIGNAL_HALF_WIDTH, k + SIGNAL_HALF_WIDTH + 1)
    noise_bins = np.setdiff1d(np.arange(DC_BINS, band + 1), signal_bins)
    below = spectrum[[k - offset for offset in NEIGHBOUR_BINS]].mean()
    above = spectrum[[k + offset for offset in NEIGHBOUR_BINS]].mean()
    centre = sum(NEIGHBOUR_BINS) / len(NEIGHBOUR_BINS)
    under = below + (above - below) * (signal_bins - (k - centre)) / (2 * centre)
    restored = (signal_bins >= DC_BINS) & (signal_bins <= band)
    signal = spectrum[signal_bins].sum() - under.sum()
    noise = spectrum[noise_bins].sum() + under[restored].sum()
    if signal <= 0 or noise <= 0:
        raise MeasureError("the record holds no signal or no noise in the band")

    largest = DC_BINS + int(np.argmax(spectrum[DC_BINS:band + 1]))
    if largest not in signal_bins:
        raise MeasureError(f"the largest in-band component sits at bin {largest}, not at the tone "
                           f"on bin {k}")
    floor = np.median(spectrum[noise_bins])
    for offset in LEAKAGE_BINS:
        for side in (-1, 1):
            ratio = spectrum[k + side * offset] / spectrum[k]
            over_floor = spectrum[k + side * offset] / floor
            if ratio > 10 ** (LEAKAGE_LIMIT_DBC / 10) and over_floor > 10 ** (LEAKAGE_OVER_NOISE_DB / 10):
                raise MeasureError(f"bin {k + side * offset} is {10 * np.log10(ratio):.1f} dBc, "
                                   "so the tone is not on its bin")

    worst = noise_bins[int(np.argmax(spectrum[noise_bins]))]
    return Sndr(sndr_db=float(10 * np.log10(signal / noise)), signal_bin=k, band_bin=band,
                noise_bins=len(noise_bins), restored_bins=int(restored.sum()),
                signal_power=float(signal), noise_power=float(noise),
                worst_spur_dbc=float(10 * np.log10(spectrum[worst] / spectrum[k])),
                worst_spur_bin=int(worst))


def main(argv=None):
    parser = argparse.ArgumentParser(description="In-band SNDR of a code record")
    parser.add_argument("codes")
    parser.add_argument("--frequency", type=float, required=True, help="tone, Hz")
    parser.add_argument("--clock", type=float, default=CLOCK_HZ)
    parser.add_argument("--osr", type=int, default=OSR)
    parser.add_argument("--points", type=int, default=POINTS)
    args = parser.parse_args(argv)
    try:
        result = sndr(read_codes(args.codes, args.points), args.frequency, args.clock, args.osr)
    except MeasureError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {result.sndr_db:.2f}")
    print(f"worst_spur_dbc = {result.worst_spur_dbc:.2f}")
    print(f"worst_spur_bin = {result.worst_spur_bin}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
