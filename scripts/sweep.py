import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+(from|at)=.*)?$")
ROW = re.compile(r"^row (\S+), (.*)$")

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


def figures_of(folder):
    """Every `name = number` line that the deck and its post script printed into run.log."""
    log = folder / "run.log"
    if not log.exists():
        raise RuntimeError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    if not found:
        raise RuntimeError(f"{log} holds no figure")
    return found


def simulate(config, bench, corner, out, extra=()):
    """One `signoff sim` call. Returns the run folders it made and the row lines it printed."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    rows = [ROW.match(line).groups() for line in result.stdout.splitlines() if ROW.match(line)]
    folders = sorted(path for path in (out / "spec" / bench).glob(f"{corner}*") if path.is_dir())
    if result.returncode != 0 or not folders:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-5:])
        raise RuntimeError(f"signoff sim {bench} at {corner} failed:\n{tail}")
    return folders, rows


def crossings():
    plan = [(bench, corner, ()) for bench, _ in BLOCK_BENCHES for corner in CROSSINGS]
    plan += [("dc", corner, ("--at", "dc_fs=-0.5,0.5")) for corner in NOT_CORNERS]
    plan += [("wake", corner, ("--at", "enable_phase=0.48,0.52")) for corner in NOT_CORNERS]
    lines = ["# Crossings", "",
             "Each block's shortest bench at slow and cold, and the block benches, the dc bench and the wake bench",
             "at the crossings of the specification's ranges that are not sign-off corners (schematic, or extracted",
             "where a cell is drawn, as `signoff sim` reports). Written by `make crossings`.", "",
             "| crossing | process | supply | temperature | passives |", "|---|---|---|---|---|",
             "| ss_cold | ss | 1.62 V | -40 C | high |", "| ff_hot_lowv | ff | 1.62 V | 85 C | typical |",
             "| ss_cold_rclow | ss | 1.62 V | -40 C | low |", "| ff_hot_rchigh | ff | 1.98 V | 85 C | high |", "",
             "| bench | crossing | run | figures |", "|---|---|---|---|"]
    verdicts = []
    failures = 0
    for count, (bench, corner, extra) in enumerate(plan, 1):
        print(f"[{count}/{len(plan)}] {bench} at {corner} {' '.join(extra)}", flush=True)
        out = ROOT / "build" / "crossings" / f"{bench}.{corner}"
        try:
            folders, rows = simulate("scripts/crossings.toml", bench, corner, out, extra)
        except RuntimeError as error:
            failures += 1
            print(f"    failed: {error}", flush=True)
            lines.append(f"| {bench} | {corner} | | run failed: {str(error).splitlines()[0]} |")
            continue
        for folder in folders:
            values = figures_of(folder)
            shown = ", ".join(f"{name} {value:g}" for name, value in values.items() if name != "cpu_s")
            print(f"    {folder.name}: {shown}, cpu_s {values.get('cpu_s', float('nan')):g}", flush=True)
            lines.append(f"| {bench} | {corner} | {folder.name} | {shown} |")
        verdicts += [(bench, corner, name, text) for name, text in rows]
    lines += ["", "Rows that `signoff sim` judged at these crossings:", "",
              "| bench | crossing | row | verdict |", "|---|---|---|---|"]
    lines += [f"| {bench} | {corner} | {name} | {text} |" for bench, corner, name, text in verdicts]
    (ROOT / "doc" / "crossings.md").write_text("\n".join(lines) + "\n")
    print(f"wrote doc/crossings.md, {failures} runs failed", flush=True)
    return failures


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
        try:
            folders, _ = simulate("signoff/cadtrilevel.toml", "dc", "tt", out,
                                  ("--at", f"dc_fs={level}", "--samples", str(MISMATCH_SAMPLES)))
        except RuntimeError as error:
            failures += 1
            print(f"    failed: {error}", flush=True)
            lines.append(f"| {level} | | run failed | | |")
            continue
        errors = []
        for folder in folders:
            values = figures_of(folder)
            if "error_pct_fs" not in values:
                failures += 1
                lines.append(f"| {level} | {folder.name} | not measured | | |")
                continue
            errors.append(values["error_pct_fs"])
            print(f"    {folder.name}: error_pct_fs {values['error_pct_fs']:g}", flush=True)
            lines.append(f"| {level} | {folder.name} | {values['error_pct_fs']:.4f} | "
                         f"{values.get('x1_peak_v', float('nan')):.4f} | {values.get('cpu_s', float('nan')):.0f} |")
        if errors:
            mean = sum(errors) / len(errors)
            sigma = (sum((value - mean) ** 2 for value in errors) / max(len(errors) - 1, 1)) ** 0.5
            summary.append(f"| {level} | {len(errors)} | {mean:.4f} | {sigma:.4f} | {min(errors):.4f} | {max(errors):.4f} |")
    lines += ["", "| dc_fs | samples | mean (% FS) | sigma (% FS) | least | greatest |", "|---|---|---|---|---|---|"]
    lines += summary
    (ROOT / "doc" / "mismatch.md").write_text("\n".join(lines) + "\n")
    print(f"wrote doc/mismatch.md, {failures} runs failed", flush=True)
    return failures


def main():
    sweeps = {"crossings": crossings, "mismatch": mismatch}
    if len(sys.argv) != 2 or sys.argv[1] not in sweeps:
        sys.exit(f"usage: sweep.py {{{','.join(sweeps)}}}")
    sys.exit(1 if sweeps[sys.argv[1]]() else 0)


if __name__ == "__main__":
    main()
