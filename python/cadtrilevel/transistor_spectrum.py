"""Transistor spectrum of 2048 clocks against the model at the same corner, length and input."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cadtrilevel import model, spectrum
from cadtrilevel.measure import MeasureError, codes_from_waveforms, read_wrdata
from cadtrilevel.settle import crossing_time

PERIOD = 3.90625e-6
CLOCK_FIRST_RISE = 0.5e-6
POINTS = 2048
SETTLE_CLOCKS = 64
TONE_HZ = 625.0
AMPLITUDE_DBFS = -3.0
RECORDS = 15


def transistor_codes(folder):
    """Codes after READY and the comparator inputs at each decision."""
    time, values = read_wrdata(folder / "bits.txt")
    if values.shape[1] != 4:
        raise MeasureError(f"{folder / 'bits.txt'} needs DP, DN, READY and the level")
    dp, dn, ready, _ = values.T
    vth = float(np.max(ready)) / 2
    t_ready = crossing_time(time, ready, vth)
    first = int(np.ceil((t_ready - CLOCK_FIRST_RISE) / PERIOD)) + SETTLE_CLOCKS
    t0 = CLOCK_FIRST_RISE + first * PERIOD
    codes = codes_from_waveforms(time, dp, dn, t0, PERIOD, vth)
    if len(codes) < POINTS:
        raise MeasureError(f"{len(codes)} codes after the settling clocks, the record needs {POINTS}")
    sample_times = t0 + PERIOD * np.arange(POINTS)

    # Each code is read at a rising CLK edge and was decided at the last cclk rise before it.
    time_sums, sums = read_wrdata(folder / "sums.txt")
    if sums.shape[1] != 3:
        raise MeasureError(f"{folder / 'sums.txt'} needs cclk and the two summing-node differences")
    cclk, sum1, sum2 = sums.T
    high = cclk > vth
    rises = time_sums[1:][high[1:] & ~high[:-1]]
    index = np.searchsorted(rises, sample_times) - 1
    if np.any(index < 0) or np.any(sample_times - rises[index] > PERIOD):
        raise MeasureError("a code has no comparator clock in the period before it")
    decide = rises[index] - 0.5e-9
    inputs = np.column_stack([np.interp(decide, time_sums, sum1), np.interp(decide, time_sums, sum2)])
    return codes[:POINTS], inputs


def wrong_decisions(codes, inputs):
    """Codes whose comparator output differs from the sign of its input at the clock edge."""
    expected_p = inputs[:, 0] > 0
    expected_n = inputs[:, 1] > 0
    wrong = (expected_p != (codes == 1)) | (expected_n != (codes == -1))
    sizes = np.where(expected_p != (codes == 1), np.abs(inputs[:, 0]), np.abs(inputs[:, 1]))
    return np.flatnonzero(wrong), sizes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("run", help="run folder of the spectrum deck")
    parser.add_argument("params", help="parameter file of the model bench at the same corner")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    folder = Path(args.run)

    codes, inputs = transistor_codes(folder)
    wrong, sizes = wrong_decisions(codes, inputs)
    transistors = spectrum.sndr(codes, TONE_HZ, clock=1 / PERIOD)

    _, model_codes = model.run(model.binary(), folder / "model_codes.txt", params=args.params,
                               noise=False, points=POINTS, settle=SETTLE_CLOCKS + 1,
                               amplitude_dbfs=AMPLITUDE_DBFS, frequency_hz=TONE_HZ)
    modelled = spectrum.sndr(model_codes, TONE_HZ, clock=1 / PERIOD)
    _, noisy_codes = model.run(model.binary(), folder / "model_noise_codes.txt", params=args.params,
                               points=POINTS, settle=SETTLE_CLOCKS + 1,
                               amplitude_dbfs=AMPLITUDE_DBFS, frequency_hz=TONE_HZ)
    noisy = spectrum.sndr(noisy_codes, TONE_HZ, clock=1 / PERIOD)

    # With four noise bins in the band, a 2048-clock SNDR scatters by several dB from record to
    # record. The model's scatter over later records of the same run shows how much.
    later = []
    for start in range(1, RECORDS + 1):
        _, codes_later = model.run(model.binary(), folder / "model_later_codes.txt", params=args.params,
                                   noise=False, points=POINTS, settle=SETTLE_CLOCKS + 1 + start * POINTS,
                                   amplitude_dbfs=AMPLITUDE_DBFS, frequency_hz=TONE_HZ)
        later.append(spectrum.sndr(codes_later, TONE_HZ, clock=1 / PERIOD).sndr_db)

    print(f"corner = {args.corner}")
    print(f"transistor_sndr_db = {transistors.sndr_db:.2f}")
    print(f"model_sndr_db = {modelled.sndr_db:.2f}")
    print(f"model_noise_sndr_db = {noisy.sndr_db:.2f}")
    print(f"model_later_records = {RECORDS}")
    print(f"model_later_min_sndr_db = {min(later):.2f}")
    print(f"model_later_max_sndr_db = {max(later):.2f}")
    print(f"wrong_decisions = {len(wrong)}")
    print(f"wrong_largest_input_mv = {1e3 * sizes[wrong].max() if len(wrong) else 0.0:.3f}")

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    frequency = np.arange(POINTS // 2 + 1) / (PERIOD * POINTS)
    for values, label in ((codes, "transistors"), (model_codes, "model, noise off")):
        power = spectrum.power_spectrum(values)
        k = transistors.signal_bin
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / power[k - 1:k + 2].sum() + 1e-300),
                      linewidth=0.6, label=label)
    axes.axvline(1000, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBc)")
    axes.set_title(f"{args.corner}, -3 dBFS 625 Hz, 2048 clocks, Hann, integ1 extracted", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png, dpi=110)
    plt.close(figure)


if __name__ == "__main__":
    main()
