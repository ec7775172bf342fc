import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow_bench  # noqa: E402
from flow_bench import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


# SLACK PER CORNER
def test_worst_setup_and_hold_come_from_different_corners():
    slacks = flow_bench.parse_corners(case("corners_met.rpt"))
    assert flow_bench.worst_slack(slacks, "setup") == pytest.approx(1951.9348, abs=1e-6)
    assert flow_bench.worst_slack(slacks, "hold") == pytest.approx(0.2531, abs=1e-6)


def test_negative_slack_keeps_its_sign_in_the_other_order():
    slacks = flow_bench.parse_corners(case("corners_missed.rpt"))
    assert flow_bench.worst_slack(slacks, "setup") == pytest.approx(-3.125, abs=1e-6)
    assert flow_bench.worst_slack(slacks, "hold") == pytest.approx(-0.042, abs=1e-6)


@pytest.mark.parametrize("name, words", [
    ("corners_garbled.rpt", "unparsed"),
    ("corners_no_fast_hold.rpt", "fast hold"),
    ("corners_untimed.rpt", "no path"),
])
def test_bad_corner_reports_are_refused(name, words):
    with pytest.raises(ReportError, match=words):
        flow_bench.parse_corners(case(name))


# ROUTING DRC AND ANTENNAS
def test_the_last_pass_counts():
    assert flow_bench.parse_route_log(case("route_clean.log")) == {"drc": 0, "antenna_nets": 0}
    assert flow_bench.parse_route_log(case("route_dirty.log")) == {"drc": 3, "antenna_nets": 1}


def test_drc_report_entries_are_counted():
    assert flow_bench.count_drc_report(case("route_drc.rpt")) == 3
    assert flow_bench.count_drc_report("") == 0


def test_garbled_route_log_is_refused():
    with pytest.raises(ReportError, match="unparsed"):
        flow_bench.parse_route_log(case("route_garbled.log"))


def test_route_log_without_antenna_check_is_refused():
    with pytest.raises(ReportError, match="antenna_nets"):
        flow_bench.parse_route_log(case("route_no_antenna.log"))


# DERATE
def test_derate_must_be_early_and_late():
    flow_bench.check_derate(case("derated.sdc"))
    with pytest.raises(ReportError, match="early"):
        flow_bench.check_derate(case("late_only.sdc"))


# ONE DESIGN
def design_folder(root, design="seq", corners="corners_missed.rpt", drc_report="route_drc.rpt",
                  route_log="route_dirty.log", skip=None):
    reports = root / "reports/sky130hd" / design / "base"
    logs = root / "logs/sky130hd" / design / "base"
    results = root / "results/sky130hd" / design / "base"
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    files = {
        results / "6_final.sdc": "derated.sdc",
        reports / "6_corners.rpt": corners,
        logs / "5_2_route.log": route_log,
        reports / "5_route_drc.rpt": drc_report,
        reports / "drt_antennas.log": None,
        reports / "6_drc_count.rpt": "drc_count.rpt",
    }
    for path, source in files.items():
        if path.name == skip:
            continue
        if source:
            shutil.copy(CASES / source, path)
        else:
            path.write_text("")
    return root


def test_figures_of_a_known_run(tmp_path):
    values = flow_bench.figures(str(design_folder(tmp_path)), "seq")
    assert values["setup_slack_ns"] == pytest.approx(-3.125, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(-0.042, abs=1e-6)
    assert values["violations"] == 4
    assert values["klayout_drc_violations"] == 2


def test_drc_report_that_disagrees_with_the_log_is_refused(tmp_path):
    with pytest.raises(ReportError, match="report lists 3"):
        flow_bench.figures(str(design_folder(tmp_path, route_log="route_clean.log")), "seq")


def test_garbled_klayout_count_is_refused(tmp_path):
    folder = design_folder(tmp_path)
    (folder / "reports/sky130hd/seq/base/6_drc_count.rpt").write_text("grep: no such file\n")
    with pytest.raises(ReportError, match="KLayout"):
        flow_bench.figures(str(folder), "seq")


REPORTS = ["6_corners.rpt", "5_route_drc.rpt", "drt_antennas.log", "6_final.sdc", "6_drc_count.rpt",
           "5_2_route.log"]


@pytest.mark.parametrize("name", REPORTS)
def test_missing_report_is_refused(tmp_path, name):
    with pytest.raises(ReportError, match="missing report"):
        flow_bench.figures(str(design_folder(tmp_path, skip=name)), "seq")


# BOTH DESIGNS
def run_folder(tmp_path, seq=None, dec=None):
    design_folder(tmp_path, "seq", **(seq or {}))
    design_folder(tmp_path, "dec", **(dec or {}))
    return str(tmp_path)


@pytest.mark.parametrize("seq_corners, dec_corners", [
    ("corners_missed.rpt", "corners_dec.rpt"),
    ("corners_dec.rpt", "corners_missed.rpt"),
])
def test_worst_slack_is_taken_over_both_designs(tmp_path, seq_corners, dec_corners):
    values = flow_bench.all_figures(run_folder(tmp_path, {"corners": seq_corners}, {"corners": dec_corners}))
    assert values["setup_slack_ns"] == pytest.approx(-3.125, abs=1e-6)
    assert values["hold_slack_ns"] == pytest.approx(-0.087, abs=1e-6)
    expected = {"corners_missed.rpt": (-3.125, -0.042), "corners_dec.rpt": (1890.25, -0.087)}
    for design, corners in (("seq", seq_corners), ("dec", dec_corners)):
        assert values[f"{design}_setup_slack_ns"] == pytest.approx(expected[corners][0], abs=1e-6)
        assert values[f"{design}_hold_slack_ns"] == pytest.approx(expected[corners][1], abs=1e-6)


@pytest.mark.parametrize("dirty", ["seq", "dec"])
def test_violations_of_either_design_count(tmp_path, dirty):
    clean = {"route_log": "route_clean.log", "drc_report": None}
    folders = {"seq": clean, "dec": clean, dirty: {}}
    values = flow_bench.all_figures(run_folder(tmp_path, folders["seq"], folders["dec"]))
    assert values["violations"] == 4
    assert values[f"{dirty}_violations"] == 4
    assert values["drc_violations"] == 3
    assert values["antenna_violations"] == 1


def test_violations_of_both_designs_add_up(tmp_path):
    values = flow_bench.all_figures(run_folder(tmp_path))
    assert values["violations"] == 8
    assert values["klayout_drc_violations"] == 4


@pytest.mark.parametrize("name", REPORTS)
def test_missing_dec_report_is_refused(tmp_path, name):
    with pytest.raises(ReportError, match="^dec: missing report .*/dec/base/"):
        flow_bench.all_figures(run_folder(tmp_path, dec={"skip": name}))


def test_run_without_dec_is_refused(tmp_path):
    design_folder(tmp_path, "seq")
    with pytest.raises(ReportError, match="^dec: missing report"):
        flow_bench.all_figures(str(tmp_path))


def test_unreadable_report_is_refused(tmp_path):
    folder = run_folder(tmp_path)
    (tmp_path / "reports/sky130hd/dec/base/6_corners.rpt").write_bytes(b"slow setup \xff\xfe\n")
    with pytest.raises(ReportError, match="^dec: unreadable report"):
        flow_bench.all_figures(folder)


# BENCH OUTPUT
def run_bench(monkeypatch, capsys, folder):
    monkeypatch.setattr(flow_bench, "WORK", folder)
    monkeypatch.setattr(flow_bench.subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, 0))
    code = 0
    try:
        flow_bench.main()
    except SystemExit as stop:
        code = stop.code
    output = capsys.readouterr().out
    return code, dict(line.split(" = ") for line in output.splitlines())


def test_bench_prints_the_worst_and_each_design(tmp_path, monkeypatch, capsys):
    code, printed = run_bench(monkeypatch, capsys, run_folder(tmp_path, dec={"corners": "corners_dec.rpt"}))
    assert code == 0
    assert printed["setup_slack_ns"] == "-3.1250"
    assert printed["hold_slack_ns"] == "-0.0870"
    assert printed["violations"] == "8"
    assert printed["seq_hold_slack_ns"] == "-0.0420"
    assert printed["dec_setup_slack_ns"] == "1890.2500"
    assert printed["dec_violations"] == "4"
    assert "cpu_s" in printed


def test_bench_prints_no_figure_without_a_dec_report(tmp_path, monkeypatch, capsys):
    code, printed = run_bench(monkeypatch, capsys, run_folder(tmp_path, dec={"skip": "6_corners.rpt"}))
    assert code and "dec: missing report" in str(code)
    assert printed == {}


# FLOW SCRIPT
def test_flow_script_stops_before_the_flow_without_dec(tmp_path):
    shutil.copytree(ROOT / "flow", tmp_path / "flow")
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl/seq.sv", tmp_path / "rtl")
    work = tmp_path / "work"
    work.mkdir()
    (work / "kept").write_text("")
    environment = {"PATH": "/usr/bin:/bin", "FLOW_WORK": str(work), "FLOW_HOME": str(tmp_path / "none")}
    result = subprocess.run([str(tmp_path / "flow/run_flow.sh")], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing rtl/dec.sv" in result.stderr
    assert (work / "kept").exists()


# ROUTED NETLIST
def convert(tmp_path, name):
    output = tmp_path / "seq_routed.spice"
    result = subprocess.run([sys.executable, str(ROOT / "flow/routed_spice.py"), str(CASES / name), str(output)],
                            capture_output=True, text=True)
    return result, output


def test_routed_netlist_keeps_the_synthesised_ports(tmp_path):
    result, output = convert(tmp_path, "routed_small.v")
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in output.read_text().splitlines() if line and not line.startswith("*")]
    assert lines[0] == [".SUBCKT", "seq", "clk", "enable", "run", "rst", "ready", "vddd", "vss"]
    assert lines[-1] == [".ENDS", "seq"]
    instances = {line[0]: line[1:] for line in lines[1:-1]}
    assert instances["Xstate__DFF_PN0_"] == ["clk", "one", "net1", "vss", "vss", "vddd", "vddd", "state_q",
                                            "sky130_fd_sc_hd__dfrtp_1"]
    assert instances["Xoutput2"] == ["state_q", "vss", "vss", "vddd", "vddd", "rst", "sky130_fd_sc_hd__inv_1"]
    assert instances["Xtie"][-2:] == ["open_tie_LO", "sky130_fd_sc_hd__conb_1"]
    cells = (tmp_path / "seq_routed_cells.spice").read_text()
    assert cells.count(".subckt ") == 5


@pytest.mark.parametrize("name, words", [
    ("routed_open_input.v", "input A is not connected"),
    ("routed_renamed_port.v", "ports"),
])
def test_bad_routed_netlists_are_refused(tmp_path, name, words):
    result, output = convert(tmp_path, name)
    assert result.returncode != 0
    assert words in result.stderr
    assert not output.exists()
