import os
import re
import resource
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, os.path.join(ROOT, "python"))

from cadtrilevel import model
from cadtrilevel.measure import MeasureError, windowed_means
from measure import DC_SETTLE, WINDOW, codes_after_ready, phase_periods
from model_bench import parameter_file

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")
NGSPICE_ERROR = re.compile(r"^\s*error\b|\berror:", re.IGNORECASE)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the dc bench runs under signoff")
    return value


# TRANSISTOR RUN
def transistor_run(folder, dc_fs):
    """The dc deck on the netlist of this corner; returns the codes after READY and the deck's figures."""
    with open(os.path.join(BENCHES, "dc.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    if ".param dc_fs=0.5" not in body:
        raise MeasureError("benches/dc.sp has no '.param dc_fs=0.5' line to set the input")
    body = body.replace(".param dc_fs=0.5", f".param dc_fs={dc_fs}")
    deck = os.path.join(folder, "transistors.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {environment('SIGNOFF_HEADER')}\n"
                     f".include {environment('SIGNOFF_NETLIST')}\n{body}")

    log = os.path.join(folder, "transistors.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                env=dict(os.environ, ROOT=ROOT))
    with open(log) as handle:
        lines = handle.read().splitlines()
    errors = [line for line in lines if NGSPICE_ERROR.search(line)]
    if result.returncode != 0 or errors:
        raise MeasureError(f"the transistor run failed ({log}): {errors[0] if errors else result.returncode}")

    figures = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) != "cpu_s":
            figures[match.group(1)] = float(match.group(2))
    figures["clock_periods"] = phase_periods(folder)
    codes, level = codes_after_ready(os.path.join(folder, "bits.txt"))
    if abs(level - dc_fs) > 1e-9:
        raise MeasureError(f"the deck ran at {level} FS, not at {dc_fs}")
    return codes, figures


# MODEL RUN
def model_run(folder, dc_fs, clocks):
    """Codes of the model at this corner with its noise off, from the first code read after READY.

    The transistor runs are noiseless. Their first code after READY is the decision of the second
    clock out of reset, so the model's first clock is dropped.
    """
    params = parameter_file(folder)
    _, codes = model.run(model.binary(), os.path.join(folder, "model_codes.txt"), params=params,
                         noise=False, points=clocks, settle=1, dc_fs=dc_fs, cwd=folder)
    return codes


def main():
    folder = environment("SIGNOFF_DIR")
    dc_fs = float(environment("SIGNOFF_DC_FS"))
    try:
        codes, figures = transistor_run(folder, dc_fs)
        transistors = windowed_means(codes, WINDOW, DC_SETTLE)
        errors = 100 * (transistors - dc_fs)
        model_codes = model_run(folder, dc_fs, len(codes))
        modelled = windowed_means(model_codes, WINDOW, DC_SETTLE)
        if len(modelled) != len(transistors):
            raise MeasureError("the model record does not cover the transistor window starts")
    except (MeasureError, OSError) as error:
        sys.exit(f"dc bench: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"windows = {len(transistors)}")
    print(f"error_pct_fs = {errors[np.argmax(np.abs(errors))]:.4f}")
    print(f"error_mean_pct_fs = {errors.mean():.4f}")
    print(f"error_spread_pct_fs = {np.ptp(errors):.4f}")
    print(f"model_error_mean_pct_fs = {100 * (modelled.mean() - dc_fs):.4f}")
    print(f"model_spread_pct_fs = {100 * np.ptp(modelled):.4f}")
    print(f"agreement_pct_fs = {100 * (modelled.mean() - transistors.mean()):.4f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.2f}")


if __name__ == "__main__":
    main()
