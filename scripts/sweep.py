import math
import pathlib
import re
import subprocess
import sys
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+(from|at)=.*)?$")
ROW = re.compile(r"^row (\S+), (.*)$")
NETLIST = re.compile(r"^Not a sign-off\. (.*?); runs in ")

# CROSSINGS
CROSSINGS = ["ss_cold", "ff_hot_lowv", "ss_cold_rclow", "ff_hot_rchigh"]
NOT_CORNERS = ["ff_hot_lowv", "ss_cold_rclow", "ff_hot_rchigh"]
BLOCK_BENCHES = [
    ("switch", "tgate, nswitch, pswitch"),
    ("ota1", "integ1 (ota1), bias"),
    ("ota2", "ota2, bias"),
    ("integ1_step", "integ1, dacdrv, clkgen, rstdrv"),
    ("comp", "comp, clkgen, ffsum"),
    ("clkgen", "clkgen"),
    ("pd", "bias in power-down, whole macro"),
]

# MISMATCH
MISMATCH_SAMPLES = 8

# COMPARATOR OFFSET
OFFSET_SAMPLES = 30
OFFSET_JOBS = 2
OFFSET_BUDGET_MV = 15


@dataclass
class Run:
    name: str
    figures: dict = field(default_factory=dict)
    problem: str = ""


@dataclass
class Outcome:
    runs: list
    rows: list
    exit_code: int
    netlist: str
    tail: str


def read_figures(log):
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                found[match.group(1)] = value
    return found


def figures_of(folder):
    """Every `name = number` line of a run: the deck's in run.log, and its post script's in post.log.

    A command bench, such as the dc bench, prints its figures into command.log instead.
    """
    if not folder.is_dir():
        raise RuntimeError(f"{folder} is missing")
    log = folder / "command.log"
    if not log.exists():
        log = folder / "run.log"
    if not log.exists():
        raise RuntimeError(f"{log} is missing")
    found = read_figures(log)
    if not found:
        raise RuntimeError(f"{log} holds no figure")

    # A post script leaves its command beside its log, so a post script that ran and printed
    # no figure (a measure that refused its waveforms) is told apart from a bench without one.
    post = folder / "post.log"
    if (folder / "post.log.cmd").exists() or post.exists():
        if not post.exists():
            raise RuntimeError(f"{post} is missing")
        posted = read_figures(post)
        if not posted:
            last = next((line for line in reversed(post.read_text(errors="replace").splitlines()) if line.strip()), "")
            raise RuntimeError(f"{post} holds no figure: {last.strip()}")
        found.update(posted)
    return found


def run_names(corner, at=None, samples=0):
    """The run folders that `signoff sim` names for one corner, a sweep of parameters and samples."""
    names = [corner]
    for parameter, values in (at or {}).items():
        names = [f"{name}_{parameter}_{float(value)}" for name in names for value in values]
    if samples:
        names = [f"{name}_sample_{number}" for name in names for number in range(1, samples + 1)]
    return names


def natural_key(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def simulate(config, bench, corner, out, at=None, samples=0, jobs=None):
    """One `signoff sim` call, judged by its run folders and not by its exit code.

    Every run that the call should have made is read. One whose folder or log is missing, or
    whose log holds no figure, comes back with its problem set. Folders that were not asked
    for (the nominal run beside the samples) are read as well.
    """
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out)]
    for parameter, values in (at or {}).items():
        command += ["--at", f"{parameter}={','.join(values)}"]
    if samples:
        command += ["--samples", str(samples)]
    if jobs:
        command += ["-j", str(jobs)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = result.stdout.splitlines()
    rows = [ROW.match(line).groups() for line in output if ROW.match(line)]
    netlist = next((NETLIST.match(line).group(1) for line in output if NETLIST.match(line)), "")
    tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])

    bench_folder = out / "spec" / bench
    expected = run_names(corner, at, samples)
    found = sorted((path.name for path in bench_folder.glob(f"{corner}*") if path.is_dir()), key=natural_key)
    names = expected + [name for name in found if name not in expected]
    runs = []
    for name in names:
        try:
            runs.append(Run(name, figures_of(bench_folder / name)))
        except RuntimeError as error:
            runs.append(Run(name, problem=str(error).replace(str(ROOT) + "/", "")))
    return Outcome(runs, rows, result.returncode, netlist, tail)


def report(outcome, indent="    "):
    """Prints a line per run and says so when signoff's exit code is not zero."""
    for run in outcome.runs:
        if run.problem:
            print(f"{indent}{run.name}: run failed, {run.problem}", flush=True)
        else:
            shown = ", ".join(f"{name} {value:g}" for name, value in run.figures.items())
            print(f"{indent}{run.name}: {shown}", flush=True)
    report_rows(outcome, indent)


def report_rows(outcome, indent="    "):
    """Prints signoff's own row verdicts, and its last lines when its exit code is not zero."""
    for name, text in outcome.rows:
        print(f"{indent}row {name}, {text}", flush=True)
    if outcome.exit_code:
        print(f"{indent}signoff sim exited with {outcome.exit_code}; its last lines:", flush=True)
        for line in outcome.tail.splitlines():
            print(f"{indent}  {line}", flush=True)


def crossings_plan():
    plan = [(bench, corner, None) for bench, _ in BLOCK_BENCHES for corner in CROSSINGS]
    plan += [("dc", corner, {"dc_fs": ["-0.5", "0.5"]}) for corner in NOT_CORNERS]
    # The wake deck with short steps through every CLK edge (wake_short in scripts/crossings.toml).
    plan += [("wake_short", corner, {"enable_phase": ["0.48", "0.52"]}) for corner in NOT_CORNERS]
    return plan


def crossings():
    plan = crossings_plan()
    lines = ["# Crossings", "",
             "Each block's shortest bench at slow and cold, and the block benches, the dc bench and the wake bench",
             "at the crossings of the specification's ranges that are not sign-off corners (schematic, or extracted",
             "where a cell is drawn, as `signoff sim` reports). Written by `make crossings`.", "",
             "The wake bench runs here as wake_short, the same deck with a corner every 0.1 ns through each CLK",
             "edge, and its rows repeat the wake rows. With the ordinary steps of the CI deck, x2's common mode",
             "drifts after the release at the fast and hot crossings by a charge error of the steps (note Wake:",
             "the common-mode step at the reset release).", "",
             "A run is judged by the figures in its own log, and the rows that `signoff sim` judged from",
             "them are listed after the figures. A run with no folder, no log or no figure is a failure.", "",
             "| crossing | process | supply | temperature | passives |", "|---|---|---|---|---|",
             "| ss_cold | ss | 1.62 V | -40 C | high |", "| ff_hot_lowv | ff | 1.62 V | 85 C | typical |",
             "| ss_cold_rclow | ss | 1.62 V | -40 C | low |", "| ff_hot_rchigh | ff | 1.98 V | 85 C | high |", "",
             "| bench | crossing | run | figures |", "|---|---|---|---|"]
    verdicts = []
    failures = 0
    for count, (bench, corner, at) in enumerate(plan, 1):
        sweep = " ".join(f"{name}={','.join(values)}" for name, values in (at or {}).items())
        print(f"[{count}/{len(plan)}] {bench} at {corner} {sweep}".rstrip(), flush=True)
        out = ROOT / "build" / "crossings" / f"{bench}.{corner}"
        outcome = simulate("scripts/crossings.toml", bench, corner, out, at)
        report(outcome)
        for run in outcome.runs:
            if run.problem:
                failures += 1
                lines.append(f"| {bench} | {corner} | {run.name} | run failed: {run.problem} |")
            else:
                shown = ", ".join(f"{name} {value:g}" for name, value in run.figures.items() if name != "cpu_s")
                lines.append(f"| {bench} | {corner} | {run.name} | {shown} |")
        verdicts += [(bench, corner, name, text) for name, text in outcome.rows]
    lines += ["", "Rows that `signoff sim` judged at these crossings:", "",
              "| bench | crossing | row | verdict |", "|---|---|---|---|"]
    lines += [f"| {bench} | {corner} | {name} | {text} |" for bench, corner, name, text in verdicts]
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines) + "\n")
    print(f"wrote doc/crossings.md, {failures} runs failed", flush=True)
    return failures


def statistics(values):
    mean = sum(values) / len(values)
    sigma = (sum((value - mean) ** 2 for value in values) / max(len(values) - 1, 1)) ** 0.5
    return mean, sigma


def mismatch():
    lines = ["# DC error over mismatch", "",
             f"The dc bench at tt with +0.5 and -0.5 FS over {MISMATCH_SAMPLES} fixed-seed mismatch samples",
             "(schematic, or extracted where a cell is drawn). Written by `make mismatch`.", "",
             "| dc_fs | sample | error (% FS) | x1 peak (V) | CPU (s) |", "|---|---|---|---|---|"]
    failures = 0
    summary = []
    for count, level in enumerate(["-0.5", "0.5"], 1):
        print(f"[{count}/2] dc at tt, dc_fs={level}, {MISMATCH_SAMPLES} samples", flush=True)
        out = ROOT / "build" / "mismatch" / f"dc.{level}"
        outcome = simulate("signoff/cadtrilevel.toml", "dc", "tt", out, {"dc_fs": [level]}, MISMATCH_SAMPLES)
        report(outcome)
        errors = []
        for run in outcome.runs:
            if run.problem:
                failures += 1
                lines.append(f"| {level} | {run.name} | run failed: {run.problem} | | |")
                continue
            if "error_pct_fs" not in run.figures:
                failures += 1
                lines.append(f"| {level} | {run.name} | not measured | | |")
                continue
            if "_sample_" in run.name:
                errors.append(run.figures["error_pct_fs"])
            lines.append(f"| {level} | {run.name} | {run.figures['error_pct_fs']:.4f} | "
                         f"{run.figures.get('x1_peak_v', float('nan')):.4f} | {run.figures.get('cpu_s', float('nan')):.0f} |")
        if errors:
            mean, sigma = statistics(errors)
            summary.append(f"| {level} | {len(errors)} | {mean:.4f} | {sigma:.4f} | {min(errors):.4f} | {max(errors):.4f} |")
    lines += ["", "The figures below are taken over the mismatch samples alone, without the nominal run.", "",
              "| dc_fs | samples | mean (% FS) | sigma (% FS) | least | greatest |", "|---|---|---|---|---|---|"]
    lines += summary
    (ROOT / "doc" / "mismatch.md").write_text("\n".join(lines) + "\n")
    print(f"wrote doc/mismatch.md, {failures} runs failed", flush=True)
    return failures


def comp_offset():
    print(f"comp_offset at tt, {OFFSET_SAMPLES} samples, {OFFSET_JOBS} at once", flush=True)
    out = ROOT / "build" / "comp_offset"
    outcome = simulate("signoff/cadtrilevel.toml", "comp_offset", "tt", out,
                       samples=OFFSET_SAMPLES, jobs=OFFSET_JOBS)
    table = ["| sample | offset (mV) | monotonic | CPU (s) |", "|---|---|---|---|"]
    offsets = []
    seconds = []
    failures = 0
    for run in outcome.runs:
        if "_sample_" not in run.name:
            continue
        sample = run.name.rsplit("_", 1)[1]
        figures = run.figures
        if run.problem:
            failures += 1
            print(f"    sample {sample}: run failed, {run.problem}", flush=True)
            table.append(f"| {sample} | run failed: {run.problem} | | |")
            continue
        if "vos_mv" not in figures or figures.get("monotonic") != 1:
            failures += 1
            print(f"    sample {sample}: no monotonic trip point, {figures}", flush=True)
            table.append(f"| {sample} | not measured | {figures.get('monotonic', '')} | |")
            continue
        offsets.append(figures["vos_mv"])
        seconds.append(figures.get("cpu_s", float("nan")))
        print(f"    sample {sample}: vos_mv {figures['vos_mv']:.4f}, cpu_s {seconds[-1]:g}", flush=True)
        table.append(f"| {sample} | {figures['vos_mv']:.4f} | yes | {seconds[-1]:.2f} |")
    report_rows(outcome)

    netlist = outcome.netlist or "netlist not reported by signoff sim"
    lines = ["# Comparator offset", "",
             "We measure the input-referred offset of one comparator at tt and 0.9 V common mode over "
             f"{OFFSET_SAMPLES} fixed-seed mismatch samples ({netlist[0].lower() + netlist[1:]}). Every decision "
             "starts from reset, with both inputs sampled onto 0.5 pF that floats while the comparator fires. "
             "The trip point is bisected from ±40 mV to 4.9 uV with transient steps of at most 0.02 ns, and a "
             "sample counts only if its decisions at 0.05, 0.5 and 5 mV either side of the trip point have the "
             "right sign. This record is written by `make comp-offset`, and the note Comparator offset bench "
             "gives the step-size check.", "", "## Result", ""]
    if offsets:
        mean, sigma = statistics(offsets)
        spread = abs(mean) + 3 * sigma
        lines += ["| samples | mean (mV) | sigma (mV) | abs(mean) + 3 sigma (mV) | budget (mV) | CPU per sample (s) |",
                  "|---|---|---|---|---|---|",
                  f"| {len(offsets)} | {mean:.3f} | {sigma:.3f} | {spread:.3f} | {OFFSET_BUDGET_MV} | "
                  f"{sum(seconds) / len(seconds):.2f} |", "",
                  "The budget is the comparator's 3 sigma offset in the Blocks section of the architecture document.", ""]
        print(f"comp_offset: mean {mean:.3f} mV, sigma {sigma:.3f} mV, |mean|+3 sigma {spread:.3f} mV "
              f"over {len(offsets)} samples", flush=True)
    else:
        lines += ["No sample gave a trip point.", ""]
    if failures:
        lines += [f"{failures} of {OFFSET_SAMPLES} samples failed and are left out of the figures above.", ""]
    lines += ["## Samples", ""]
    lines += table
    (ROOT / "doc" / "comp_offset.md").write_text("\n".join(lines) + "\n")
    print(f"wrote doc/comp_offset.md, {failures} runs failed", flush=True)
    return failures


def main():
    sweeps = {"crossings": crossings, "mismatch": mismatch, "comp_offset": comp_offset}
    if len(sys.argv) != 2 or sys.argv[1] not in sweeps:
        sys.exit(f"usage: sweep.py {{{','.join(sweeps)}}}")
    sys.exit(1 if sweeps[sys.argv[1]]() else 0)


if __name__ == "__main__":
    main()
