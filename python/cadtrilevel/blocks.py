import math
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "blocks"
TOP_BENCH = ROOT / "benches" / "top_bench.inc"

BOLTZMANN = 1.380649e-23
SEEDS = (1, 2)
JOBS = 1                # one worker beside the main thread, so two decks at most
MIM = "sky130_fd_pr__cap_mim_m3_1"
REFERENCE_UNIT_UM = 15.81   # square 0.5 pF plate of benches/blocks/kit.sp
OTA_NET = "xota_"

# The clock generator deck starts CLK at 0.2 us with 2 ns edges and a 1.951 us high time, and
# its cclk is recorded at the CLK fall that ends the second phase 1 after run rises.
CLOCK_PERIOD = 3.90625e-6
RECORDED_FALL = 0.2e-6 + 2e-9 + 1.951e-6 + 2 * CLOCK_PERIOD
RECORD_SPAN = 40e-9
HYSTERESIS_FIRST = 2.5e-6
FINE_PERIOD = 0.32e-9
PULSE_TOLERANCE = 2e-3

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.#]*)\s*=\s*(\S+)")
POINT = re.compile(r"^gain_point = (\S+) (\S+)\s*$")
NOISE = re.compile(r"^onoise_total\.m\.xdut\.(.+?)\.(msky130\w*)(?:\.(\w+))?\s*=\s*(\S+)\s*$")
RESISTOR_NOISE = re.compile(r"^onoise_total_r\.xdut\.(.+?)(?:_(1overf|thermal))?\s*=\s*(\S+)\s*$")
TOKEN = re.compile(r"\$(?:SIGNOFF_\w+|PARAMS|CCLK|ROOT)\b")
FAILURE = re.compile(r"error|failed|aborted|singular|timestep too small|no convergence|transient op", re.IGNORECASE)
STEPPING = re.compile(r"gmin stepping failed|source stepping failed", re.IGNORECASE)


class BlocksError(Exception):
    pass


# PARSING

def number(text, name):
    try:
        value = float(text)
    except ValueError:
        raise BlocksError(f"{name}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise BlocksError(f"{name} is not finite ({text})")
    return value


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and not match.group(1).startswith("onoise") and not match.group(1).startswith("inoise"):
            found[match.group(1)] = match.group(2)
    return found


def figure(found, name, deck):
    if name not in found:
        raise BlocksError(f"{deck} printed no {name}")
    return number(found[name], f"{deck}: {name}")


def gain_points(log, deck):
    points = []
    for line in log.splitlines():
        if line.startswith("gain_point"):
            match = POINT.match(line)
            if not match:
                raise BlocksError(f"{deck}: unreadable line '{line}'")
            points.append((number(match.group(1), f"{deck} output"), number(match.group(2), f"{deck} gain")))
    if len(points) < 7:
        raise BlocksError(f"{deck} printed {len(points)} gain points, at least 7 are needed")
    points.sort()
    outputs = [vout for vout, _ in points]
    if outputs[0] > -0.5 or outputs[-1] < 0.5:
        raise BlocksError(f"{deck}: the outputs span {outputs[0]:.3f} to {outputs[-1]:.3f} V, short of -0.5 to +0.5 V")
    return points


def join_lines(text):
    return re.sub(r"\n\+", " ", text)


def subckt_body(netlist, name):
    lines = join_lines(netlist).splitlines()
    body, inside = [], False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or body:
                break
            inside = True
            continue
        if inside and head == ".ends":
            return body
        if inside:
            body.append(words)
    if not body:
        raise BlocksError(f"no subcircuit {name} in the netlist")
    return body


def mim_instances(netlist, cell):
    """Top plate, bottom plate, w and l (um) of every MIM capacitor of one subcircuit."""
    found = []
    for words in subckt_body(netlist, cell):
        if words[0][0].lower() != "x" or MIM not in [word.lower() for word in words]:
            continue
        model = [word.lower() for word in words].index(MIM)
        nodes = [word.lower() for word in words[1:model]]
        options = dict(word.lower().split("=", 1) for word in words[model + 1:] if "=" in word)
        if len(nodes) != 2 or "w" not in options or "l" not in options:
            raise BlocksError(f"{cell}: unreadable capacitor {' '.join(words)}")
        found.append((nodes[0], nodes[1], number(options["w"], "w"), number(options["l"], "l")))
    return found


def mim_capacitance(width, length, area, delta):
    """cap_mim_m3_1 in F: area in F/um2 over the drawn size widened by the kit's offset (um)."""
    return area * (width + delta) * (length + delta)


def plate_capacitance(instances, top, bottom, area, delta):
    """Sum of the capacitors from top to bottom, with the top plate as the first terminal."""
    total = sum(mim_capacitance(width, length, area, delta)
                for first, second, width, length in instances if (first, second) == (top, bottom))
    if total <= 0:
        raise BlocksError(f"no capacitor from {top} to {bottom}")
    return total


def ota_devices(netlist, cell):
    """Instances of the cell that belong to its OTA: xota itself in the schematic, and in the
    extracted netlist every device with a terminal on a flattened OTA net (xota_...)."""
    devices = set()
    for words in subckt_body(netlist, cell):
        name = words[0].lower()
        if name == "xota" or (name[0] == "x" and any(word.lower().startswith(OTA_NET) for word in words[1:5])):
            devices.add(name)
    if not devices:
        raise BlocksError(f"{cell}: no device on an OTA net")
    return devices


def noise_split(log, ota, deck):
    """Noise power (V2) of the OTA devices, without and with only their flicker generators, and
    of the other devices of xdut, from the integrated .noise totals of one band."""
    ota_thermal = ota_flicker = others = 0.0
    devices = 0
    for line in log.splitlines():
        match = NOISE.match(line)
        if match:
            path, _, generator, value = match.groups()
        else:
            # ngspice names a resistor onoise_total_r.xdut.PATH with _thermal and _1overf parts
            match = RESISTOR_NOISE.match(line)
            if not match:
                continue
            path, generator, value = match.groups()
            generator = {"1overf": "1overf", "thermal": "id"}.get(generator)
        instance = path.split(".")[0]
        power = number(value, f"{deck}: noise of {instance}") ** 2
        if generator is None:
            devices += 1
            if instance not in ota:
                others += power
        elif instance in ota:
            if generator == "1overf":
                ota_flicker += power
            else:
                ota_thermal += power
    if devices == 0:
        raise BlocksError(f"{deck} printed no device noise")
    return ota_thermal, ota_flicker, others


def noise_bands(log, deck):
    marks = [index for index, line in enumerate(log.splitlines()) if line.startswith("band = ")]
    lines = log.splitlines()
    if len(marks) != 2 or lines[marks[0]] != "band = whole" or lines[marks[1]] != "band = signal":
        raise BlocksError(f"{deck}: the whole and signal bands were not both printed")
    return "\n".join(lines[marks[0]:marks[1]]), "\n".join(lines[marks[1]:])


def reference_voltage(text):
    # vref_v is the one value that no block deck gives: it is REFP - REFN of the bench
    # reference in benches/top_bench.inc, which every top-level testbench uses.
    levels = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in ("vrefp", "vrefn") and words[2] == "0":
            levels[words[0]] = number(words[3], words[0])
    if set(levels) != {"vrefp", "vrefn"}:
        raise BlocksError("the bench reference sources vrefp and vrefn were not found")
    return levels["vrefp"] - levels["vrefn"]


def recorded_pulse(path):
    """The cclk samples written by the clock generator deck around the recorded CLK fall."""
    if not path.is_file() or path.stat().st_size == 0:
        raise BlocksError(f"{path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BlocksError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 10:
        raise BlocksError(f"{path} holds no cclk waveform")
    time, level = data[:, 0], data[:, 1]
    rising = np.concatenate(([True], np.diff(time) > 0))
    time, level = time[rising], level[rising]
    window = (time >= RECORDED_FALL - 1e-9) & (time <= RECORDED_FALL + RECORD_SPAN)
    offsets, levels = time[window] - RECORDED_FALL, level[window]
    high = levels > 0.5 * np.max(level)
    if window.sum() < 20 or not high.any() or high[0] or high[-1]:
        raise BlocksError(f"{path}: no whole cclk pulse within {RECORD_SPAN * 1e9:.0f} ns of the CLK fall")
    return offsets, levels, float(offsets[high][-1])


def simplify(times, levels, tolerance):
    """Indices of the samples that keep a piecewise-linear waveform within tolerance of the
    original (Ramer-Douglas-Peucker), so a PWL copy carries few breakpoints."""
    keep = {0, len(times) - 1}
    spans = [(0, len(times) - 1)]
    while spans:
        start, end = spans.pop()
        if end - start < 2:
            continue
        inner = np.arange(start + 1, end)
        line = levels[start] + (levels[end] - levels[start]) * (times[inner] - times[start]) / (times[end] - times[start])
        error = np.abs(levels[inner] - line)
        worst = int(np.argmax(error))
        if error[worst] > tolerance:
            middle = int(inner[worst])
            keep.add(middle)
            spans += [(start, middle), (middle, end)]
    return sorted(keep)


def repeated_pulse(offsets, levels, first, period, count):
    kept = simplify(offsets, levels, PULSE_TOLERANCE)
    points = ["0 0"]
    for decision in range(count):
        start = first + decision * period
        points += [f"{start + offsets[index]:.12e} {levels[index]:.6g}" for index in kept]
    lines, line = [], "pwl("
    for point in points:
        if len(line) + len(point) > 90:
            lines.append(line)
            line = "+ "
        line += point + " "
    lines.append(line.rstrip() + ")")
    return "\n".join(lines)


def format_parameters(parameters):
    lines = []
    for name, value in parameters.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise BlocksError(f"bad parameter name '{name}'")
        if not math.isfinite(value):
            raise BlocksError(f"{name} is not finite")
        lines.append(f"{name} = {int(value)}" if name.endswith("_points") else f"{name} = {value:.9g}")
    return "\n".join(lines) + "\n"


# RUNNING

class Decks:
    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.cpu = {}
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)

    def write(self, deck, name, header=None, tokens=None):
        text = (DECKS / deck).read_text()
        replace = {"$SIGNOFF_HEADER": str(header or self.header), "$SIGNOFF_NETLIST": str(self.netlist),
                   "$ROOT": str(ROOT), "$PARAMS": "", **(tokens or {})}
        for token, value in replace.items():
            text = text.replace(token, value)
        left = TOKEN.findall(text)
        if left:
            raise BlocksError(f"{deck}: {left[0]} was left unreplaced")
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, deck, name=None, header=None, tokens=None):
        name = name or Path(deck).stem
        path = self.write(deck, name, header, tokens)
        logfile = self.folder / f"{name}.log"
        with open(logfile, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        code = process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu[name] = usage.ru_utime + usage.ru_stime
        log = logfile.read_text()
        if code != 0:
            raise BlocksError(f"{name}: ngspice exited with {code}")
        converged = "stepping completed" in log
        for line in log.splitlines():
            if FAILURE.search(line) and not (converged and STEPPING.search(line)):
                raise BlocksError(f"{name}: {line.strip()}")
        return log


def mismatch_header(header, folder, seed):
    text = header.read_text()
    if text.count(".param MC_MM_SWITCH=0") != 1 or len(re.findall(r"^\.option seed=\d+", text, re.MULTILINE)) != 1:
        raise BlocksError(f"{header}: no single MC_MM_SWITCH=0 and seed option to switch")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    text = re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.MULTILINE)
    path = folder / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


# FIGURES

def kit_figures(decks):
    found = figures(decks.run("kit.sp"))
    area = figure(found, "area_ff_um2", "kit") * 1e-15
    delta = figure(found, "delta_um", "kit")
    unit = figure(found, "unit_f", "kit")
    if abs(mim_capacitance(REFERENCE_UNIT_UM, REFERENCE_UNIT_UM, area, delta) / unit - 1) > 1e-3:
        raise BlocksError(f"kit: the unit reads {unit:.4e} F, the area and offset give another value")
    return {"area": area, "delta": delta, "mismatch": figure(found, "mismatch_um", "kit"),
            "factor": figure(found, "mismatch_factor", "kit")}


def capacitors(netlist, kit):
    area, delta = kit["area"], kit["delta"]
    integ1 = mim_instances(netlist, "integ1")
    integ2 = mim_instances(netlist, "integ2")
    ffsum = mim_instances(netlist, "ffsum")
    values = {
        "cs1p": plate_capacitance(integ1, "tpp", "bsp", area, delta),
        "cs1n": plate_capacitance(integ1, "tpn", "bsn", area, delta),
        "cd1p": plate_capacitance(integ1, "tpp", "bdp", area, delta),
        "cd1n": plate_capacitance(integ1, "tpn", "bdn", area, delta),
        "ci1p": plate_capacitance(integ1, "vgn", "outp", area, delta),
        "ci1n": plate_capacitance(integ1, "vgp", "outn", area, delta),
        "cs2p": plate_capacitance(integ2, "tpp", "bsp", area, delta),
        "cs2n": plate_capacitance(integ2, "tpn", "bsn", area, delta),
        "ci2p": plate_capacitance(integ2, "vgn", "outp", area, delta),
        "ci2n": plate_capacitance(integ2, "vgp", "outn", area, delta),
        "cu": plate_capacitance(ffsum, "sp", "bup", area, delta),
        "c1": plate_capacitance(ffsum, "sp", "b1p", area, delta),
        "c2": plate_capacitance(ffsum, "sp", "b2p", area, delta),
        "ct": plate_capacitance(ffsum, "sp", "btp", area, delta),
    }
    units = {(width, length) for _, _, width, length in integ1 if width > 15}
    if len(units) != 1:
        raise BlocksError(f"integ1: the sampling arrays have more than one unit size {sorted(units)}")

    # The model scales mim_sigma by the square root of each capacitor over 0.5 pF, so it is the sigma
    # of a 0.5 pF plate whatever unit integ1 is drawn with.
    sigma = kit["factor"] * kit["mismatch"] / (REFERENCE_UNIT_UM + delta)
    return values, sigma


def parasitic_capacitors(decks, caps):
    found = figures(decks.run("integ_cap.sp"))
    total = {name: figure(found, name, "integ_cap") for name in ("cvg1n", "cvg1p", "cvg2n", "cvg2p")}
    summing = figures(decks.run("ffsum_cap.sp"))
    values = {
        "cp1p": total["cvg1n"] - caps["cs1p"] - caps["cd1p"] - caps["ci1p"],
        "cp1n": total["cvg1p"] - caps["cs1n"] - caps["cd1n"] - caps["ci1n"],
        "cp2p": total["cvg2n"] - caps["cs2p"] - caps["ci2p"],
        "cp2n": total["cvg2p"] - caps["cs2n"] - caps["ci2n"],
        "cps": figure(summing, "csum_p", "ffsum_cap") - caps["cu"] - caps["c1"] - caps["c2"] - caps["ct"],
    }
    for name, value in values.items():
        if value <= 0:
            raise BlocksError(f"{name} = {value:.3e} F: the .ac read is below the drawn capacitors")
    return values


def ota_figures(decks, name):
    log = decks.run(f"{name}_gain.sp")
    points = gain_points(log, f"{name}_gain")
    values = {f"{name}_points": len(points)}
    for index, (vout, gain) in enumerate(points, start=1):
        values[f"{name}_vout_{index}"] = vout
        values[f"{name}_gain_db_{index}"] = gain
    ugf = figure(figures(log), f"{name}_ugf_hz", f"{name}_gain")
    if ugf <= 0:
        raise BlocksError(f"{name}: the loop never crosses unity gain")
    values[f"{name}_ugf_hz"] = ugf
    return values


def slew(decks, deck, name):
    found = figures(decks.run(deck))
    step = figure(found, "od_end", deck) - figure(found, "od_start", deck)
    if abs(step) < 0.3:
        raise BlocksError(f"{deck}: the output stepped by {step:.3f} V only")
    return {name: figure(found, "slew_vps", deck)}


def sampled_floor(caps, temp_c):
    """kT/C of the charge that Cs1 and Cd1 hold at the end of one phase, referred to u: kT C on
    each capacitor over Cs1 squared, summed over both sides."""
    kelvin = temp_c + 273.15
    return sum(BOLTZMANN * kelvin * (caps[f"cs1{side}"] + caps[f"cd1{side}"]) / caps[f"cs1{side}"] ** 2
               for side in "pn")


def sampled_noise(phase1, switches2, floor1, floor2):
    """Per-clock sampled noise of both phases and the figures that compare each with its floor.

    The kit's MOS model under-reads a switch in triode, while the charge that a phase leaves on
    its capacitors carries at least kT/C, so each phase takes the larger of the two.
    """
    for name, value in (("phase1", phase1), ("phase2", switches2), ("floor1", floor1), ("floor2", floor2)):
        if not math.isfinite(value) or value <= 0:
            raise BlocksError(f"sampled noise: {name} = {value!r} is not a positive power")
    figures = {"phase1_noise_v2": phase1, "phase1_floor_v2": floor1, "phase1_noise_over_floor": phase1 / floor1,
               "phase2_noise_v2": switches2, "phase2_floor_v2": floor2,
               "phase2_noise_over_floor": switches2 / floor2}
    return max(phase1, floor1) + max(switches2, floor2), figures


def noise_figures(decks, caps, netlist, temp_c):
    # Devices make no noise in a transient, so every noise value is an estimate from .noise:
    # the charge that Cs1 and Cd1 hold at the end of each phase, integrated over frequency.
    ota = ota_devices(netlist, "integ1")
    ratios = (f".param cd_over_cs_p={caps['cd1p'] / caps['cs1p']:.9g} "
              f"cd_over_cs_n={caps['cd1n'] / caps['cs1n']:.9g}")
    sampling = decks.run("integ1_noise.sp", "integ1_noise_phase1", tokens={"$PARAMS": ratios + " phase2=0"})
    integrating = decks.run("integ1_noise.sp", "integ1_noise_phase2", tokens={"$PARAMS": ratios + " phase2=1"})
    whole1, _ = noise_bands(sampling, "integ1_noise_phase1")
    whole2, signal2 = noise_bands(integrating, "integ1_noise_phase2")
    thermal1, flicker1, switches1 = noise_split(whole1, ota, "integ1_noise_phase1")
    thermal2, _, switches2 = noise_split(whole2, ota, "integ1_noise_phase2")
    _, flicker_band, _ = noise_split(signal2, ota, "integ1_noise_phase2")

    # The check stops a run in which the switches are silent, which the floor would hide.
    floor = sampled_floor(caps, temp_c)
    phase1 = switches1 + thermal1 + flicker1
    if not 0.3 < phase1 / floor < 3:
        raise BlocksError(f"integ1_noise_phase1: {phase1:.3e} V2 against {floor:.3e} V2 of kT/C, "
                          "so the switches do not make their noise in .noise")
    ktc, checks = sampled_noise(phase1, switches2, floor, floor)
    return {"ktc1_v2": ktc, "ota1_noise_v2": thermal2, "ota1_flicker_v2": flicker_band}, checks


def comparator_offsets(decks, header):
    values = {}
    for seed in SEEDS:
        found = figures(decks.run("comp_offset.sp", f"comp_offset_seed{seed}",
                                  header=mismatch_header(header, decks.folder, seed)))
        if figure(found, "bracketed", "comp_offset") != 1 or figure(found, "monotonic", "comp_offset") != 1:
            raise BlocksError(f"comp_offset seed {seed}: the trip point is not bracketed or not monotonic")
        values[f"comp{seed}_offset_v"] = figure(found, "comp_offset_v", f"comp_offset seed {seed}")
    if values["comp1_offset_v"] == values["comp2_offset_v"]:
        raise BlocksError("comp_offset: seeds 1 and 2 gave the same offset, so mismatch is off")
    return values


def clock_figures(decks):
    found = figures(decks.run("clkgen.sp"))
    values = {"t_phase1_s": figure(found, "t_phase1_s", "clkgen"),
              "t_phase2_s": figure(found, "t_phase2_s", "clkgen")}
    return values, recorded_pulse(decks.folder / "cclk.txt")


def hysteresis(decks, pulse):
    offsets, levels, fall = pulse
    tokens = {"$CCLK": repeated_pulse(offsets, levels, HYSTERESIS_FIRST, CLOCK_PERIOD, 4),
              "$PARAMS": f".param period={CLOCK_PERIOD} first={HYSTERESIS_FIRST} "
                          f"pulses={int(math.floor((fall + 4.5e-9) / FINE_PERIOD)) + 1}"}
    found = figures(decks.run("comp_hysteresis.sp", tokens=tokens))
    if figure(found, "stored_ok", "comp_hysteresis") != 1 or figure(found, "bracketed", "comp_hysteresis") != 1:
        raise BlocksError("comp_hysteresis: a stored code was not set, or a trip point is not within 1 mV")
    return {"comp_hysteresis_v": figure(found, "comp_hysteresis_v", "comp_hysteresis")}


def characterise(folder, header, netlist, temp_c):
    decks = Decks(folder, header, netlist)
    netlist_text = netlist.read_text()
    kit = kit_figures(decks)
    caps, sigma = capacitors(netlist_text, kit)

    with ThreadPoolExecutor(JOBS) as pool:
        offset = pool.submit(lambda: figure(figures(decks.run("integ1_offset.sp")), "integ1_offset_v", "integ1_offset"))
        offsets = pool.submit(comparator_offsets, decks, header)
        clock, pulse = clock_figures(decks)
        hysteresis_values = pool.submit(hysteresis, decks, pulse)
        ota1 = ota_figures(decks, "ota1")
        ota2 = ota_figures(decks, "ota2")
        parasitic = parasitic_capacitors(decks, caps)
        noise, checks = noise_figures(decks, caps, netlist_text, temp_c)
        slews = {**slew(decks, "integ1_slew.sp", "ota1_slew_vps"), **slew(decks, "integ2_slew.sp", "ota2_slew_vps")}
        integ1_offset = offset.result()
        comparator = {**offsets.result(), **hysteresis_values.result()}

    values = {"temp_c": temp_c, "vref_v": reference_voltage(TOP_BENCH.read_text()), **clock}
    values.update({name: caps[name] for name in ("cs1p", "cs1n", "cd1p", "cd1n", "ci1p", "ci1n")})
    values.update({name: parasitic[name] for name in ("cp1p", "cp1n")})
    values.update({name: caps[name] for name in ("cs2p", "cs2n", "ci2p", "ci2n")})
    values.update({name: parasitic[name] for name in ("cp2p", "cp2n")})
    values.update({name: caps[name] for name in ("cu", "c1", "c2", "ct")})
    values["cps"] = parasitic["cps"]
    values["mim_sigma"] = sigma
    values.update(ota1)
    values.update({"ota1_slew_vps": slews["ota1_slew_vps"], "integ1_offset_v": integ1_offset})
    values.update(ota2)
    values["ota2_slew_vps"] = slews["ota2_slew_vps"]
    values.update(noise)
    values.update(comparator)
    checks["cpu"] = decks.cpu
    return values, checks


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BlocksError(f"{name} is not set; run from a signoff command bench")
    return value


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m cadtrilevel.blocks OUT", file=sys.stderr)
        return 2
    try:
        folder = Path(environment("SIGNOFF_DIR")) / "blocks"
        header = Path(environment("SIGNOFF_HEADER"))
        netlist = Path(environment("SIGNOFF_NETLIST"))
        temp_c = number(environment("SIGNOFF_TEMP"), "SIGNOFF_TEMP")
        values, checks = characterise(folder, header, netlist, temp_c)
        text = format_parameters(values)
    except BlocksError as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(text)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    for name, seconds in sorted(checks["cpu"].items(), key=lambda item: -item[1]):
        print(f"deck {name} took {seconds:.2f} CPU s")
    for phase in ("phase1", "phase2"):
        print(f"{phase}_noise_v2 = {checks[f'{phase}_noise_v2']:.4e}")
        print(f"{phase}_floor_v2 = {checks[f'{phase}_floor_v2']:.4e}")
        print(f"{phase}_noise_over_floor = {checks[f'{phase}_noise_over_floor']:.4f}")
    print(f"blocks_cpu_s = {usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
