import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402


# SWEEP OF SEEDS AND OFFSETS
def test_sweep_holds_enough_runs():
    jobs = model_bench.sweep_jobs()
    assert len(jobs) >= model_bench.MIN_RUNS == 192
    assert len(set(jobs)) == len(jobs)


def test_every_offset_gets_every_seed():
    jobs = model_bench.sweep_jobs()
    offsets = {offset for _, offset in jobs}
    assert offsets == {None, 6e-3, -6e-3}
    for offset in offsets:
        assert sorted(seed for seed, other in jobs if other == offset) == list(range(1, 65))


def test_a_short_sweep_is_refused(monkeypatch):
    monkeypatch.setattr(model_bench, "SEEDS", range(1, 17))
    assert len(model_bench.sweep_jobs()) == 48
    monkeypatch.setattr(model_bench, "tone_run", lambda *args, **kwargs: ({"integ1_offset_v": 0.0}, None))
    try:
        model_bench.sndr_sweep(None, ".", None)
    except model_bench.MeasureError as error:
        assert "fewer than 192" in str(error)
    else:
        raise AssertionError("a sweep of 48 runs was accepted")


# WORDS
def test_sinc3_droop_at_one_kilohertz():
    assert abs(model_bench.droop_db(1000.0, 32) - -0.67) < 0.005
    assert abs(model_bench.droop_db(1000.0, 128) - -11.8) < 0.05


def test_settled_words_of_a_constant_code_are_its_full_scale():
    words = model_bench.settled_words([1] * (128 * 6), model_bench.DC_OSR)
    assert len(words) == 4
    assert set(words) == {2 ** 23 - 1}
