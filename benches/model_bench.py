import argparse
import math
import os
import resource
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))

from cadtrilevel import decimator, model, spectrum
from cadtrilevel.measure import MeasureError, sinc3_gain

POINTS = 2 ** 16
SETTLE_CLOCKS = 512
AMPLITUDE_DBFS = -3.0
TONE_BIN = 256          # exactly 1 kHz
LOW_TONE_BIN = 85       # 332.03 Hz, where the ideal loop puts its third harmonic in band
SEED = 1
SEEDS = range(1, 65)    # 64 seeds at each offset, since the worst of 16 missed the tail by up to 1 dB
OFFSET_LIMIT_V = 6e-3   # offset row limit, so every part that passes it is covered
JOBS = 2
MIN_RUNS = 192

# WORDS
FULL_SCALE_V = 0.9
SINE_OSR = 0            # rate 32, where the 1 kHz tone loses only the droop
DC_OSR = 2              # rate 128, for DC and slow sensor signals
DC_LEVELS = (0.0, 0.5, -0.5)
DC_WORDS = 64


def parameter_file(folder, given=None):
    """The corner's parameter file: given, or written by the block runs at this corner."""
    if given:
        if not os.path.isfile(given):
            raise MeasureError(f"parameter file {given} is missing")
        return given
    path = os.path.join(folder, "params.txt")
    environment = dict(os.environ, PYTHONPATH=os.path.join(ROOT, "python"))
    result = subprocess.run([sys.executable, "-m", "cadtrilevel.blocks", path], env=environment)
    if result.returncode != 0 or not os.path.isfile(path):
        raise MeasureError(f"the block runs failed ({result.returncode}) or wrote no {path}")
    return path


def tone_run(executable, folder, name, params, bin_number, ideal=False, seed=SEED, offset_v=None):
    frequency = bin_number * spectrum.CLOCK_HZ / POINTS
    figures, codes = model.run(executable, os.path.join(folder, f"codes_{name}.txt"), params=params,
                               ideal=ideal, seed=seed, points=POINTS, settle=SETTLE_CLOCKS,
                               amplitude_dbfs=AMPLITUDE_DBFS, frequency_hz=frequency,
                               integ1_offset_v=offset_v)
    return figures, spectrum.sndr(codes, frequency)


def sweep_jobs():
    """(seed, offset) of every SNDR run: None is the parameter file's own offset."""
    return [(seed, offset_v) for offset_v in (None, OFFSET_LIMIT_V, -OFFSET_LIMIT_V) for seed in SEEDS]


def sndr_sweep(executable, folder, params):
    """Every seed at the file's offset of the first integrator and at both limits of the offset
    row. The worst run's codes are kept as codes_sndr.txt, the others are removed."""
    def one(job):
        seed, offset_v = job
        name = f"seed{seed}_offset_{'file' if offset_v is None else f'{offset_v * 1e3:+.0f}mv'}"
        figures, result = tone_run(executable, folder, name, params, TONE_BIN, seed=seed, offset_v=offset_v)
        return name, figures, result

    jobs = sweep_jobs()
    with ThreadPoolExecutor(JOBS) as pool:
        runs = list(pool.map(one, jobs))

    if len(runs) < MIN_RUNS:
        raise MeasureError(f"{len(runs)} SNDR runs, fewer than {MIN_RUNS}")
    summary = [(result.sndr_db, seed, figures["integ1_offset_v"])
               for (seed, _), (_, figures, result) in zip(jobs, runs)]
    picked = model.worst(summary)
    kept = runs[summary.index(picked)][0]
    for name, _, _ in runs:
        path = os.path.join(folder, f"codes_{name}.txt")
        if name == kept:
            os.replace(path, os.path.join(folder, "codes_sndr.txt"))
        else:
            os.remove(path)
    return runs, picked


def droop_db(frequency, rate):
    """Sinc3 gain at a frequency against DC."""
    return 20 * math.log10(abs(sinc3_gain(frequency, spectrum.CLOCK_HZ, rate)))


def settled_words(codes, osr):
    outputs = decimator.simulate(codes, osr)
    return outputs.word[outputs.valid & outputs.settled]


def words_figures(executable, folder, params):
    """The decimator's words on model runs: the 1 kHz tone at rate 32, DC at rate 128."""
    figures = {}

    # SINE AT RATE 32
    # Three words more than the record, so that 2048 settled words cover the same tone periods.
    rate = decimator.rate(SINE_OSR)
    frequency = TONE_BIN * spectrum.CLOCK_HZ / POINTS
    _, codes = model.run(executable, os.path.join(folder, "codes_words_sine.txt"), params=params, seed=SEED,
                         points=POINTS + 3 * rate, settle=SETTLE_CLOCKS, amplitude_dbfs=AMPLITUDE_DBFS,
                         frequency_hz=frequency)
    words = settled_words(codes, SINE_OSR)[-POINTS // rate:]
    bitstream = spectrum.sndr(codes[-POINTS:], frequency)
    decimated = spectrum.sndr(words / 2 ** 23, frequency, clock=spectrum.CLOCK_HZ / rate,
                              osr=spectrum.OSR // rate)
    figures["words_sndr_r32_db"] = decimated.sndr_db
    figures["words_bitstream_sndr_db"] = bitstream.sndr_db
    figures["words_sndr_loss_db"] = bitstream.sndr_db - decimated.sndr_db
    figures["words_droop_1khz_db"] = droop_db(frequency, rate)

    # DC AT RATE 128
    rate = decimator.rate(DC_OSR)
    noise, errors = [], []
    for level in DC_LEVELS:
        _, codes = model.run(executable, os.path.join(folder, f"codes_words_dc_{level:+.1f}.txt"), params=params,
                             seed=SEED, points=(DC_WORDS + decimator.SETTLED_WORD) * rate,
                             settle=SETTLE_CLOCKS, dc_fs=level)
        words = settled_words(codes, DC_OSR)[-DC_WORDS:] / 2 ** 23
        if len(words) < DC_WORDS:
            raise MeasureError(f"{len(words)} settled words at rate {rate}, fewer than {DC_WORDS}")
        noise.append(np.std(words) * FULL_SCALE_V * 1e6)
        errors.append(100 * (np.mean(words) - level))
    figures["words_noise_r128_uv"] = max(noise)
    figures["words_error_r128_pct_fs"] = max(errors, key=abs)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR of the real-number model at one corner")
    parser.add_argument("--params", help="parameter file, in place of the block runs")
    parser.add_argument("--binary", default=os.path.join(ROOT, "build/model"),
                        help="folder of the model built by make model")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")

    try:
        executable = model.binary(args.binary)
        params = parameter_file(folder, args.params)
        runs, (worst_db, worst_seed, worst_offset_v) = sndr_sweep(executable, folder, params)
        _, ideal_tone = tone_run(executable, folder, "ideal", params, TONE_BIN, ideal=True)
        _, low_tone = tone_run(executable, folder, "330", params, LOW_TONE_BIN)
        words = words_figures(executable, folder, params)
    except MeasureError as error:
        sys.exit(f"model_bench: {error}")

    # The spur and the peaks are the largest of all the 1 kHz runs.
    print(f"sndr_db = {worst_db:.2f}")
    print(f"sndr_median_db = {statistics.median(result.sndr_db for _, _, result in runs):.2f}")
    print(f"sndr_worst_seed = {worst_seed}")
    print(f"sndr_worst_offset_mv = {worst_offset_v * 1e3:.4f}")
    print(f"sndr_runs = {len(runs)}")
    print(f"sndr_ideal_db = {ideal_tone.sndr_db:.2f}")
    print(f"sndr_330_db = {low_tone.sndr_db:.2f}")
    print(f"spur_db = {max(result.worst_spur_dbc for _, _, result in runs):.2f}")
    print(f"spur_330_db = {low_tone.worst_spur_dbc:.2f}")
    print(f"x1_peak_v = {max(figures['x1_peak_v'] for _, figures, _ in runs):.4f}")
    print(f"x2_peak_v = {max(figures['x2_peak_v'] for _, figures, _ in runs):.4f}")
    for name, value in words.items():
        print(f"{name} = {value:.4f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    main()
