import importlib.util
import shutil
import subprocess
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


def test_figures_of_a_command_bench_are_read_from_its_log(tmp_path):
    (tmp_path / "command.log").write_text("windows = 3\nerror_pct_fs = 0.0242\nagreement_pct_fs = -0.0141\n")
    figures = sweep.figures_of(tmp_path)
    assert figures["error_pct_fs"] == 0.0242
    assert figures["agreement_pct_fs"] == -0.0141


def test_a_missing_run_log_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        sweep.figures_of(tmp_path)


def test_a_log_with_no_figure_fails(tmp_path):
    (tmp_path / "run.log").write_text("Error: no such vector\nerror_pct_fs = nan-ish\n")
    with pytest.raises(RuntimeError, match="no figure"):
        sweep.figures_of(tmp_path)


def test_non_finite_figures_are_not_figures(tmp_path):
    (tmp_path / "run.log").write_text("vos_mv = nan\nmonotonic = inf\n")
    with pytest.raises(RuntimeError, match="no figure"):
        sweep.figures_of(tmp_path)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        sweep.figures_of(tmp_path / "tt_sample_1")


# RUN FOLDERS
CASES = Path(__file__).parent / "cases" / "sweep"


def test_run_names_follow_signoff():
    assert sweep.run_names("ss_cold") == ["ss_cold"]
    assert sweep.run_names("tt", {"dc_fs": ["-0.5", "0.5"]}) == ["tt_dc_fs_-0.5", "tt_dc_fs_0.5"]
    assert sweep.run_names("tt", {"max_step_ns": ["0.02"], "transfer": ["1"]}, 2) == [
        "tt_max_step_ns_0.02_transfer_1.0_sample_1", "tt_max_step_ns_0.02_transfer_1.0_sample_2"]


def test_samples_sort_by_number():
    names = ["tt_sample_10", "tt_sample_2", "tt", "tt_sample_1"]
    assert sorted(names, key=sweep.natural_key) == ["tt", "tt_sample_1", "tt_sample_2", "tt_sample_10"]


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """Stands in for `signoff sim`: copies a case's run folders into --out and prints its stdout."""
    calls = []

    def use(case, exit_code):
        def run(command, **_):
            calls.append(command)
            out = Path(command[command.index("--out") + 1])
            shutil.copytree(CASES / case / "spec", out / "spec", dirs_exist_ok=True)
            stdout = (CASES / case / "stdout.txt").read_text()
            return subprocess.CompletedProcess(command, exit_code, stdout, "")
        monkeypatch.setattr(sweep.subprocess, "run", run)
        return calls

    monkeypatch.setattr(sweep, "ROOT", tmp_path)
    (tmp_path / "doc").mkdir()
    return use


def test_rows_that_missed_leave_a_measured_run_good(fake_signoff, tmp_path):
    fake_signoff("dc_crossing", 1)
    outcome = sweep.simulate("scripts/crossings.toml", "dc", "ff_hot_lowv", tmp_path / "out",
                             {"dc_fs": ["-0.5", "0.5"]})
    assert outcome.exit_code == 1
    assert [run.name for run in outcome.runs] == ["ff_hot_lowv_dc_fs_-0.5", "ff_hot_lowv_dc_fs_0.5"]
    assert all(not run.problem for run in outcome.runs)
    assert outcome.runs[0].figures == {"x1_peak_v": 1.098205, "cpu_s": 541.08, "mean_fs": -0.499879,
                                       "error_pct_fs": 0.0121}
    assert [name for name, _ in outcome.rows] == ["dc_mean", "model_agreement"]
    assert outcome.rows[1][1].startswith("missed")
    assert outcome.netlist == "Extracted integ1, schematic of the rest"


def test_a_post_script_with_no_figure_fails_its_run(fake_signoff, tmp_path):
    fake_signoff("dc_post_failed", 1)
    outcome = sweep.simulate("scripts/crossings.toml", "dc", "ss_cold_rclow", tmp_path / "out",
                             {"dc_fs": ["-0.5", "0.5"]})
    failed, good = outcome.runs
    assert "DP and DN both high" in failed.problem
    assert not good.problem and good.figures["error_pct_fs"] == 0.0182


def test_a_run_with_no_folder_fails(fake_signoff, tmp_path):
    fake_signoff("wake_missing", 1)
    outcome = sweep.simulate("scripts/crossings.toml", "wake", "ff_hot_rchigh", tmp_path / "out",
                             {"enable_phase": ["0.48", "0.52"]})
    good, missing = outcome.runs
    assert not good.problem and good.figures["settle_margin_us"] == -3.885
    assert missing.name == "ff_hot_rchigh_enable_phase_0.52"
    assert "missing" in missing.problem
    assert str(tmp_path) not in missing.problem


def test_crossings_record_figures_and_verdicts_apart(fake_signoff, tmp_path, monkeypatch):
    fake_signoff("dc_crossing", 1)
    monkeypatch.setattr(sweep, "crossings_plan", lambda: [("dc", "ff_hot_lowv", {"dc_fs": ["-0.5", "0.5"]})])
    assert sweep.crossings() == 0
    text = (tmp_path / "doc" / "crossings.md").read_text()
    assert "run failed" not in text
    assert "| dc | ff_hot_lowv | ff_hot_lowv_dc_fs_-0.5 | x1_peak_v 1.09821, mean_fs -0.499879, error_pct_fs 0.0121 |" in text
    verdicts = text.split("Rows that `signoff sim` judged")[1]
    assert "| dc | ff_hot_lowv | model_agreement | missed on the schematic:" in verdicts


def test_crossings_write_down_a_missing_run(fake_signoff, tmp_path, monkeypatch):
    fake_signoff("wake_missing", 1)
    monkeypatch.setattr(sweep, "crossings_plan", lambda: [("wake", "ff_hot_rchigh", {"enable_phase": ["0.48", "0.52"]})])
    assert sweep.crossings() == 1
    text = (tmp_path / "doc" / "crossings.md").read_text()
    assert "| wake | ff_hot_rchigh | ff_hot_rchigh_enable_phase_0.52 | run failed: " in text


def test_comp_offset_takes_monotonic_samples_only(fake_signoff, tmp_path, monkeypatch, capsys):
    calls = fake_signoff("comp_offset", 0)
    monkeypatch.setattr(sweep, "OFFSET_SAMPLES", 4)
    assert sweep.comp_offset() == 3
    assert calls[0][-4:] == ["--samples", "4", "-j", "2"]
    text = (tmp_path / "doc" / "comp_offset.md").read_text()
    offsets = [-5.485839844, 5.4125976562]
    mean = sum(offsets) / 2
    sigma = (sum((value - mean) ** 2 for value in offsets)) ** 0.5
    assert f"| 2 | {mean:.3f} | {sigma:.3f} | {abs(mean) + 3 * sigma:.3f} | 15 | 5.33 |" in text
    assert "(schematic of comp)" in text
    assert "| 1 | -5.4858 | yes | 5.47 |" in text
    assert "| 2 | not measured | 0.0 | |" in text
    assert "| 3 | run failed: " in text and "holds no figure" in text
    assert "| 4 | run failed: " in text
    assert "| 10 | 5.4126 | yes | 5.20 |" in text
    printed = capsys.readouterr().out
    assert printed.count("    sample ") == 5
