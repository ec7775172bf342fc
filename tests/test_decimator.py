import sys
from pathlib import Path

import numpy as np
import pytest

from cadtrilevel import decimator

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dec_bench  # noqa: E402

MODES = range(4)


def boxcar_cubed(rate):
    box = np.ones(rate, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


# FILTER
@pytest.mark.parametrize("osr", [0, 1])
def test_impulse_response_is_three_boxcars(osr):
    rate = decimator.rate(osr)
    expected = boxcar_cubed(rate)
    response = np.zeros(3 * rate, dtype=np.int64)
    for delay in range(rate):
        codes = np.zeros(5 * rate, dtype=np.int64)
        codes[delay] = 1
        sums = decimator.sinc3_sums(codes, osr)
        taps = np.arange(len(sums)) * rate + rate - 1 - delay
        response[taps[taps < len(response)]] = sums[taps < len(response)]
    assert np.array_equal(response[:len(expected)], expected)
    assert not response[len(expected):].any()


@pytest.mark.parametrize("osr", MODES)
def test_dc_gain_is_rate_cubed(osr):
    rate = decimator.rate(osr)
    for code in (1, -1):
        sums = decimator.sinc3_sums(np.full(6 * rate, code), osr)
        assert np.all(sums[2:] == code * rate ** 3)


def test_wrapping_keeps_a_long_run_exact():
    codes = np.random.default_rng(1).integers(-1, 2, 64 * 256)
    sums = decimator.sinc3_sums(codes, 3)
    exact = np.convolve(codes, boxcar_cubed(256))[255::256][:len(sums)]
    assert np.abs(np.cumsum(np.cumsum(np.cumsum(codes)))).max() > 2 ** 26
    assert np.array_equal(sums, exact)


# SCALING
@pytest.mark.parametrize("osr", MODES)
def test_full_scale_saturates_without_wrapping(osr):
    rate = decimator.rate(osr)
    plus = decimator.simulate(np.ones(6 * rate, dtype=int), osr)
    minus = decimator.simulate(-np.ones(6 * rate, dtype=int), osr)
    assert np.all(plus.word[plus.valid & plus.settled] == 2 ** 23 - 1)
    assert np.all(minus.word[minus.valid & minus.settled] == -2 ** 23)


def test_rate_256_rounds_half_to_even():
    raw = np.array([-5, -3, -1, 0, 1, 2, 3, 5, 7])
    assert list(decimator.scale(raw, 3)) == [-2, -2, 0, 0, 0, 1, 2, 2, 4]


@pytest.mark.parametrize("osr", range(3))
def test_other_rates_shift_left(osr):
    shift = {0: 8, 1: 5, 2: 2}[osr]
    assert list(decimator.scale([-3, 1, 5], osr)) == [-3 << shift, 1 << shift, 5 << shift]


# TIMING
def test_valid_and_settled_timing():
    outputs = decimator.simulate(np.zeros(320, dtype=int), 0)
    assert list(np.flatnonzero(outputs.valid)) == [31, 63, 95, 127, 159, 191, 223, 255, 287, 319]
    assert list(np.flatnonzero(outputs.settled)) == list(range(95, 320))


def test_ready_low_restarts_the_count():
    ready = np.ones(400, dtype=bool)
    ready[100:103] = False
    outputs = decimator.simulate(np.ones(400, dtype=int), 0, ready)
    assert list(np.flatnonzero(outputs.valid)) == [31, 63, 95, 134, 166, 198, 230, 262, 294, 326, 358, 390]
    assert not outputs.settled[100:198].any()
    assert outputs.settled[198:].all()
    assert not outputs.word[100:103].any()


def test_mode_change_clears_the_filter():
    osr = np.where(np.arange(500) < 100, 0, 1)
    outputs = decimator.simulate(np.ones(500, dtype=int), osr)
    assert not outputs.valid[100] and outputs.word[100] == 0
    assert list(np.flatnonzero(outputs.valid[100:]) + 100) == [164, 228, 292, 356, 420, 484]
    assert not outputs.settled[100:292].any() and outputs.settled[292:].all()


# RTL AGAINST THE MODEL
@pytest.fixture
def short_stimulus():
    codes = np.random.default_rng(2).integers(-1, 2, 20 * 32)
    parts = [dec_bench.segment("random_r32", 0, codes)]
    parts += [dec_bench.segment(f"full_scale_r{decimator.rate(osr)}", osr,
                                np.full(4 * decimator.rate(osr), 1)) for osr in MODES]
    stimulus = dec_bench.concatenate(parts)
    _, ready, osr, codes = stimulus
    return stimulus, decimator.simulate(codes, osr, ready)


def test_rtl_matches_the_model(tmp_path, short_stimulus):
    stimulus, outputs = short_stimulus
    dec_bench.write_stimulus(tmp_path / "stimulus.txt", stimulus, outputs)
    assert dec_bench.simulate(str(tmp_path), str(tmp_path / "stimulus.txt")) == []


def test_a_doubled_reference_fails(tmp_path, short_stimulus):
    stimulus, outputs = short_stimulus
    nonzero = np.count_nonzero(outputs.valid & (outputs.word != 0))
    outputs.word = 2 * outputs.word
    dec_bench.write_stimulus(tmp_path / "stimulus.txt", stimulus, outputs)
    failures = dec_bench.simulate(str(tmp_path), str(tmp_path / "stimulus.txt"))
    assert len(failures) == nonzero > 20


def test_a_doubled_output_fails(tmp_path, short_stimulus):
    stimulus, outputs = short_stimulus
    rtl = (ROOT / "rtl/dec.sv").read_text()
    assert rtl.count("word <= saturated;") == 1
    doubled = tmp_path / "dec.sv"
    doubled.write_text(rtl.replace("word <= saturated;", "word <= saturated << 1;"))
    dec_bench.write_stimulus(tmp_path / "stimulus.txt", stimulus, outputs)
    failures = dec_bench.simulate(str(tmp_path), str(tmp_path / "stimulus.txt"), rtl=str(doubled))
    assert len(failures) == np.count_nonzero(outputs.valid & (outputs.word != 0)) > 20
