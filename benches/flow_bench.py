import os
import re
import resource
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
# Under signoff the flow runs in the bench's own folder.
WORK = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build")), "flow")
DESIGNS = ("seq", "dec")
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
MAX_CORES = 2

SLACK_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+\.\d+)$")
ROUTE_LINES = {
    "drc": (re.compile(r"^\[INFO DRT-0199\]"),
            re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")),
    "antenna_nets": (re.compile(r"^\[INFO ANT-0002\]"),
                     re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")),
}
DERATE_LINE = re.compile(r"^set_timing_derate\s+-(early|late)\s+(\S+)$")


class ReportError(Exception):
    pass


# SLACK PER CORNER
def parse_corners(text):
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if match is None:
            raise ReportError(f"unparsed corner report line: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS:
            raise ReportError(f"unknown corner {corner!r} in the corner report")
        if (corner, check) in slacks:
            raise ReportError(f"{corner} {check} is reported twice")
        # OpenSTA gives a huge slack when nothing is timed
        if abs(value) > 1e6:
            raise ReportError(f"{corner} {check} slack {value} means no path was timed")
        slacks[(corner, check)] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise ReportError("the corner report lacks " + ", ".join(missing))
    return slacks


def worst_slack(slacks, check):
    return min(slacks[(corner, check)] for corner in CORNERS)


# ROUTING DRC AND ANTENNAS
# The detailed router and the antenna checker print a count after every pass; the last one
# stands after the antenna repair loop.
def parse_route_log(text):
    counts = {}
    for line in text.splitlines():
        for name, (start, full) in ROUTE_LINES.items():
            if start.match(line):
                match = full.match(line.rstrip())
                if match is None:
                    raise ReportError(f"unparsed route log line: {line!r}")
                counts[name] = int(match.group(1))
    missing = [name for name in ROUTE_LINES if name not in counts]
    if missing:
        raise ReportError("the route log has no " + " or ".join(missing) + " count")
    return counts


def count_drc_report(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def check_derate(sdc_text):
    found = {}
    for line in sdc_text.splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    for kind, value in DERATE.items():
        if kind not in found or abs(found[kind] - value) > 1e-6:
            raise ReportError(f"the final SDC has no {kind} derate of {value}")


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing report {path}")
    try:
        with open(path) as handle:
            return handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"unreadable report {path}: {error}") from None


# ONE DESIGN
def figures(work, design):
    reports = os.path.join(work, "reports/sky130hd", design, "base")
    logs = os.path.join(work, "logs/sky130hd", design, "base")
    results = os.path.join(work, "results/sky130hd", design, "base")

    check_derate(read(os.path.join(results, "6_final.sdc")))
    slacks = parse_corners(read(os.path.join(reports, "6_corners.rpt")))
    counts = parse_route_log(read(os.path.join(logs, "5_2_route.log")))
    listed = count_drc_report(read(os.path.join(reports, "5_route_drc.rpt")))
    if listed != counts["drc"]:
        raise ReportError(f"the router counted {counts['drc']} violations but its report lists {listed}")
    read(os.path.join(reports, "drt_antennas.log"))
    layout_drc = read(os.path.join(reports, "6_drc_count.rpt")).strip()
    if not layout_drc.isdigit():
        raise ReportError(f"unparsed KLayout DRC count {layout_drc!r}")

    return {
        "setup_slack_ns": worst_slack(slacks, "setup"),
        "hold_slack_ns": worst_slack(slacks, "hold"),
        "drc_violations": counts["drc"],
        "antenna_violations": counts["antenna_nets"],
        "violations": counts["drc"] + counts["antenna_nets"],
        "klayout_drc_violations": int(layout_drc),
    }


# WORST OVER THE DESIGNS
# Each slack is the lower of the two designs. Each count is the sum of both rather than the
# larger, so the total is the number of violations the flow left.
def all_figures(work):
    per_design = {}
    for design in DESIGNS:
        try:
            per_design[design] = figures(work, design)
        except ReportError as error:
            raise ReportError(f"{design}: {error}") from None
    values = {}
    for name in per_design[DESIGNS[0]]:
        design_values = [per_design[design][name] for design in DESIGNS]
        values[name] = min(design_values) if name.endswith("_slack_ns") else sum(design_values)
    for design in DESIGNS:
        for name, value in per_design[design].items():
            values[f"{design}_{name}"] = value
    return values


def main():
    cores = min(MAX_CORES, os.cpu_count() or 1)
    environment = dict(os.environ, NUM_CORES=str(cores), FLOW_WORK=WORK)
    run = subprocess.run([os.path.join(ROOT, "flow/run_flow.sh")], env=environment)
    if run.returncode != 0:
        sys.exit(f"flow bench: the flow script failed (exit {run.returncode})")

    try:
        values = all_figures(WORK)
    except ReportError as error:
        sys.exit(f"flow bench: {error}")

    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.2f}")


if __name__ == "__main__":
    main()
