import math
from pathlib import Path

import numpy as np
import pytest

from cadtrilevel import blocks
from cadtrilevel.blocks import BlocksError

CASES = Path(__file__).parent / "cases" / "blocks"


def test_mim_capacitance_known_answer():
    # 2 fF/um2 over 15.81 um widened by 0.15 um: 2e-15 * 15.96^2
    assert blocks.mim_capacitance(15.81, 15.81, 2e-15, 0.15) == pytest.approx(509.4432e-15, rel=1e-9)
    assert blocks.mim_capacitance(10, 20, 2e-15, 0) == pytest.approx(400e-15, rel=1e-12)


def test_plate_capacitance_sums_only_its_own_plates():
    netlist = (CASES / "integ1_caps.spice").read_text()
    instances = blocks.mim_instances(netlist, "integ1")
    unit = blocks.mim_capacitance(15.81, 15.81, 2.23e-15, 0.245)

    # two units from tpp to bsp, one of them written over a continuation line; the one drawn
    # the other way round and the 30 um capacitor of another cell are not counted
    assert blocks.plate_capacitance(instances, "tpp", "bsp", 2.23e-15, 0.245) == pytest.approx(2 * unit)
    assert blocks.plate_capacitance(instances, "bsp", "tpp", 2.23e-15, 0.245) == pytest.approx(unit)
    assert blocks.plate_capacitance(instances, "vgn", "outp", 2.23e-15, 0.245) == pytest.approx(unit)
    with pytest.raises(BlocksError):
        blocks.plate_capacitance(instances, "tpn", "bsn", 2.23e-15, 0.245)


def test_ota_devices_from_flattened_nets():
    netlist = (CASES / "integ1_caps.spice").read_text()
    assert blocks.ota_devices(netlist, "integ1") == {"x0", "x7"}


def test_missing_subcircuit_refused():
    with pytest.raises(BlocksError):
        blocks.mim_instances((CASES / "integ1_caps.spice").read_text(), "integ2")


def test_noise_split_known_answer():
    text = (CASES / "noise_totals.txt").read_text()
    thermal, flicker, others = blocks.noise_split(text, {"x0", "x7"}, "case")
    assert thermal == pytest.approx(4e-5 ** 2 + 2e-5 ** 2)
    assert flicker == pytest.approx(3e-5 ** 2 + 1e-5 ** 2)
    assert others == pytest.approx(6e-5 ** 2)

    # the same lines with the two groups swapped
    thermal, flicker, others = blocks.noise_split(text, {"x5"}, "case")
    assert thermal == pytest.approx(6e-5 ** 2)
    assert flicker == 0
    assert others == pytest.approx(5e-5 ** 2 + 2.2360679775e-5 ** 2)


def test_noise_split_refuses_garbled_and_empty_output():
    text = (CASES / "noise_totals.txt").read_text().replace("6.0e-05", "nan", 1)
    with pytest.raises(BlocksError):
        blocks.noise_split(text, {"x0"}, "case")
    with pytest.raises(BlocksError):
        blocks.noise_split("band = whole\nonoise_total = 1e-4\n", {"x0"}, "case")


def test_noise_split_counts_resistors():
    # resistors of xdut count, those of the bench and the bias do not
    text = (CASES / "noise_resistors.txt").read_text()
    thermal, flicker, others = blocks.noise_split(text, {"x0", "xota"}, "case")
    assert thermal == pytest.approx(4e-5 ** 2 + 1e-5 ** 2)
    assert flicker == pytest.approx(3e-5 ** 2)
    assert others == pytest.approx(6e-5 ** 2 + 2e-5 ** 2)

    thermal, flicker, others = blocks.noise_split(text, {"xsinp"}, "case")
    assert thermal == pytest.approx(6e-5 ** 2)
    assert flicker == 0
    assert others == pytest.approx(5e-5 ** 2 + 2e-5 ** 2 + 1e-5 ** 2)


def test_noise_split_refuses_a_garbled_resistor():
    text = (CASES / "noise_resistors.txt").read_text().replace("= 2.0e-05", "= garbled", 1)
    with pytest.raises(BlocksError):
        blocks.noise_split(text, {"x0"}, "case")


# SAMPLED NOISE AGAINST ITS FLOOR
def test_floor_known_answer():
    # kT (Cs1 + Cd1) / Cs1^2 on each side, so an unequal Cd1 is not kT/Cs1 + kT/Cd1
    caps = {"cs1p": 2e-12, "cd1p": 1e-12, "cs1n": 2e-12, "cd1n": 2e-12}
    kt = blocks.BOLTZMANN * 300.15
    assert blocks.sampled_floor(caps, 27.0) == pytest.approx(kt * (3e-12 / 4e-24 + 4e-12 / 4e-24), rel=1e-9)


@pytest.mark.parametrize("phase1, switches2, expected", [
    (2e-9, 7e-9, 5e-9 + 7e-9),      # phase 1 below its floor
    (7e-9, 2e-9, 7e-9 + 5e-9),      # phase 2 below its floor
    (7e-9, 6e-9, 7e-9 + 6e-9),      # both above
])
def test_floor_wins_in_either_phase(phase1, switches2, expected):
    ktc, found = blocks.sampled_noise(phase1, switches2, 5e-9, 5e-9)
    assert ktc == pytest.approx(expected)
    assert found["phase1_noise_over_floor"] == pytest.approx(phase1 / 5e-9)
    assert found["phase2_noise_over_floor"] == pytest.approx(switches2 / 5e-9)
    assert found["phase1_floor_v2"] == found["phase2_floor_v2"] == 5e-9


def test_sampled_noise_refuses_a_missing_power():
    with pytest.raises(BlocksError):
        blocks.sampled_noise(math.nan, 1e-9, 5e-9, 5e-9)
    with pytest.raises(BlocksError):
        blocks.sampled_noise(1e-9, 0.0, 5e-9, 5e-9)


def resistor_noise(tmp_path, edit=None):
    """The real noise deck and noise_figures on the resistor stand-in of integ1, without the kit."""
    text = (CASES / "integ1_resistors.spice").read_text()
    if edit:
        assert edit[0] in text
        text = text.replace(*edit)
    netlist = tmp_path / "integ1.spice"
    netlist.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("")
    decks = blocks.Decks(tmp_path / "blocks", header, netlist)
    return decks, text


@pytest.mark.parametrize("cd1p", [2e-12, 1e-12])
def test_resistor_switches_read_kt_over_c(tmp_path, cd1p):
    decks, text = resistor_noise(tmp_path, ("cdp tpp bdp 2p", f"cdp tpp bdp {cd1p * 1e12:g}p"))
    caps = {"cs1p": 2e-12, "cd1p": cd1p, "cs1n": 2e-12, "cd1n": 2e-12}
    values, found = blocks.noise_figures(decks, caps, text, 27.0)
    assert found["phase1_noise_v2"] == pytest.approx(found["phase1_floor_v2"], rel=0.02)
    assert found["phase2_noise_v2"] == pytest.approx(found["phase2_floor_v2"], rel=0.02)
    assert values["ktc1_v2"] == pytest.approx(2 * blocks.sampled_floor(caps, 27.0), rel=0.02)


def test_silent_switches_stop_the_run(tmp_path):
    decks, text = resistor_noise(tmp_path, ("rswitch a m 1k\nbswitch m b i=v(m,b)*(v(gate) > 0.9",
                                            "rswitch a m 1k noisy=0\nbswitch m b i=v(m,b)*(v(gate) > 0.9"))
    caps = {"cs1p": 2e-12, "cd1p": 2e-12, "cs1n": 2e-12, "cd1n": 2e-12}
    with pytest.raises(BlocksError, match="silent|do not make"):
        blocks.noise_figures(decks, caps, text, 27.0)


def test_gain_points_sorted_by_output():
    points = blocks.gain_points((CASES / "gain_points.txt").read_text(), "case")
    outputs = [vout for vout, _ in points]
    assert outputs == sorted(outputs)
    assert points[0] == (-0.599721, 70.1)
    assert points[-1] == (0.599721, 70.2804)
    found = blocks.figures((CASES / "gain_points.txt").read_text())
    assert blocks.figure(found, "ota1_ugf_hz", "case") == pytest.approx(2.3738086557e6)


def test_garbled_ngspice_output_refused():
    text = (CASES / "garbled.txt").read_text()
    with pytest.raises(BlocksError):
        blocks.gain_points(text, "case")
    with pytest.raises(BlocksError):
        blocks.figure(blocks.figures("t_phase1_s          =   failed\n"), "t_phase1_s", "case")
    with pytest.raises(BlocksError):
        blocks.figure(blocks.figures("slew_vps = inf\n"), "slew_vps", "case")


def test_gain_points_need_the_whole_swing():
    lines = [f"gain_point = {0.1 * k:.3f} 70" for k in range(-3, 4)]
    with pytest.raises(BlocksError):
        blocks.gain_points("\n".join(lines), "case")


def test_missing_figure_refused():
    found = blocks.figures("ota1_ugf_hz = 2.37e6\n")
    with pytest.raises(BlocksError):
        blocks.figure(found, "ota2_ugf_hz", "case")


def test_parameter_file_refuses_bad_values():
    assert blocks.format_parameters({"ota1_points": 9.0, "cs1p": 2.3e-12}) == "ota1_points = 9\ncs1p = 2.3e-12\n"
    with pytest.raises(BlocksError):
        blocks.format_parameters({"cs1p": math.nan})
    with pytest.raises(BlocksError):
        blocks.format_parameters({"Cs1p": 1.0})


def test_reference_voltage_from_the_bench():
    text = "vrefp refp_src 0 1.35\nrrefp refp_src refp 10\nvrefn refn_src 0 0.45\n"
    assert blocks.reference_voltage(text) == pytest.approx(0.9)
    with pytest.raises(BlocksError):
        blocks.reference_voltage("vrefp refp_src 0 1.35\n")


def test_simplify_keeps_the_corners_of_a_trapezoid():
    times = np.linspace(0, 10, 1001)
    levels = np.interp(times, [0, 2, 3, 7, 8, 10], [0, 0, 1.8, 1.8, 0, 0])
    kept = blocks.simplify(times, levels, 2e-3)
    assert [times[index] for index in kept] == pytest.approx([0, 2, 3, 7, 8, 10])


def test_recorded_pulse_needs_a_whole_pulse(tmp_path):
    time = blocks.RECORDED_FALL + np.linspace(-5e-9, 45e-9, 501)
    level = np.where((time > blocks.RECORDED_FALL + 2e-9) & (time < blocks.RECORDED_FALL + 9e-9), 1.8, 0.0)
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([time, level]))
    offsets, levels, fall = blocks.recorded_pulse(good)
    assert fall == pytest.approx(9e-9, abs=0.2e-9)

    stuck = tmp_path / "stuck.txt"
    np.savetxt(stuck, np.column_stack([time, np.full_like(time, 1.8)]))
    with pytest.raises(BlocksError):
        blocks.recorded_pulse(stuck)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(BlocksError):
        blocks.recorded_pulse(empty)


def test_mismatch_header_switches_mismatch_and_seed(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = blocks.mismatch_header(header, tmp_path, 2).read_text()
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_PR_SWITCH=0" in text
    assert ".option seed=2" in text and "seed=1" not in text
    header.write_text("* tt\n.param MC_MM_SWITCH=1\n.option seed=1\n")
    with pytest.raises(BlocksError):
        blocks.mismatch_header(header, tmp_path, 2)
