import numpy as np
import pytest

from cadtrilevel.settle import crossing_time, settled_time, wake_times


def test_crossing_time_interpolates_the_rising_edge():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing_time(times, values, 0.25) == pytest.approx(1.25)


def test_crossing_time_ignores_a_falling_edge():
    times = np.arange(6.0)
    values = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert crossing_time(times, values, 0.5) == pytest.approx(3.5)


def test_crossing_time_without_an_edge_fails():
    with pytest.raises(ValueError):
        crossing_time(np.arange(4.0), np.zeros(4), 0.5)


def test_settled_time_takes_the_last_excursion():
    times = np.arange(10.0)
    values = np.array([0.0, 0.5, 0.98, 1.02, 0.9, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert settled_time(times, values, 0.05) == 5.0


def test_settled_time_fails_when_the_record_ends_unsettled():
    times = np.arange(6.0)
    values = np.array([0.0, 0.2, 0.4, 0.6, 0.8, 1.0])
    with pytest.raises(ValueError):
        settled_time(times, values, 0.01)


def _wake_record(t_ready, t_cm1, t_tail, period=1.0):
    times = np.arange(0.0, 40.0, 0.01)
    step = lambda t0: (times > t0).astype(float)
    return {
        "time": times,
        "vdda": np.full_like(times, 1.8),
        "enable": 1.8 * step(2.0),
        "ready": 1.8 * step(t_ready),
        "x1p": 0.9 + 0.2 * (1 - step(t_cm1)),
        "x1n": 0.9 + 0.2 * (1 - step(t_cm1)),
        "x2p": np.full_like(times, 0.9),
        "x2n": np.full_like(times, 0.9),
        "vg1p": np.full_like(times, 0.45),
        "vg1n": np.full_like(times, 0.45),
        "vbp": 1.8 - 0.6 * step(t_tail),
    }


def test_wake_times_known_answer():
    ready, settled = wake_times(_wake_record(t_ready=12.005, t_cm1=9.5, t_tail=6.5), 0.0, 1.0)
    assert ready == pytest.approx(10.0, abs=0.001)
    assert settled == pytest.approx(7.995, abs=0.001)


def test_wake_times_picks_the_later_signal_in_both_orders():
    _, first = wake_times(_wake_record(12.005, t_cm1=9.5, t_tail=6.5), 0.0, 1.0)
    _, second = wake_times(_wake_record(12.005, t_cm1=6.5, t_tail=9.5), 0.0, 1.0)
    assert first == pytest.approx(second)
    assert first == pytest.approx(7.995, abs=0.001)


def test_wake_times_without_ready_fails():
    record = _wake_record(t_ready=99.0, t_cm1=5.5, t_tail=5.5)
    with pytest.raises(ValueError):
        wake_times(record, 0.0, 1.0)
