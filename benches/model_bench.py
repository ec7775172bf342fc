import argparse
import os
import resource
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))

from cadtrilevel import model, spectrum
from cadtrilevel.measure import MeasureError

POINTS = 2 ** 16
SETTLE_CLOCKS = 512
AMPLITUDE_DBFS = -3.0
TONE_BIN = 256          # exactly 1 kHz
LOW_TONE_BIN = 85       # 332.03 Hz, where the ideal loop puts its third harmonic in band
SEED = 1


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


def tone_run(executable, folder, name, params, bin_number, ideal=False):
    frequency = bin_number * spectrum.CLOCK_HZ / POINTS
    figures, codes = model.run(executable, os.path.join(folder, f"codes_{name}.txt"), params=params,
                               ideal=ideal, seed=SEED, points=POINTS, settle=SETTLE_CLOCKS,
                               amplitude_dbfs=AMPLITUDE_DBFS, frequency_hz=frequency)
    return figures, spectrum.sndr(codes, frequency)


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
        figures, main_tone = tone_run(executable, folder, "sndr", params, TONE_BIN)
        _, ideal_tone = tone_run(executable, folder, "ideal", params, TONE_BIN, ideal=True)
        _, low_tone = tone_run(executable, folder, "330", params, LOW_TONE_BIN)
    except MeasureError as error:
        sys.exit(f"model_bench: {error}")

    print(f"sndr_db = {main_tone.sndr_db:.2f}")
    print(f"sndr_ideal_db = {ideal_tone.sndr_db:.2f}")
    print(f"sndr_330_db = {low_tone.sndr_db:.2f}")
    print(f"spur_db = {main_tone.worst_spur_dbc:.2f}")
    print(f"spur_330_db = {low_tone.worst_spur_dbc:.2f}")
    print(f"x1_peak_v = {figures['x1_peak_v']:.4f}")
    print(f"x2_peak_v = {figures['x2_peak_v']:.4f}")
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"cpu_s = {cpu:.2f}")


if __name__ == "__main__":
    main()
