import numpy as np
import pytest

from cadtrilevel import loop, ntf


def test_pure_second_order_ntf_gives_two_and_one():
    pure = ntf.Ntf(np.ones(2), np.zeros(2))
    assert ntf.ciff_coefficients(pure) == (2.0, 1.0)


def test_coefficients_rebuild_the_denominator():
    a1, a2 = 0.3, 0.1
    rebuilt = ntf.ciff_coefficients(ntf.ntf_from_coefficients(a1, a2))
    assert rebuilt == pytest.approx((a1, a2), abs=1e-12)


def test_nonzero_dc_zeros_are_refused():
    with pytest.raises(ValueError):
        ntf.ciff_coefficients(ntf.Ntf(np.array([1.0, 0.9]), np.zeros(2)))


def test_gain_of_one_and_a_half():
    design = ntf.synthesize(gain=1.5)
    a1, a2 = ntf.ciff_coefficients(design)
    assert design.peak_gain() == pytest.approx(1.5, abs=1e-9)
    assert abs(design.response(0.5)) == pytest.approx(1.5, abs=1e-9)
    assert a1 == pytest.approx(0.781, abs=0.002)
    assert a2 == pytest.approx(0.229, abs=0.002)
    pole = design.poles[np.argmax(design.poles.imag)]
    assert pole.real == pytest.approx(0.609, abs=0.002)
    assert pole.imag == pytest.approx(0.276, abs=0.002)


def test_poles_are_flat_at_nyquist():
    design = ntf.synthesize(gain=1.5)
    step = 1e-3
    power = lambda f: abs(design.response(f)) ** 2
    curvature = (power(0.5 - step) - 2 * power(0.5) + power(0.5 + step)) / step ** 2
    assert abs(curvature) < 1e-3


@pytest.mark.parametrize("gain", [1.3, 1.5, 2.0])
def test_gain_is_hit_for_either_placement(gain):
    for placement in ntf.PLACEMENTS:
        assert ntf.synthesize(gain=gain, placement=placement).peak_gain() == pytest.approx(gain, abs=1e-9)


def test_summing_weights():
    weights = ntf.summing_weights(0.78, 0.23)
    assert weights == pytest.approx({"u": 1.0, "x1": 1.56, "x2": 0.92, "threshold": 0.5})


def test_unit_counts_hold_the_ratios():
    weights = {"u": 1.0, "x1": 1.5621, "x2": 0.9151, "threshold": 0.5}
    counts = ntf.unit_counts(weights, tolerance=0.02)
    scale = 0.5 / counts["threshold"]
    for name, weight in weights.items():
        assert counts[name] * scale == pytest.approx(weight, rel=0.02)


def test_in_band_ntf_at_one_kilohertz():
    design = ntf.synthesize(gain=1.5)
    assert 20 * np.log10(abs(design.response(1000 / 256000))) == pytest.approx(-51.6, abs=0.5)


def test_ideal_loop_sqnr():
    a1, a2 = ntf.ciff_coefficients(ntf.synthesize())
    codes, x1, x2 = loop.simulate(loop.tone(-3.0, 1000.0), a1, a2)
    assert set(np.unique(codes)) <= {-1, 0, 1}
    assert 86 < loop.sqnr_db(codes, 1000.0) < 96
    assert np.max(np.abs(x1)) < 0.6
    assert np.max(np.abs(x2)) < 0.6


def test_loop_follows_its_equations():
    codes, x1, x2 = loop.simulate([0.3, 0.3, 0.3], a1=0.8, a2=0.2, k1=0.5, k2=0.5)
    assert list(codes) == [0, 1, 0]
    assert x1 == pytest.approx([0.0, 0.15, -0.2])
    assert x2 == pytest.approx([0.0, 0.0, 0.075])
