import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cadtrilevel import loop, model, ntf, spectrum
from cadtrilevel.measure import MeasureError

CASES = Path(__file__).parent / "cases" / "model"
TYPICAL = CASES / "typical.txt"
CLEAN = CASES / "clean.txt"   # no offsets, mismatch or noise, 120 dB of gain
POINTS = 2 ** 16
HALF_PERIOD_US = 1e6 / 256000 / 2
RESET_CLOCKS = 4


@pytest.fixture(scope="session")
def binary():
    try:
        return model.binary()
    except MeasureError:
        return model.build()


@pytest.fixture(scope="session")
def coefficients():
    return ntf.ciff_coefficients(ntf.synthesize())


def edited(tmp_path, changes, drop=(), source=TYPICAL):
    lines = []
    for line in source.read_text().splitlines():
        name = line.split()[0]
        if name in drop:
            continue
        lines.append(f"{name} = {changes[name]}" if name in changes else line)
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# IDEAL LOOP AGAINST LOOP.PY
def test_ideal_dc_codes_equal_the_python_loop(binary, coefficients, tmp_path):
    level = 0.3141
    _, codes = model.run(binary, tmp_path / "codes.txt", ideal=True, points=8192, dc_fs=level)
    expected, _, _ = loop.simulate(np.full(8192, level), *coefficients)
    assert np.array_equal(codes, expected)
    assert codes.mean() == pytest.approx(level, abs=2e-3)


def test_ideal_sine_codes_equal_the_python_loop(binary, coefficients, tmp_path):
    figures, codes = model.run(binary, tmp_path / "codes.txt", ideal=True, points=POINTS,
                               amplitude_dbfs=-3.0, frequency_hz=1000.0)
    expected, x1, x2 = loop.simulate(loop.tone(-3.0, 1000.0, POINTS), *coefficients)
    assert np.array_equal(codes, expected)
    assert figures["x2_peak_v"] == pytest.approx(0.9 * np.max(np.abs(x2)), rel=1e-6)


def test_ideal_sqnr_near_the_architecture(binary, tmp_path):
    _, codes = model.run(binary, tmp_path / "codes.txt", ideal=True, points=POINTS,
                         amplitude_dbfs=-3.0, frequency_hz=1000.0)
    assert 88.0 < spectrum.sndr(codes, 1000.0).sndr_db < 95.0


# PARAMETER FILE
def test_missing_name_is_refused(binary, tmp_path):
    params = edited(tmp_path, {}, drop=("cs1p",))
    with pytest.raises(MeasureError, match="cs1p"):
        model.run(binary, tmp_path / "codes.txt", params=params, points=256, dc_fs=0.1)


def test_garbled_line_is_refused(binary, tmp_path):
    params = edited(tmp_path, {"ci1p": "4.0e-12 pF"})
    with pytest.raises(MeasureError, match="line 9"):
        model.run(binary, tmp_path / "codes.txt", params=params, points=256, dc_fs=0.1)


def test_missing_parameter_file_is_refused(binary, tmp_path):
    with pytest.raises(MeasureError, match="cannot open"):
        model.run(binary, tmp_path / "codes.txt", params=tmp_path / "none.txt", points=256,
                  dc_fs=0.1)


# CAPACITORS
def test_doubled_ci1_halves_the_loop_coefficients(binary, coefficients, tmp_path):
    # Doubling Ci1 halves k1, and with it a1 and a2 as the summing array sees them. The peak
    # of x1 is a sensitive figure of the weakened loop, so the file holds no other error.
    a1, a2 = coefficients
    u = loop.tone(-3.0, 1000.0, 8192)
    peaks = {}
    for name, ci1, scale in (("drawn", "4.0e-12", 1.0), ("doubled", "8.0e-12", 0.5)):
        params = edited(tmp_path, {"ci1p": ci1, "ci1n": ci1}, source=CLEAN)
        figures, _ = model.run(binary, tmp_path / "codes.txt", params=params, points=8192,
                               amplitude_dbfs=-3.0, frequency_hz=1000.0)
        _, x1, _ = loop.simulate(u, scale * a1, scale * a2, k1=scale * ntf.K1)
        peaks[name] = figures["x1_peak_v"]
        assert figures["x1_peak_v"] == pytest.approx(0.9 * np.max(np.abs(x1)), rel=0.01)
    assert peaks["doubled"] / peaks["drawn"] == pytest.approx(0.455, abs=0.01)


def test_mismatch_follows_the_seed(binary, tmp_path):
    runs = [model.run(binary, tmp_path / "codes.txt", params=TYPICAL, seed=seed, points=4096,
                      amplitude_dbfs=-3.0, frequency_hz=1000.0)[1] for seed in (1, 1, 2)]
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


def test_noise_lowers_the_sndr(binary, tmp_path):
    result = {}
    for noise in (False, True):
        _, codes = model.run(binary, tmp_path / "codes.txt", params=TYPICAL, noise=noise,
                             points=POINTS, settle=512, amplitude_dbfs=-3.0, frequency_hz=1000.0)
        result[noise] = spectrum.sndr(codes, 1000.0).sndr_db

    # The typed file holds 2.7e-10 V^2 of in-band thermal and flicker noise.
    signal = (0.9 * 10 ** (-3 / 20)) ** 2 / 2
    quiet = signal / 10 ** (result[False] / 10)
    expected = 10 * np.log10(signal / (quiet + (1.6e-8 + 6.4e-9) / 128 + 4e-11))
    assert result[True] == pytest.approx(expected, abs=1.0)


# WAKE
def test_settled_after_the_bias(binary, tmp_path):
    figures, _ = model.run(binary, tmp_path / "codes.txt", params=TYPICAL, points=16, dc_fs=0.0)
    assert figures["settled_us"] == pytest.approx(4.1, abs=1e-3)


def test_settled_after_a_large_common_mode_step(binary, tmp_path):
    params = edited(tmp_path, {})
    params.write_text(params.read_text() + "cm_step_v = 0.023\ncm_tau_s = 1e-6\n")
    figures, _ = model.run(binary, tmp_path / "codes.txt", params=params, points=16, dc_fs=0.0)
    release = HALF_PERIOD_US * (1 + 2 * RESET_CLOCKS)
    assert figures["settled_us"] == pytest.approx(release + np.log(2.3), abs=1e-3)


# ICARUS
def test_icarus_gives_the_same_codes(binary, tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, model.SOURCES)], check=True)
    arguments = [f"+params={TYPICAL}", "+points=1024", "+amplitude_dbfs=-3", "+frequency_hz=1000"]
    subprocess.run(["vvp", "-n", str(image), *arguments, f"+codes={tmp_path / 'icarus.txt'}"],
                   check=True, capture_output=True)
    subprocess.run([str(binary), *arguments, f"+codes={tmp_path / 'verilator.txt'}"], check=True,
                   capture_output=True)
    assert np.array_equal(spectrum.read_codes(tmp_path / "icarus.txt", 1024),
                          spectrum.read_codes(tmp_path / "verilator.txt", 1024))


# ONE STEP OF THE FIRST INTEGRATOR
# From reset, code 0 at 0.45 FS, so the first clock moves x1 by k1 u = 0.2025 V when ideal.
STEP_LEVEL = 0.45


def first_step(binary, tmp_path, changes):
    params = edited(tmp_path, changes, source=CLEAN)
    figures, codes = model.run(binary, tmp_path / "codes.txt", params=params, points=1,
                               dc_fs=STEP_LEVEL)
    assert list(codes) == [0]
    return figures["x1_high_v"]


def test_first_step_is_k1_u(binary, tmp_path):
    assert first_step(binary, tmp_path, {}) == pytest.approx(0.5 * 0.9 * STEP_LEVEL, rel=1e-5)


def test_finite_gain_shortens_the_step(binary, tmp_path):
    # Cs1 + Cd1 + Ci1 = 8 pF sit on the virtual ground, whose error is x1 / A.
    changes = {f"ota1_gain_db_{point}": 40 for point in range(1, 6)}
    expected = 0.9 * STEP_LEVEL * 2.0 / (4.0 + 8.0 / 100)
    assert first_step(binary, tmp_path, changes) == pytest.approx(expected, rel=1e-5)


def test_linear_settling(binary, tmp_path):
    tau = 0.95e-6
    changes = {"ota1_ugf_hz": 1 / (2 * np.pi * tau)}
    expected = 0.5 * 0.9 * STEP_LEVEL * (1 - np.exp(-1.9e-6 / tau))
    assert first_step(binary, tmp_path, changes) == pytest.approx(expected, rel=1e-5)


def test_slew_limit(binary, tmp_path):
    # Each half-circuit slews at half the differential rate for the whole of phase 2.
    changes = {"ota1_slew_vps": 1e5}
    assert first_step(binary, tmp_path, changes) == pytest.approx(1e5 * 1.9e-6, rel=1e-5)


def test_integrator_offset_moves_the_mean(binary, tmp_path):
    params = edited(tmp_path, {"integ1_offset_v": 9e-3}, source=CLEAN)
    figures, _ = model.run(binary, tmp_path / "codes.txt", params=params, points=POINTS,
                           settle=512, dc_fs=0.25)
    assert figures["mean_code"] == pytest.approx(0.26, abs=5e-4)


@pytest.mark.parametrize("offset_v, mean", [(9e-3, 0.26), (-9e-3, 0.24)])
def test_offset_plusarg_overrides_the_file(binary, tmp_path, offset_v, mean):
    params = edited(tmp_path, {"integ1_offset_v": 4.5e-3}, source=CLEAN)
    figures, _ = model.run(binary, tmp_path / "codes.txt", params=params, points=POINTS,
                           settle=512, dc_fs=0.25, integ1_offset_v=offset_v)
    assert figures["integ1_offset_v"] == pytest.approx(offset_v)
    assert figures["mean_code"] == pytest.approx(mean, abs=5e-4)


def test_offset_of_the_file_without_the_plusarg(binary, tmp_path):
    params = edited(tmp_path, {"integ1_offset_v": 4.5e-3}, source=CLEAN)
    figures, _ = model.run(binary, tmp_path / "codes.txt", params=params, points=16, dc_fs=0.0)
    assert figures["integ1_offset_v"] == pytest.approx(4.5e-3)


@pytest.mark.parametrize("phase_deg", [90.0, -30.0])
def test_tone_phase(binary, coefficients, tmp_path, phase_deg):
    _, codes = model.run(binary, tmp_path / "codes.txt", ideal=True, points=8192, amplitude_dbfs=-3.0,
                         frequency_hz=1000.0, phase_deg=phase_deg)
    expected, _, _ = loop.simulate(loop.tone(-3.0, 1000.0, 8192, phase=np.radians(phase_deg)), *coefficients)
    assert np.array_equal(codes, expected)
    plain, _, _ = loop.simulate(loop.tone(-3.0, 1000.0, 8192), *coefficients)
    assert not np.array_equal(codes, plain)


def test_non_finite_offset_is_refused(binary, tmp_path):
    with pytest.raises(ValueError):
        model.run(binary, tmp_path / "codes.txt", params=CLEAN, points=16, dc_fs=0.0,
                  integ1_offset_v=float("nan"))


# WORST RUN
@pytest.mark.parametrize("runs, expected", [
    ([(86.2, 1, 7.9e-5), (84.9, 2, 6e-3), (85.5, 3, -6e-3)], (84.9, 2, 6e-3)),
    ([(85.5, 3, -6e-3), (84.9, 2, 6e-3), (86.2, 1, 7.9e-5)], (84.9, 2, 6e-3)),
    ([(84.1, 5, -6e-3), (86.0, 9, 6e-3)], (84.1, 5, -6e-3)),
    ([(86.0, 9, 6e-3), (84.1, 5, -6e-3)], (84.1, 5, -6e-3)),
])
def test_worst_run_in_either_order(runs, expected):
    assert model.worst(runs) == expected


def test_worst_run_refuses_no_runs_and_a_bad_value():
    with pytest.raises(MeasureError):
        model.worst([])
    with pytest.raises(MeasureError):
        model.worst([(86.0, 1, 0.0), (float("nan"), 2, 0.0)])


def test_large_mismatch_keeps_the_loop_converting(binary, tmp_path):
    # Half circuits with unequal capacitors drive a common mode that the CMFB must remove.
    params = edited(tmp_path, {"mim_sigma": 0.01})
    figures, codes = model.run(binary, tmp_path / "codes.txt", params=params, points=POINTS,
                               settle=512, amplitude_dbfs=-3.0, frequency_hz=1000.0)
    assert figures["x2_peak_v"] < 0.7
    assert spectrum.sndr(codes, 1000.0).sndr_db > 80.0
