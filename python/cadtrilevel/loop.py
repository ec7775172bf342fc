import argparse

import numpy as np
from scipy.signal import windows

from cadtrilevel import ntf as ntf_design

CLOCK_HZ = 256000.0
OSR = 128
POINTS = 2 ** 16


def quantize(y):
    if y > 0.5:
        return 1
    if y < -0.5:
        return -1
    return 0


def simulate(u, a1, a2, k1=ntf_design.K1, k2=ntf_design.K2):
    """Run the loop on u (full-scale units); returns codes and both integrator states."""
    u = np.asarray(u, dtype=float)
    codes = np.empty(len(u), dtype=int)
    x1_trace = np.empty(len(u))
    x2_trace = np.empty(len(u))
    weight1 = a1 / k1
    weight2 = a2 / (k1 * k2)
    x1 = 0.0
    x2 = 0.0
    for n, sample in enumerate(u):
        x1_trace[n] = x1
        x2_trace[n] = x2
        v = quantize(sample + weight1 * x1 + weight2 * x2)
        codes[n] = v

        # Both integrators delay, so x2 takes the old x1.
        x2 = x2 + k2 * x1
        x1 = x1 + k1 * (sample - v)
    return codes, x1_trace, x2_trace


def tone(amplitude_dbfs, frequency, points=POINTS, clock=CLOCK_HZ, phase=0.0):
    n = np.arange(points)
    return 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * frequency * n / clock + phase)


def sqnr_db(codes, frequency, clock=CLOCK_HZ, osr=OSR, signal_bins=2, dc_bins=2):
    """In-band signal to noise and distortion from a Hann-windowed spectrum."""
    points = len(codes)
    spectrum = np.abs(np.fft.rfft(codes * windows.hann(points, sym=False))) ** 2
    signal_bin = int(round(frequency * points / clock))
    band_bin = int(points / (2 * osr))
    signal_range = np.arange(signal_bin - signal_bins, signal_bin + signal_bins + 1)
    noise_range = np.setdiff1d(np.arange(dc_bins + 1, band_bin + 1), signal_range)
    return 10 * np.log10(spectrum[signal_range].sum() / spectrum[noise_range].sum())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ideal second-order tri-level CIFF loop")
    parser.add_argument("--amplitude-dbfs", type=float, default=-3.0)
    parser.add_argument("--frequency", type=float, default=1000.0)
    parser.add_argument("--points", type=int, default=POINTS)
    args = parser.parse_args(argv)

    design = ntf_design.synthesize()
    a1, a2 = ntf_design.ciff_coefficients(design)
    u = tone(args.amplitude_dbfs, args.frequency, args.points)
    codes, x1, x2 = simulate(u, a1, a2)
    y = u + a1 / ntf_design.K1 * x1 + a2 / (ntf_design.K1 * ntf_design.K2) * x2

    print(f"sqnr_db = {sqnr_db(codes, args.frequency):.2f}")
    print(f"ntf_db = {20 * np.log10(abs(design.response(args.frequency / CLOCK_HZ))):.2f}")
    print(f"x1_peak_fs = {np.max(np.abs(x1)):.3f}")
    print(f"x2_peak_fs = {np.max(np.abs(x2)):.3f}")
    print(f"y_peak_fs = {np.max(np.abs(y)):.3f}")


if __name__ == "__main__":
    main()
