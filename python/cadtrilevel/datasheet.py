"""Plots of the datasheet, drawn from the run folders of one sign-off run and from the model."""

import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from cadtrilevel import decimator, model, spectrum
from cadtrilevel.measure import MeasureError, read_wrdata, windowed_means

CORNERS = ("tt", "ss_cold", "ff_hot")
SETTLE_CLOCKS = 512
TONE_BIN = 256
LOW_TONE_BIN = 85
AMPLITUDES_DBFS = np.arange(-80.0, 0.1, 5.0)
DC_CLOCKS = 289
DC_SETTLE = 32
WINDOW = 256
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def params(spec, corner):
    path = spec / "model" / corner / "params.txt"
    if not path.is_file():
        raise MeasureError(f"{path} is missing: run the model bench at {corner} first")
    return path


# MODEL SPECTRUM
def plot_spectrum(spec, out):
    codes = spectrum.read_codes(spec / "model" / "tt" / "codes_sndr.txt", spectrum.POINTS)
    result = spectrum.sndr(codes, TONE_BIN * spectrum.CLOCK_HZ / spectrum.POINTS)
    power = spectrum.power_spectrum(codes)
    power_db = 10 * np.log10(power / power[TONE_BIN - 1:TONE_BIN + 2].sum() + 1e-300)
    frequency = np.arange(len(power)) * spectrum.CLOCK_HZ / spectrum.POINTS

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.semilogx(frequency[1:], power_db[1:], linewidth=0.5)
    axes.axvline(spectrum.CLOCK_HZ / (2 * spectrum.OSR), color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBc)")
    axes.set_ylim(-180, 5)
    axes.set_title(f"model at tt, -3 dBFS 1 kHz, 2^16 clocks, Hann: SNDR {result.sndr_db:.1f} dB",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "model_spectrum.png", dpi=110)
    plt.close(figure)


# WORDS AGAINST THE BITSTREAM
# Both records have bins of 3.9 Hz, so their levels per bin compare directly.
def plot_words(spec, out):
    rate = decimator.rate(0)
    codes = spectrum.read_codes(spec / "model" / "tt" / "codes_words_sine.txt", spectrum.POINTS + 3 * rate)
    outputs = decimator.simulate(codes, 0)
    words = outputs.word[outputs.valid & outputs.settled][-spectrum.POINTS // rate:] / 2 ** 23
    bitstream = codes[-spectrum.POINTS:]

    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for values, clock, label in ((bitstream, spectrum.CLOCK_HZ, "bitstream"),
                                 (words, spectrum.CLOCK_HZ / rate, f"words at R = {rate}")):
        power = spectrum.power_spectrum(values)
        power_db = 10 * np.log10(power / power[TONE_BIN - 1:TONE_BIN + 2].sum() + 1e-300)
        frequency = np.arange(len(power)) * clock / len(values)
        shown = frequency <= spectrum.CLOCK_HZ / (2 * rate)
        result = spectrum.sndr(values, TONE_BIN * spectrum.CLOCK_HZ / spectrum.POINTS, clock=clock,
                               osr=spectrum.OSR * len(values) // spectrum.POINTS)
        axes.plot(frequency[shown][1:], power_db[shown][1:], linewidth=0.5,
                  label=f"{label}, SNDR {result.sndr_db:.1f} dB")
    axes.axvline(spectrum.CLOCK_HZ / (2 * spectrum.OSR), color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power per bin (dBc)")
    axes.set_ylim(-180, 5)
    axes.set_title("model at tt, -3 dBFS 1 kHz, seed 1: sinc3 words against the bitstream", fontsize=9)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "words_spectrum.png", dpi=110)
    plt.close(figure)


# SNDR AGAINST AMPLITUDE
def sndr_sweep(executable, work, parameter_file, bin_number):
    frequency = bin_number * spectrum.CLOCK_HZ / spectrum.POINTS
    values = []
    for amplitude in AMPLITUDES_DBFS:
        _, codes = model.run(executable, work / "sweep_codes.txt", params=parameter_file,
                             points=spectrum.POINTS, settle=SETTLE_CLOCKS,
                             amplitude_dbfs=float(amplitude), frequency_hz=frequency)
        # A tone near the noise floor or past overload is refused by the measurement, and the
        # plot leaves that point out, saying so.
        try:
            values.append(spectrum.sndr(codes, frequency).sndr_db)
            said = f"{values[-1]:.2f} dB"
        except MeasureError as error:
            values.append(np.nan)
            said = f"not measured, left out of the plot: {error}"
        print(f"datasheet: SNDR at {amplitude:.0f} dBFS, bin {bin_number}, "
              f"{parameter_file.parent.name}: {said}", flush=True)
    return np.array(values)


def plot_sndr(spec, executable, work, out):
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        axes.plot(AMPLITUDES_DBFS, sndr_sweep(executable, work, params(spec, corner), TONE_BIN),
                  marker=".", label=f"1 kHz, {corner}")
    axes.plot(AMPLITUDES_DBFS, sndr_sweep(executable, work, params(spec, "tt"), LOW_TONE_BIN),
              marker=".", linestyle="--", label="332 Hz, tt")
    axes.axhline(84, color="grey", linewidth=0.8)
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR, DC to 1 kHz (dB)")
    axes.set_title("model, noise estimated from .noise", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "model_sndr.png", dpi=110)
    plt.close(figure)


# DC TRANSFER
def plot_dc(spec, executable, work, out):
    levels = np.round(np.arange(-0.9, 0.901, 0.05), 3)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    for corner, marker in zip(CORNERS, "os^"):
        errors = []
        for level in levels:
            _, codes = model.run(executable, work / "dc_codes.txt", params=params(spec, corner),
                                 noise=False, points=DC_CLOCKS, settle=1, dc_fs=float(level))
            errors.append(100 * (windowed_means(codes, WINDOW, DC_SETTLE).mean() - level))
        line, = axes.plot(levels, errors, linewidth=0.8, label=f"model, {corner}")
        for folder in sorted((spec / "dc").glob(f"{corner}_dc_fs_*")):
            found = figures(folder / "command.log")
            level = float(folder.name.rsplit("_", 1)[1])
            axes.plot(level, found["error_mean_pct_fs"], marker=marker, color=line.get_color(),
                      linestyle="none", label=f"transistors, {corner}" if level > 0 else None)
        print(f"datasheet: DC transfer at {corner}", flush=True)
    axes.set_xlabel("DC input (FS)")
    axes.set_ylabel("windowed mean minus input (% FS)")
    axes.set_title("model with its noise off, transistors with integ1 extracted", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(out / "dc_transfer.png", dpi=110)
    plt.close(figure)


# WAKE-UP
def plot_wake(spec, out):
    path = spec / "wake" / "tt_enable_phase_0.48" / "wake.txt"
    time, values = read_wrdata(path)
    enable, ready, x1p, x1n, x2p, x2n = values.T[:6]
    time_us = time * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True)
    top.plot(time_us, enable, label="ENABLE")
    top.plot(time_us, ready, label="READY")
    top.set_ylabel("V")
    top.legend(fontsize=8)
    bottom.plot(time_us, 1e3 * ((x1p + x1n) / 2 - 0.9), linewidth=0.6, label="x1 common mode")
    bottom.plot(time_us, 1e3 * ((x2p + x2n) / 2 - 0.9), linewidth=0.6, label="x2 common mode")
    bottom.set_ylabel("mV from 0.9 V")
    bottom.set_xlabel("time (us)")
    bottom.set_ylim(-60, 60)
    bottom.legend(fontsize=8)
    top.set_title("wake-up at tt, ENABLE at phase 0.48, integ1 extracted", fontsize=9)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "wake_tt.png", dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="spec folder of a sign-off run, such as build/signoff/cadtrilevel/spec")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args(argv)
    spec, out = Path(args.spec), Path(args.out)
    work = Path("build/datasheet")
    work.mkdir(parents=True, exist_ok=True)
    executable = model.binary()

    plot_spectrum(spec, out)
    plot_words(spec, out)
    plot_wake(spec, out)
    plot_dc(spec, executable, work, out)
    plot_sndr(spec, executable, work, out)


if __name__ == "__main__":
    main()
