import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cadtrilevel import loop, measure, ntf

CASES = Path(__file__).parent / "cases"
PYTHON_DIR = Path(__file__).resolve().parents[1] / "python"
PERIOD = 1 / 256000.0
CASE_CODES = [1, 0, -1, -1, 0, 1, 1, 0]  # levels change 0.1 period into each clock


def write_pairs(path, time, *vectors, names=None):
    with open(path, "w") as handle:
        if names:
            handle.write(" ".join(f"time {name}" for name in names) + "\n")
        for row in range(len(time)):
            handle.write(" ".join(f"{time[row]:.8e} {vector[row]:.8e}" for vector in vectors) + "\n")


def run_command(*args):
    return subprocess.run([sys.executable, "-m", "cadtrilevel.measure", *map(str, args)],
                          capture_output=True, text=True, cwd=PYTHON_DIR)


# WAVEFORM FILE
def test_ngspice_pairs_give_the_known_codes():
    codes = measure.read_codes(CASES / "codes_pairs.txt", 0.6 * PERIOD, PERIOD, 0.9)
    assert list(codes) == CASE_CODES


def test_sampling_phase_matters():
    # Sampling just before each change reads the previous clock's code.
    codes = measure.read_codes(CASES / "codes_pairs.txt", 1.05 * PERIOD, PERIOD, 0.9)
    assert list(codes) == CASE_CODES[:-1]


def test_vector_names_and_single_scale(tmp_path):
    time = np.arange(6) * PERIOD
    dp = np.array([1.8, 0, 0, 1.8, 0, 0])
    dn = np.array([0, 0, 1.8, 0, 1.8, 0])
    named = tmp_path / "named.txt"
    write_pairs(named, time, dp, dn, names=["v(dp)", "v(dn)"])
    single = tmp_path / "single.txt"
    with open(single, "w") as handle:
        handle.write("time v(dp) v(dn)\n")
        for row in zip(time, dp, dn):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    for path in (named, single):
        assert list(measure.read_codes(path, 0.0, PERIOD, 0.9)) == [1, 0, -1, 1, -1, 0]


def test_threshold_is_used(tmp_path):
    time = np.arange(4) * PERIOD
    path = tmp_path / "levels.txt"
    write_pairs(path, time, np.array([1.0, 0.8, 1.0, 0.8]), np.zeros(4))
    assert list(measure.read_codes(path, 0.0, PERIOD, 0.9)) == [1, 0, 1, 0]
    assert list(measure.read_codes(path, 0.0, PERIOD, 0.7)) == [1, 1, 1, 1]


@pytest.mark.parametrize("name", ["garbled.txt", "truncated.txt", "both_high.txt", "missing.txt"])
def test_bad_files_are_refused(name):
    with pytest.raises(measure.MeasureError):
        measure.read_codes(CASES / name, 0.5 * PERIOD, PERIOD, 0.9)


def test_empty_file_is_refused(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_codes(path, 0.0, PERIOD, 0.9)


def test_first_sample_outside_the_record_is_refused():
    with pytest.raises(measure.MeasureError):
        measure.read_codes(CASES / "codes_pairs.txt", 9 * PERIOD, PERIOD, 0.9)


# FILTERS
def test_triangular_window():
    weights = measure.triangular_window(256)
    assert weights.sum() == pytest.approx(1.0)
    assert weights[0] == pytest.approx(1 / 16512)
    assert weights[127] == weights[128] == pytest.approx(128 / 16512)
    assert np.array_equal(weights, weights[::-1])


def test_windowed_mean_weights_the_middle():
    codes = np.zeros(300)
    codes[127:129] = 1
    assert measure.windowed_mean(codes, 256) == pytest.approx(256 / 16512)
    assert measure.windowed_mean(-codes, 256) == pytest.approx(-256 / 16512)
    edge = np.zeros(256)
    edge[0] = 1
    assert measure.windowed_mean(edge, 256) == pytest.approx(1 / 16512)


def test_windowed_mean_needs_a_full_window():
    with pytest.raises(measure.MeasureError):
        measure.windowed_mean(np.ones(255), 256)


def test_windowed_means_slide_one_code_at_a_time():
    codes = np.zeros(260)
    codes[130] = 1
    means = measure.windowed_means(codes, 256, 2)
    assert len(means) == 3
    assert means[0] == pytest.approx(measure.windowed_mean(codes[2:], 256))
    assert means[2] == pytest.approx(measure.windowed_mean(codes[4:], 256))
    assert means[0] != pytest.approx(means[2])


def test_windowed_means_need_one_full_window():
    with pytest.raises(measure.MeasureError):
        measure.windowed_means(np.ones(257), 256, 2)
    assert len(measure.windowed_means(np.ones(258), 256, 2)) == 1


def test_sinc3_impulse_response():
    impulse = np.zeros(60)
    impulse[0] = 1
    response = measure.sinc3(impulse)
    box = np.ones(16) / 16
    assert response[:46] == pytest.approx(np.convolve(np.convolve(box, box), box))
    assert response[46:] == pytest.approx(0)
    assert response.sum() == pytest.approx(1.0)


def test_sinc3_gain_matches_a_filtered_sine():
    clock, frequency = 256000.0, 1000.0
    n = np.arange(4096)
    filtered = measure.sinc3(np.cos(2 * np.pi * frequency / clock * n))
    gain = measure.sinc3_gain(frequency, clock)
    assert gain == pytest.approx(0.98096, abs=1e-5)
    assert np.max(np.abs(filtered[100:])) == pytest.approx(gain, abs=1e-3)


@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_sine_amplitude_of_a_clean_sine(phase):
    n = np.arange(320)
    codes = 0.05 + 0.7 * np.sin(2 * np.pi * n / 256 + phase)
    assert measure.sine_amplitude(codes, 256000.0, 1000.0, 64, 256) == pytest.approx(0.7, abs=1e-9)


def test_sine_fit_limits():
    with pytest.raises(measure.MeasureError):
        measure.sine_amplitude(np.zeros(300), 256000.0, 1000.0, 20, 256)
    with pytest.raises(measure.MeasureError):
        measure.sine_amplitude(np.zeros(300), 256000.0, 1000.0, 64, 256)


# DESIGN REVIEW
@pytest.mark.parametrize("phase_index", range(12))
def test_sine_fit_on_the_ideal_loop(phase_index):
    a1, a2 = ntf.ciff_coefficients(ntf.synthesize())
    amplitude = 10 ** (-3 / 20)
    u = loop.tone(-3.0, 1000.0, points=64 + 256, phase=np.pi * phase_index / 12)
    codes, _, _ = loop.simulate(u, a1, a2)
    error = 100 * (measure.sine_amplitude(codes, 256000.0, 1000.0, 64, 256) - amplitude)
    assert abs(error) < 0.05


@pytest.mark.parametrize("dc", [-0.5, 0.5])
def test_windowed_mean_on_the_ideal_loop(dc):
    a1, a2 = ntf.ciff_coefficients(ntf.synthesize())
    codes, _, _ = loop.simulate(np.full(64 + 256, dc), a1, a2)
    assert abs(100 * (measure.windowed_mean(codes[64:], 256) - dc)) < 0.02


# COMMANDS
def test_dc_command(tmp_path):
    path = tmp_path / "dc.txt"
    codes = np.array([1, 0] * 160)
    time = np.arange(len(codes)) * PERIOD
    write_pairs(path, time, 1.8 * (codes == 1), 1.8 * (codes == -1))
    result = run_command("dc", path, "--t0", 0, "--period", PERIOD, "--vth", 0.9, "--dc-fs", 0.25)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "error_pct_fs = 25.0000"


def test_sine_command(tmp_path):
    a1, a2 = ntf.ciff_coefficients(ntf.synthesize())
    amplitude = 10 ** (-3 / 20)
    codes, _, _ = loop.simulate(loop.tone(-3.0, 1000.0, points=64 + 256), a1, a2)
    path = tmp_path / "sine.txt"
    time = (np.arange(len(codes)) + 0.5) * PERIOD
    write_pairs(path, time, 1.8 * (codes == 1), 1.8 * (codes == -1))
    result = run_command("sine", path, "--t0", 0.5 * PERIOD, "--period", PERIOD, "--vth", 0.9,
                         "--amplitude", amplitude)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.split("=")
    assert name.strip() == "amplitude_error_pct_fs"
    assert abs(float(value)) < 0.05


@pytest.mark.parametrize("name", ["garbled.txt", "truncated.txt", "both_high.txt", "missing.txt"])
def test_commands_fail_without_a_figure(name):
    for command, option, value in (("dc", "--dc-fs", 0.5), ("sine", "--amplitude", 0.7)):
        result = run_command(command, CASES / name, "--t0", 0.5 * PERIOD, "--period", PERIOD,
                             "--vth", 0.9, option, value)
        assert result.returncode != 0
        assert "=" not in result.stdout
        assert result.stderr


def test_too_few_samples_fail_without_a_figure():
    result = run_command("dc", CASES / "codes_pairs.txt", "--t0", 0.6 * PERIOD, "--period", PERIOD,
                         "--vth", 0.9, "--dc-fs", 0.0)
    assert result.returncode != 0
    assert "=" not in result.stdout


# CLOCK PHASES
CLOCK_PERIOD = 3.90625e-6
FIRST_RISE = 0.5e-6
MEASURE_SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "measure.py"


def phase_pulses(clocks, first_cclk=2):
    """Pulse edges of ph1, ph2 and cclk with the delays of the tt power run, CLK period n from clock 0."""
    rises = FIRST_RISE + CLOCK_PERIOD * np.arange(clocks)
    falls = rises + CLOCK_PERIOD / 2
    return {
        "ph1": [(rise + 20e-9, fall + 7e-9) for rise, fall in zip(rises, falls)],
        "ph2": [(fall + 22e-9, rise + CLOCK_PERIOD + 5e-9) for rise, fall in zip(rises, falls)],
        "cclk": [(fall + 1e-9, fall + 5e-9) for fall in falls[first_cclk:]],
        # the integrator reset, released 5 ns into the phase 1 of clock 1 (RELEASE)
        "rsta": [(0.0, rises[1] + 25e-9)],
    }


def phase_record(pulses, end, level=1.8, ramp=0.5e-9):
    """Sample times, the three phases and the reset, as ngspice steps them: short at every edge, 50 ns between."""
    corners = {name: sorted(t for start, stop in edges for t in (start, start + ramp, stop, stop + ramp))
               for name, edges in pulses.items()}
    edges = np.concatenate([np.array(t) for t in corners.values()] + [[end]])
    time = np.union1d(np.arange(0, end, 50e-9), edges)
    time = time[time <= end]
    values = []
    for name in ("ph1", "ph2", "cclk", "rsta"):
        points = np.array(corners[name])
        shape = np.tile([0.0, level, level, 0.0], len(points) // 4)
        values.append(np.interp(time, points, shape) if len(points) else np.zeros_like(time))
    return time, values


def check(pulses, end=FIRST_RISE + 12.5 * CLOCK_PERIOD, period=CLOCK_PERIOD):
    time, (ph1, ph2, cclk, _) = phase_record(pulses, end)
    return measure.clock_phases(time, ph1, ph2, cclk, FIRST_RISE, period, 0.9)


def run_post(folder, command="power"):
    return subprocess.run([sys.executable, str(MEASURE_SCRIPT), command], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(folder)})


def test_clean_phases_count_from_the_first_cclk():
    # cclk starts in clock 2 and the record ends half way through clock 12, so clocks 2 to 11 count
    assert check(phase_pulses(13)) == 10
    assert check(phase_pulses(13, first_cclk=5)) == 7
    assert check(phase_pulses(14), end=FIRST_RISE + 13 * CLOCK_PERIOD) == 11


def test_phase_delays_stay_inside_their_periods():
    # About 400 ns, ten times the slowest phase delay of the clkgen testbench at ss_cold
    pulses = phase_pulses(13)
    pulses["ph1"] = [(start + 380e-9, stop) for start, stop in pulses["ph1"]]
    pulses["ph2"] = [(start + 420e-9, stop) for start, stop in pulses["ph2"]]
    pulses["cclk"] = [(start + 400e-9, stop + 400e-9) for start, stop in pulses["cclk"]]
    assert check(pulses) == 10


@pytest.mark.parametrize("period", [2 * CLOCK_PERIOD, CLOCK_PERIOD / 2])
def test_wrong_period_fails(period):
    with pytest.raises(measure.MeasureError):
        check(phase_pulses(26), end=FIRST_RISE + 25.5 * CLOCK_PERIOD, period=period)


@pytest.mark.parametrize("phase, clock, message", [
    ("ph1", 6, r"no ph1 in .* CLK rise at 0\.0239 ms; 1 of 10 "),
    ("ph2", 11, r"no ph2 in .* CLK rise at 0\.0435 "),
])
def test_missing_pulse_names_its_period(phase, clock, message):
    pulses = phase_pulses(13)
    del pulses[phase][clock]
    with pytest.raises(measure.MeasureError, match=message):
        check(pulses)


def test_extra_cclk_fails():
    pulses = phase_pulses(13)
    rise = FIRST_RISE + 4 * CLOCK_PERIOD
    pulses["cclk"].append((rise + 1e-6, rise + 1.004e-6))
    pulses["cclk"].sort()
    with pytest.raises(measure.MeasureError, match=r"2 cclk edges in .* CLK rise at 0\.0161 "):
        check(pulses)


def test_no_cclk_fails():
    pulses = phase_pulses(13)
    pulses["cclk"] = []
    with pytest.raises(measure.MeasureError, match="no cclk"):
        check(pulses)


def test_too_few_periods_fail():
    with pytest.raises(measure.MeasureError, match="whole clock periods"):
        check(phase_pulses(6), end=FIRST_RISE + 5.5 * CLOCK_PERIOD)


def test_phase_threshold_is_used():
    time, (ph1, ph2, cclk, _) = phase_record(phase_pulses(13), FIRST_RISE + 12.5 * CLOCK_PERIOD, level=0.8)
    with pytest.raises(measure.MeasureError):
        measure.clock_phases(time, ph1, ph2, cclk, FIRST_RISE, CLOCK_PERIOD, 0.9)
    assert measure.clock_phases(time, ph1, ph2, cclk, FIRST_RISE, CLOCK_PERIOD, 0.4) == 10


def test_phases_of_unequal_length_fail():
    time, (ph1, ph2, cclk, _) = phase_record(phase_pulses(13), FIRST_RISE + 12.5 * CLOCK_PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.clock_phases(time, ph1, ph2[:-1], cclk, FIRST_RISE, CLOCK_PERIOD, 0.9)


def test_post_prints_the_periods(tmp_path):
    time, vectors = phase_record(phase_pulses(13), FIRST_RISE + 12.5 * CLOCK_PERIOD)
    write_pairs(tmp_path / "phases.txt", time, *vectors)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "clock_periods = 10\n"


RELEASE = FIRST_RISE + CLOCK_PERIOD + 25e-9


def lose_ph1(pulses):
    del pulses["ph1"][6]


def pulse_reset(pulses):
    pulses["rsta"].append((0.03e-3, 0.03e-3 + 26e-9))


@pytest.mark.parametrize("fault, message", [(lose_ph1, "no ph1"), (pulse_reset, "rises again")])
def test_post_fails_on_a_lost_phase_or_a_reset_pulse(tmp_path, fault, message):
    pulses = phase_pulses(13)
    fault(pulses)
    time, vectors = phase_record(pulses, FIRST_RISE + 12.5 * CLOCK_PERIOD)
    write_pairs(tmp_path / "phases.txt", time, *vectors)
    for command in ("power", "sine", "wake"):
        result = run_post(tmp_path, command)
        assert result.returncode != 0
        assert "=" not in result.stdout
        assert message in result.stderr


def test_reset_release_is_found():
    time, (*_, rsta) = phase_record(phase_pulses(13), FIRST_RISE + 12.5 * CLOCK_PERIOD)
    assert measure.reset_release(time, rsta, 0.9) == pytest.approx(RELEASE + 0.25e-9)


@pytest.mark.parametrize("rsta, message", [
    ([(0.0, RELEASE), (0.02e-3, 0.02e-3 + 30e-9)],
     r"rises again 1 times after its release at 0\.0044 ms, first at 0\.0200 ms"),
    ([(0.0, FIRST_RISE + 13 * CLOCK_PERIOD)], "never falls"),
])
def test_reset_raised_after_its_release_or_never_released_fails(rsta, message):
    pulses = dict(phase_pulses(13), rsta=rsta)
    time, (*_, reset) = phase_record(pulses, FIRST_RISE + 12.5 * CLOCK_PERIOD)
    with pytest.raises(measure.MeasureError, match=message):
        measure.reset_release(time, reset, 0.9)


def bad_phase_file(path, fault):
    """A clean record in wrdata form with one fault: a garbled number, a cut-off last row, or ph2 missing."""
    time, vectors = phase_record(phase_pulses(13), FIRST_RISE + 12.5 * CLOCK_PERIOD)
    if fault == "two_vectors":
        vectors = [vectors[0], vectors[2]]
    write_pairs(path, time, *vectors)
    lines = path.read_text().splitlines(keepends=True)
    if fault == "garbled":
        lines[563] = lines[563].replace("e-05", "e#05", 1)
    elif fault == "truncated":
        lines[-1] = lines[-1][:60] + "\n"
    path.write_text("".join(lines))


@pytest.mark.parametrize("fault", ["garbled", "two_vectors", "truncated", None])
def test_post_fails_on_a_bad_phase_file(tmp_path, fault):
    if fault:
        bad_phase_file(tmp_path / "phases.txt", fault)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "phases.txt" in result.stderr
