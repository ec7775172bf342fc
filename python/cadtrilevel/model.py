import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from cadtrilevel.measure import MeasureError
from cadtrilevel.spectrum import read_codes

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl/model/cadtrilevel_model.sv", ROOT / "rtl/model/model_tb.sv"]
BINARY = "model_tb"
DEFAULT_FOLDER = ROOT / "build/model"
FIGURE = re.compile(r"^(\w+) = (\S+)$")
FIGURES = ("clocks", "mean_code", "both_high", "x1_peak_v", "x1_high_v", "x1_low_v", "x2_peak_v",
           "integ1_offset_v", "settled_us")

# Lint warnings of the model's style: blocking assignments in its clocked step, whole ints as
# indices, and the computed delay of the wake process.
VERILATOR_FLAGS = ["--binary", "-j", "2", "-Wall", "-Wno-BLKSEQ", "-Wno-UNUSEDSIGNAL",
                   "-Wno-ZERODLY", "--top-module", "model_tb"]


class ModelError(MeasureError):
    pass


# BUILD
def build(folder=DEFAULT_FOLDER):
    """Build the Verilator binary of the model testbench into folder; returns its path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", *VERILATOR_FLAGS, "-Mdir", str(folder), "-o", BINARY,
               *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"verilator failed ({result.returncode}):\n{result.stdout}{result.stderr}")
    return binary(folder)


def binary(folder=DEFAULT_FOLDER):
    path = Path(folder) / BINARY
    if not path.is_file():
        raise ModelError(f"{path} is missing; build it with make model")
    return path


# RUN
def run(executable, codes_path, params=None, ideal=False, noise=True, seed=1, points=2 ** 16,
        settle=0, dc_fs=None, amplitude_dbfs=None, frequency_hz=None, phase_deg=0.0,
        integ1_offset_v=None, cwd=None):
    """Run the model once; returns its figures and its codes. integ1_offset_v, when given,
    takes the place of the parameter file's offset of the first integrator."""
    if (dc_fs is None) == (amplitude_dbfs is None):
        raise ValueError("give dc_fs or amplitude_dbfs")
    if amplitude_dbfs is not None and frequency_hz is None:
        raise ValueError("a sine needs frequency_hz")
    for name, value in (("phase_deg", phase_deg), ("integ1_offset_v", integ1_offset_v)):
        if value is not None and not math.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
    arguments = [f"+points={points}", f"+settle={settle}", f"+seed={seed}",
                 f"+codes={codes_path}", f"+phase_deg={float(phase_deg)!r}"]
    if integ1_offset_v is not None:
        arguments.append(f"+integ1_offset_v={float(integ1_offset_v)!r}")
    if params is not None:
        arguments.append(f"+params={params}")
    if ideal:
        arguments.append("+ideal")
    if not noise:
        arguments.append("+noise=0")
    if dc_fs is not None:
        arguments.append(f"+dc_fs={dc_fs!r}")
    else:
        arguments += [f"+amplitude_dbfs={amplitude_dbfs!r}", f"+frequency_hz={frequency_hz!r}"]

    codes_path = Path(codes_path)
    if codes_path.exists():
        codes_path.unlink()
    result = subprocess.run([str(executable), *arguments], capture_output=True, text=True, cwd=cwd)
    if result.returncode != 0:
        raise ModelError(f"model run failed ({result.returncode}):\n{result.stdout}{result.stderr}")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ModelError(f"model run printed no {', '.join(missing)}:\n{result.stdout}")
    try:
        values = {name: float(figures[name]) for name in FIGURES if name != "settled_us"}
    except ValueError as error:
        raise ModelError(f"model run printed a figure that is not a number: {error}") from error
    values["settled_us"] = None if figures["settled_us"] == "none" else float(figures["settled_us"])
    if values["clocks"] != points:
        raise ModelError(f"model ran {values['clocks']:.0f} clocks, expected {points}")
    if values["both_high"] != 0:
        raise ModelError(f"DP and DN both high in {values['both_high']:.0f} clocks")
    if integ1_offset_v is not None and not math.isclose(values["integ1_offset_v"], integ1_offset_v,
                                                        rel_tol=1e-6, abs_tol=1e-12):
        raise ModelError(f"the model ran with integ1_offset_v = {values['integ1_offset_v']}, "
                         f"not the {integ1_offset_v} asked for")
    return values, read_codes(codes_path, points)


# WORST OF MANY RUNS
def worst(runs):
    """The run of lowest SNDR from (sndr_db, seed, offset_v) tuples; the first of equal ones."""
    runs = list(runs)
    if not runs:
        raise ModelError("no model runs to pick the worst from")
    for sndr_db, _, _ in runs:
        if not math.isfinite(sndr_db):
            raise ModelError(f"a model run gave an SNDR of {sndr_db}")
    return min(runs, key=lambda run: run[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build or run the real-number loop model")
    commands = parser.add_subparsers(dest="command", required=True)
    build_command = commands.add_parser("build")
    build_command.add_argument("folder", nargs="?", default=str(DEFAULT_FOLDER))
    args = parser.parse_args(argv)
    try:
        print(build(args.folder))
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
