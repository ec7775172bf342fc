import json
import os
import re
import subprocess
import sys
import tempfile

PORTS = ["clk", "enable", "run", "rst", "ready"]
SUPPLIES = ["vddd", "vss"]
POWER = {"VPWR": "vddd", "VPB": "vddd", "VGND": "vss", "VNB": "vss"}
PREFIX = "sky130_fd_sc_hd__"


class NetlistError(Exception):
    pass


def kit_paths():
    kit = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd")
    return (os.path.join(kit, "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"),
            os.path.join(kit, "spice/sky130_fd_sc_hd.spice"))


# KIT CELLS
def kit_cells(spice_text):
    ports, bodies, name = {}, {}, None
    for line in spice_text.splitlines():
        match = re.match(r"\.subckt\s+(\S+)\s+(.*)$", line, re.IGNORECASE)
        if match:
            name = match.group(1)
            ports[name] = match.group(2).split()
            bodies[name] = []
        if name is not None:
            bodies[name].append(line)
            if re.match(r"\.ends", line, re.IGNORECASE):
                name = None
    return ports, {cell: "\n".join(lines) + "\n" for cell, lines in bodies.items()}


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


# NETLIST
def subcircuit(modules, ports):
    module = modules["seq"]
    if sorted(module["ports"]) != sorted(PORTS):
        raise NetlistError(f"ports {sorted(module['ports'])} differ from {sorted(PORTS)}")

    # Port names win over inner names of the same net
    names = {}
    for port in PORTS:
        bits = module["ports"][port]["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {port} is not a single bit")
        names[bits[0]] = port
    for net, entry in sorted(module["netnames"].items()):
        for index, bit in enumerate(entry["bits"]):
            if bit not in names and isinstance(bit, int):
                names[bit] = spice_name(net if len(entry["bits"]) == 1 else f"{net}_{index}")
    if len(set(names.values())) != len(names):
        raise NetlistError("two nets share a name after renaming")

    lines = [f".SUBCKT seq {' '.join(PORTS + SUPPLIES)}"]
    used = set()
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in ports:
            raise NetlistError(f"{instance}: cell {kind} is not in the kit's SPICE")
        used.add(kind)
        nets = []
        for pin in ports[kind]:
            if pin in POWER:
                nets.append(POWER[pin])
                continue
            bits = cell["connections"].get(pin, [])
            if not bits:
                # Open outputs: the clock load cell and the unused side of a tie cell
                direction = modules.get(kind, {}).get("ports", {}).get(pin, {}).get("direction")
                if direction != "output":
                    raise NetlistError(f"{instance}: input {pin} is not connected")
                nets.append(spice_name(f"open_{instance}_{pin}"))
                continue
            if len(bits) != 1 or not isinstance(bits[0], int):
                raise NetlistError(f"{instance}: pin {pin} is tied to a constant or a bus")
            nets.append(names[bits[0]])
        lines.append(f"X{spice_name(instance)} {' '.join(nets)} {kind}")
    lines.append(".ENDS seq")
    return "\n".join(lines) + "\n", sorted(used)


def read_netlist(verilog, liberty):
    with tempfile.TemporaryDirectory(dir="/tmp") as folder:
        output = os.path.join(folder, "seq.json")
        script = (f"read_liberty -lib {liberty}; read_verilog {verilog}; "
                  f"hierarchy -check -top seq; write_json {output}")
        subprocess.run(["yosys", "-q", "-p", script], check=True, env=dict(os.environ, TMPDIR="/tmp"))
        with open(output) as handle:
            return json.load(handle)["modules"]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: routed_spice.py ROUTED_VERILOG OUTPUT_SPICE")
    verilog, output = sys.argv[1:]
    liberty, kit_spice = kit_paths()
    with open(kit_spice) as handle:
        ports, bodies = kit_cells(handle.read())
    try:
        text, used = subcircuit(read_netlist(verilog, liberty), ports)
    except NetlistError as error:
        sys.exit(f"routed_spice: {error}")

    os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
    with open(output, "w") as handle:
        handle.write(f"* sequencer after the stock OpenROAD flow, from {os.path.basename(verilog)}\n\n")
        handle.write(text)
    with open(os.path.splitext(output)[0] + "_cells.spice", "w") as handle:
        handle.write("\n".join(bodies[cell] for cell in used))
    print(f"routed_spice: {len(text.splitlines()) - 2} instances of {len(used)} kit cells in {output}")


if __name__ == "__main__":
    main()
