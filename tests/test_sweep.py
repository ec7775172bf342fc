import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sweep", ROOT / "scripts/sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)


def test_figures_are_read_from_the_run_log(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: dc\nerror_pct_fs = -0.1234\nx1_peak_v = 1.05 at= 1.1e-04\n"
                                      "idda_na = 1.51 from= 1.0e-05 to= 4.1e-05\ncpu_s = 201.5\n")
    assert sweep.figures_of(tmp_path) == {"error_pct_fs": -0.1234, "x1_peak_v": 1.05, "idda_na": 1.51, "cpu_s": 201.5}


def test_a_missing_run_log_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        sweep.figures_of(tmp_path)


def test_a_log_with_no_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("Error: no such vector\nerror_pct_fs = nan-ish\n")
    with pytest.raises(RuntimeError, match="no figure"):
        sweep.figures_of(tmp_path)
