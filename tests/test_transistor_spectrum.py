import numpy as np
import pytest

from cadtrilevel import transistor_spectrum
from cadtrilevel.measure import MeasureError


def test_wrong_decisions_follow_the_sign_of_each_input():
    codes = np.array([1, 0, -1, 0, 1])
    inputs = np.array([[+0.010, -0.020],
                       [-0.004, -0.030],
                       [-0.030, +0.002],
                       [+0.003, -0.030],
                       [-0.001, -0.020]])
    wrong, sizes = transistor_spectrum.wrong_decisions(codes, inputs)
    assert list(wrong) == [3, 4]
    assert sizes[3] == pytest.approx(0.003)
    assert sizes[4] == pytest.approx(0.001)


def test_wrong_decisions_see_the_second_comparator():
    codes = np.array([0, -1])
    inputs = np.array([[-0.020, +0.005], [-0.020, -0.007]])
    wrong, sizes = transistor_spectrum.wrong_decisions(codes, inputs)
    assert list(wrong) == [0, 1]
    assert list(np.round(sizes * 1e3, 3)) == [5.0, 7.0]


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        transistor_spectrum.transistor_codes(tmp_path)


def test_records_average_as_powers():
    # 80 and 90 dB average to 10 log10(2 / (1e-8 + 1e-9)) = 82.596 dB, not to 85 dB
    results = [type("Result", (), {"sndr_db": value}) for value in (80.0, 90.0)]
    assert transistor_spectrum.as_db(transistor_spectrum.mean_noise(results)) == pytest.approx(82.596, abs=1e-3)
    results.reverse()
    assert transistor_spectrum.as_db(transistor_spectrum.mean_noise(results)) == pytest.approx(82.596, abs=1e-3)


def test_model_phase_follows_the_record_start():
    # A record whose first code is read at t0 took its input half a clock earlier, and the model
    # reaches its first written code 65 clocks after the release.
    period, tone = transistor_spectrum.PERIOD, transistor_spectrum.TONE_HZ
    record = transistor_spectrum.Record(90.0, None, None, 1e-3, 0)
    expected = (90.0 + 360 * tone * (1e-3 - period / 2 - 65 * period)) % 360
    assert transistor_spectrum.model_phase(record) == pytest.approx(expected)
    later = transistor_spectrum.Record(90.0, None, None, 1e-3 + period, 0)
    step = (transistor_spectrum.model_phase(later) - transistor_spectrum.model_phase(record)) % 360
    assert step == pytest.approx(360 * tone * period)


def test_nominal_parameters_zero_the_mismatch(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("vref_v = 0.9\nmim_sigma = 0.001\ncomp1_offset_v = 0.004\ncomp2_offset_v = -0.003\n"
                      "comp_hysteresis_v = 1e-05\n")
    text = transistor_spectrum.nominal_parameters(params, tmp_path).read_text()
    assert text == ("vref_v = 0.9\nmim_sigma = 0\ncomp1_offset_v = 0\ncomp2_offset_v = 0\n"
                    "comp_hysteresis_v = 1e-05\n")


def test_nominal_parameters_need_every_name(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text("mim_sigma = 0.001\ncomp1_offset_v = 0.004\n")
    with pytest.raises(MeasureError, match="comp2_offset_v"):
        transistor_spectrum.nominal_parameters(params, tmp_path)


@pytest.mark.parametrize("text", ["90", "ninety=build/x"])
def test_garbled_record_argument_fails(text):
    with pytest.raises(Exception):
        transistor_spectrum.record_argument(text)


def test_run_without_phases_fails(tmp_path):
    with pytest.raises(MeasureError):
        transistor_spectrum.counted_periods(tmp_path)
