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
