"""PNG of a top-level sine conversion: the tri-level bitstream and its sinc3 output."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cadtrilevel.measure import codes_from_waveforms, read_wrdata, sinc3, sinc3_gain
from cadtrilevel.settle import crossing_time

PERIOD = 3.90625e-6
CLOCK_FIRST_RISE = 0.5e-6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bits", help="wrdata file of the sine bench: DP, DN, READY, level")
    parser.add_argument("png")
    parser.add_argument("--title", default="cadtrilevel, -3 dBFS 1 kHz, schematic, tt")
    args = parser.parse_args(argv)

    time, values = read_wrdata(args.bits)
    dp, dn, ready, level = values.T
    vth = float(np.max(ready)) / 2
    t_ready = crossing_time(time, ready, vth)
    first = int(np.ceil((t_ready - CLOCK_FIRST_RISE) / PERIOD))
    t0 = CLOCK_FIRST_RISE + first * PERIOD
    codes = codes_from_waveforms(time, dp, dn, t0, PERIOD, vth)
    clocks = np.arange(len(codes))
    filtered = sinc3(codes) / sinc3_gain(1000.0, 1 / PERIOD)

    # sinc3 of 16 taps delays by 22.5 clocks
    amplitude = float(np.median(level))
    delay = 22.5
    sample_times = t0 + (clocks - delay) * PERIOD
    expected = amplitude * np.sin(2 * np.pi * 1000.0 * sample_times)

    figure, axes = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    axes[0].step(clocks, codes, where="post", linewidth=0.7)
    axes[0].set_ylabel("code")
    axes[0].set_yticks([-1, 0, 1])
    axes[0].set_title(args.title)
    axes[1].plot(clocks[45:], filtered[45:], label="sinc3 of the bitstream")
    axes[1].plot(clocks[45:], expected[45:], "--", label="input, delayed 22.5 clocks")
    axes[1].set_ylabel("full scale")
    axes[1].set_xlabel("clock after READY")
    axes[1].legend(loc="lower left", fontsize=8)
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png, dpi=80)


if __name__ == "__main__":
    main()
