import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "python"))

from cadtrilevel import decimator, model  # noqa: E402
from cadtrilevel.measure import MeasureError, sinc3_gain  # noqa: E402
from cadtrilevel.spectrum import CLOCK_HZ  # noqa: E402

SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
SEGMENT = re.compile(r"segment (\d+)")
RTL = os.path.join(ROOT, "rtl/dec.sv")
TESTBENCH = os.path.join(ROOT, "tests/dec_tb.sv")
FIXTURE = os.path.join(ROOT, "tests/fixtures/sine_tt_codes.txt")
MODEL_FOLDER = os.path.join(ROOT, "build/model")
PARAMS = os.path.join(ROOT, "tests/cases/model/typical.txt")

RESET_CLOCKS = 4          # READY low ahead of every segment
MIDSTREAM_RESET = 1000    # clock of the rate-64 run where READY drops, 40 clocks into a word
MODE_CHANGE = 2600        # clock of the rate-128 run where OSR moves to rate 256
FULL_SCALE_WORDS = 6
SINE_HZ = 1000.0          # tone of the sine bench


@dataclass
class Segment:
    name: str
    osr: np.ndarray
    codes: np.ndarray
    ready: np.ndarray


def segment(name, osr, codes, ready=None):
    codes = np.asarray(codes, dtype=np.int64)
    osr = np.broadcast_to(np.asarray(osr, dtype=np.int64), codes.shape).copy()
    ready = np.ones(codes.shape, dtype=bool) if ready is None else np.asarray(ready, dtype=bool)
    return Segment(name, osr, codes, ready)


def concatenate(segments):
    """One stimulus of every segment, each behind RESET_CLOCKS of READY low; returns the
    segment number, READY, OSR and code of every clock."""
    numbers, ready, osr, codes = [], [], [], []
    for number, part in enumerate(segments):
        numbers.append(np.full(RESET_CLOCKS + len(part.codes), number))
        ready += [np.zeros(RESET_CLOCKS, dtype=bool), part.ready]
        osr += [np.full(RESET_CLOCKS, part.osr[0]), part.osr]
        codes += [np.zeros(RESET_CLOCKS, dtype=np.int64), part.codes]
    return tuple(np.concatenate(column) for column in (numbers, ready, osr, codes))


def write_stimulus(path, stimulus, outputs):
    numbers, ready, osr, codes = stimulus
    with open(path, "w") as file:
        for row in zip(numbers, ready, osr, codes, outputs.valid, outputs.settled, outputs.word):
            number, level, mode, code, valid, settled, word = row
            file.write(f"{number} {int(level)} {mode} {code} {int(valid)} {int(settled)} "
                       f"{decimator.word_code(word):06x}\n")


# SIMULATION
def results(lines):
    # The testbench's own count must agree with the lines it printed.
    failures = [line for line in lines if line.startswith("FAIL")]
    summary = SUMMARY.match(lines[-1]) if lines else None
    if summary is None or int(summary.group(2)) != len(failures):
        raise MeasureError("dec_tb: no closing count, or one that disagrees with its FAIL lines")
    if int(summary.group(1)) == 0:
        raise MeasureError("dec_tb: no check passed, so nothing was checked")
    return failures


def simulate(folder, stimulus_path, rtl=RTL):
    """FAIL lines of the testbench on the stimulus file."""
    image = os.path.join(folder, "dec_tb.vvp")
    try:
        with open(stimulus_path) as file:
            clocks = sum(1 for _ in file)
        subprocess.run(["iverilog", "-g2012", "-Wall", "-I", os.path.dirname(TESTBENCH), "-o", image, rtl, TESTBENCH], check=True)
        result = subprocess.run(["vvp", "-n", image, f"+stimulus={stimulus_path}", f"+clocks={clocks}"],
                                check=True, capture_output=True, text=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"dec_tb did not run: {error}") from error
    return results(result.stdout.splitlines())


# STIMULUS
def fixture_codes(path=FIXTURE):
    """Codes of the committed transistor run, one a line under its comment lines."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    codes = [line for line in lines if line and not line.startswith("#")]
    if not codes or any(code not in ("1", "0", "-1") for code in codes):
        raise MeasureError(f"{path} holds no codes, or a line that is not a code")
    return np.array([int(code) for code in codes])


def model_codes(folder, name, points, seed, **signal):
    executable = model.binary(MODEL_FOLDER)
    path = os.path.join(folder, f"dec_codes_{name}.txt")
    _, codes = model.run(executable, path, params=PARAMS, seed=seed, points=points, **signal)
    return codes


def segments(folder):
    parts = [segment("sine_r32", 0, model_codes(folder, "sine_r32", 2048, 1, amplitude_dbfs=-3.0,
                                                 frequency_hz=1000.0))]

    codes = model_codes(folder, "dc_r64", 3072, 2, dc_fs=0.5)
    ready = np.ones(len(codes), dtype=bool)
    ready[MIDSTREAM_RESET:MIDSTREAM_RESET + RESET_CLOCKS] = False
    parts.append(segment("dc_r64_reset", 1, codes, ready))

    codes = model_codes(folder, "sine_r128", 4224, 3, amplitude_dbfs=-1.0, frequency_hz=1000.0)
    parts.append(segment("sine_r128_to_r256", np.where(np.arange(len(codes)) < MODE_CHANGE, 2, 3),
                         codes))

    parts.append(segment("dc_r256", 3, model_codes(folder, "dc_r256", 4096, 4, dc_fs=-0.5)))

    for osr, rate in enumerate(decimator.RATES):
        for sign, label in ((1, "plus"), (-1, "minus")):
            parts.append(segment(f"{label}_r{rate}", osr, np.full(FULL_SCALE_WORDS * rate, sign)))

    transistor = fixture_codes()
    parts += [segment("transistor_r32", 0, transistor), segment("transistor_r64", 1, transistor)]
    return parts


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    os.makedirs(folder, exist_ok=True)
    try:
        parts = segments(folder)
        stimulus = concatenate(parts)
        _, ready, osr, codes = stimulus
        outputs = decimator.simulate(codes, osr, ready)
        path = os.path.join(folder, "dec_stimulus.txt")
        write_stimulus(path, stimulus, outputs)
        failures = simulate(folder, path)
    except MeasureError as error:
        sys.exit(f"dec_bench: {error}")

    # FIGURES
    names = [part.name for part in parts]

    def settled(name):
        return outputs.valid & outputs.settled & (stimulus[0] == names.index(name))

    def settled_words(name):
        return outputs.word[settled(name)] / 2 ** 23

    # A fit of the tone to the settled words, with the sinc3 gain at the tone divided out
    edges = np.flatnonzero(settled("transistor_r32"))
    if len(edges) < 4:
        sys.exit("dec_bench: the transistor bitstream gives fewer than 4 settled words at rate 32")
    phase = 2 * np.pi * SINE_HZ * edges / CLOCK_HZ
    basis = np.column_stack([np.ones(len(edges)), np.sin(phase), np.cos(phase)])
    fit = np.linalg.lstsq(basis, outputs.word[edges] / 2 ** 23, rcond=None)[0]
    amplitude = np.hypot(fit[1], fit[2]) / sinc3_gain(SINE_HZ, CLOCK_HZ, taps=32)

    unknown = [line for line in failures if "unknown output" in line]
    for line in failures:
        line = SEGMENT.sub(lambda match: f"segment {names[int(match.group(1))]}", line)
        print(line.replace("=", ":"))
    print(f"clocks = {len(codes)}")
    print(f"words = {np.count_nonzero(outputs.valid)}")
    print(f"dc_r64_fs = {np.mean(settled_words('dc_r64_reset')):.6f}")
    print(f"dc_r256_fs = {np.mean(settled_words('dc_r256')):.6f}")
    print(f"transistor_words_r32 = {len(edges)}")
    print(f"transistor_amplitude_fs_r32 = {amplitude:.5f}")
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
