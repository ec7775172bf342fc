"""Transistor records of 2048 clocks at several tone phases against the model at the same corner."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cadtrilevel import model, spectrum
from cadtrilevel.measure import MeasureError, clock_phases, codes_from_waveforms, read_wrdata, reset_release
from cadtrilevel.settle import crossing_time

PERIOD = 3.90625e-6
CLOCK_FIRST_RISE = 0.5e-6
POINTS = 2048
SETTLE_CLOCKS = 64
TONE_HZ = 625.0
AMPLITUDE_DBFS = -3.0
MODEL_GROUPS = 16


@dataclass
class Record:
    phase_deg: float
    codes: np.ndarray
    inputs: np.ndarray
    first_code_time: float
    periods: int


def transistor_codes(folder):
    """Codes after READY, the comparator inputs at each decision and the time of the first code."""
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
    return codes[:POINTS], inputs, t0


def counted_periods(folder):
    """Clock periods of the whole run that hold one phase 1, one phase 2 and one comparator clock,
    with the integrator reset low from its release to the end."""
    time, values = read_wrdata(folder / "phases.txt")
    if values.shape[1] != 4:
        raise MeasureError(f"{folder / 'phases.txt'} needs ph1, ph2, cclk and rsta")
    ph1, ph2, cclk, rsta = values.T
    vth = float(np.max(ph1)) / 2
    reset_release(time, rsta, vth)
    return clock_phases(time, ph1, ph2, cclk, CLOCK_FIRST_RISE, PERIOD, vth,
                        minimum=POINTS + SETTLE_CLOCKS)


def read_record(phase_deg, folder):
    folder = Path(folder)
    codes, inputs, t0 = transistor_codes(folder)
    return Record(phase_deg, codes, inputs, t0, counted_periods(folder))


def wrong_decisions(codes, inputs):
    """Codes whose comparator output differs from the sign of its input at the clock edge."""
    expected_p = inputs[:, 0] > 0
    expected_n = inputs[:, 1] > 0
    wrong = (expected_p != (codes == 1)) | (expected_n != (codes == -1))
    sizes = np.where(expected_p != (codes == 1), np.abs(inputs[:, 0]), np.abs(inputs[:, 1]))
    return np.flatnonzero(wrong), sizes


def model_phase(record):
    """Tone phase of the model run whose record starts on the same phase of the tone.

    Transistor code j was decided at the end of the phase 1 half a clock before it was read, and
    the model's code j takes the input of clock SETTLE_CLOCKS + 1 + j after its reset release.
    """
    sampled = record.first_code_time - PERIOD / 2
    turns = TONE_HZ * (sampled - (SETTLE_CLOCKS + 1) * PERIOD)
    return (record.phase_deg + 360.0 * turns) % 360.0


def mean_noise(results):
    """In-band noise over signal, averaged over records as powers."""
    return float(np.mean([10 ** (-result.sndr_db / 10) for result in results]))


def as_db(noise):
    return -10 * np.log10(noise)


def nominal_parameters(params, folder):
    """The parameter file as the transistor deck runs: no capacitor mismatch and no comparator
    offset, since the deck draws no mismatch and each StrongARM and its summing arrays are
    symmetric. Every other value is kept."""
    lines = Path(params).read_text().splitlines()
    zeroed = {"mim_sigma", "comp1_offset_v", "comp2_offset_v"}
    found = set()
    for number, line in enumerate(lines):
        name = line.split(" = ")[0]
        if name in zeroed:
            lines[number] = f"{name} = 0"
            found.add(name)
    if found != zeroed:
        raise MeasureError(f"{params} has no {', '.join(sorted(zeroed - found))}")
    path = folder / "params_nominal.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def model_records(params, folder, records, group, noise):
    results, codes = [], []
    for number, record in enumerate(records):
        _, record_codes = model.run(model.binary(), folder / f"model_codes_{number}.txt", params=params,
                                    noise=noise, points=POINTS,
                                    settle=SETTLE_CLOCKS + 1 + group * POINTS,
                                    amplitude_dbfs=AMPLITUDE_DBFS, frequency_hz=TONE_HZ,
                                    phase_deg=model_phase(record))
        results.append(spectrum.sndr(record_codes, TONE_HZ, clock=1 / PERIOD))
        codes.append(record_codes)
    return results, codes


def mean_spectrum(codes):
    power = np.mean([spectrum.power_spectrum(values) for values in codes], axis=0)
    k = spectrum.signal_bin(TONE_HZ, 1 / PERIOD, POINTS)
    return power / power[k - 1:k + 2].sum()


def plot(corner, transistor_codes_list, model_codes_list, png):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    frequency = np.arange(POINTS // 2 + 1) / (PERIOD * POINTS)
    for codes, label in ((transistor_codes_list, "transistors"), (model_codes_list, "model, noise off")):
        axes.semilogx(frequency[1:], 10 * np.log10(mean_spectrum(codes)[1:] + 1e-300), linewidth=0.6,
                      label=label)
    axes.axvline(1000, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBc)")
    axes.set_title(f"{corner}, -3 dBFS 625 Hz, mean of {len(transistor_codes_list)} records of "
                   f"{POINTS} clocks, integ1 extracted", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=110)
    plt.close(figure)


def record_argument(text):
    phase, separator, folder = text.partition("=")
    if not separator:
        raise argparse.ArgumentTypeError(f"'{text}' is not PHASE=FOLDER")
    try:
        return float(phase), Path(folder)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{phase}' is not a tone phase in degrees") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("params", help="parameter file of the model bench at the same corner")
    parser.add_argument("png")
    parser.add_argument("records", nargs="+", type=record_argument, metavar="PHASE=FOLDER",
                        help="tone phase in degrees and the run folder of the spectrum deck")
    args = parser.parse_args(argv)
    work = Path(args.records[0][1]).parent / f"model_{args.corner}"
    work.mkdir(parents=True, exist_ok=True)

    try:
        params = nominal_parameters(args.params, work)
        records = [read_record(phase, folder) for phase, folder in args.records]
        transistors = [spectrum.sndr(record.codes, TONE_HZ, clock=1 / PERIOD) for record in records]
        same, same_codes = model_records(params, work, records, 0, noise=False)
        noisy, _ = model_records(params, work, records, 0, noise=True)
        groups = [mean_noise(same)]
        for group in range(1, MODEL_GROUPS):
            groups.append(mean_noise(model_records(params, work, records, group, noise=False)[0]))
    except MeasureError as error:
        print(f"transistor_spectrum: {error}", file=sys.stderr)
        return 1

    print(f"corner = {args.corner}")
    wrong_total = 0
    for record, result, modelled in zip(records, transistors, same):
        wrong, sizes = wrong_decisions(record.codes, record.inputs)
        wrong_total += len(wrong)
        largest = 1e3 * sizes[wrong].max() if len(wrong) else 0.0
        print(f"record phase {record.phase_deg:g}: transistor_sndr_db = {result.sndr_db:.2f}, "
              f"model_sndr_db = {modelled.sndr_db:.2f}, clock_periods = {record.periods}, "
              f"wrong_decisions = {len(wrong)}, wrong_largest_input_mv = {largest:.3f}")
    transistor_db = as_db(mean_noise(transistors))
    model_db = as_db(groups[0])
    low, high = as_db(max(groups)), as_db(min(groups))
    print(f"records = {len(records)}")
    print(f"transistor_mean_sndr_db = {transistor_db:.2f}")
    print(f"model_mean_sndr_db = {model_db:.2f}")
    print(f"model_noise_mean_sndr_db = {as_db(mean_noise(noisy)):.2f}")
    print(f"model_groups = {MODEL_GROUPS}")
    print(f"model_group_min_sndr_db = {low:.2f}")
    print(f"model_group_max_sndr_db = {high:.2f}")
    print(f"difference_db = {transistor_db - model_db:.2f}")
    print(f"within_model_spread = {int(low <= transistor_db <= high)}")
    print(f"wrong_decisions = {wrong_total}")
    plot(args.corner, [record.codes for record in records], same_codes, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
