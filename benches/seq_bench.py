import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
MODEL = os.path.join(ROOT, "rtl/model/cadtrilevel_model.sv")


def results(name, lines):
    # The testbench's own count must agree with the lines it printed.
    lines = [line for line in lines if not line.startswith("- ")]
    failures = [line for line in lines if line.startswith("FAIL")]
    summary = SUMMARY.match(lines[-1]) if lines else None
    if summary is None or int(summary.group(2)) != len(failures):
        sys.exit(f"{name}: no closing count, or one that disagrees with its FAIL lines")
    if int(summary.group(1)) == 0:
        sys.exit(f"{name}: no check passed, so nothing was checked")
    return failures


# RESET AND WAKE-UP IN ICARUS
def run_icarus(folder):
    image = os.path.join(folder, "seq_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image,
                    os.path.join(ROOT, "rtl/seq.sv"), os.path.join(ROOT, "tests/seq_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", image], check=True, capture_output=True, text=True)
    return results("seq testbench", result.stdout.splitlines())


# SEQUENCER AROUND THE LOOP MODEL IN VERILATOR
# The model's parameter store is an associative array of reals, which Icarus does not compile.
def run_model(folder):
    if not os.path.isfile(MODEL):
        sys.exit(f"seq model testbench: {MODEL} is missing")
    build = os.path.join(folder, "seq_model_tb")
    subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
                    "--build-jobs", "2", "--top-module", "seq_model_tb", "-Mdir", build, "-o", "seq_model_tb",
                    os.path.join(ROOT, "rtl/seq.sv"), MODEL, os.path.join(ROOT, "tests/seq_model_tb.sv")],
                   check=True, stdout=subprocess.DEVNULL)
    result = subprocess.run([os.path.join(build, "seq_model_tb"), "+ideal"],
                            check=True, capture_output=True, text=True)
    return results("seq model testbench", result.stdout.splitlines())


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    reset_failures = run_icarus(folder)
    model_failures = run_model(folder)
    unknown = [line for line in reset_failures if "unknown output" in line]

    for line in reset_failures + model_failures:
        print(line.replace("=", ":"))
    print(f"reset_failures = {len(reset_failures)}")
    print(f"model_failures = {len(model_failures)}")
    print(f"failures = {len(reset_failures) + len(model_failures)}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
