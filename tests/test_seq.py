import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POWER = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}


def kit_ports():
    spice = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    ports = {}
    for line in spice.read_text().splitlines():
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)", line, re.IGNORECASE)
        if match:
            ports[match.group(1)] = match.group(2).split()
    return ports


@pytest.fixture(scope="module")
def netlist():
    subprocess.run(["make", "-s", "-B", "seq"], cwd=ROOT, check=True)
    lines = (ROOT / "build/spice/seq.spice").read_text().splitlines()
    return [line for line in lines if line.strip() and not line.startswith("*")]


def test_subcircuit_header(netlist):
    assert netlist[0].split() == [".SUBCKT", "seq", "clk", "enable", "run", "rst", "ready", "vddd", "vss"]
    assert netlist[-1].split()[0].upper() == ".ENDS"


def test_instances_follow_the_kit_port_order(netlist):
    ports = kit_ports()
    defined = (ROOT / "build/spice/seq_cells.spice").read_text()
    instances = netlist[1:-1]
    assert instances
    for line in instances:
        fields = line.split()
        assert fields[0].startswith("X"), line
        cell, nets = fields[-1], fields[1:-1]
        assert cell.startswith("sky130_fd_sc_hd__"), line
        assert f".subckt {cell} " in defined
        assert len(nets) == len(ports[cell]), line
        for pin, net in zip(ports[cell], nets):
            if pin in POWER:
                assert net == POWER[pin], f"{line}: {pin} on {net}"
            else:
                assert net not in ("vddd", "vss"), f"{line}: {pin} tied to {net}"


def test_outputs_come_from_flops(netlist):
    ports = kit_ports()
    drivers = {}
    for line in netlist[1:-1]:
        fields = line.split()
        cell, nets = fields[-1], fields[1:-1]
        for pin, net in zip(ports[cell], nets):
            if pin in ("Q", "Q_N"):
                drivers[net] = cell
    for output in ("run", "rst", "ready"):
        assert re.match(r"sky130_fd_sc_hd__df[rs]", drivers.get(output, "")), output


def test_rtl_testbench(tmp_path):
    binary = tmp_path / "seq_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", ROOT / "tests", "-o", binary, ROOT / "rtl/seq.sv", ROOT / "tests/seq_tb.sv"],
                   check=True)
    result = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, check=True)
    lines = result.stdout.strip().splitlines()
    assert re.fullmatch(r"\d+ passed, 0 failed", lines[-1]), result.stdout
    assert not any(line.startswith("FAIL") for line in lines)
