import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
MODEL = os.path.join(ROOT, "rtl/model/cadtrilevel_model.sv")


def results(name, lines):
    # The testbench's own count must agree with the lines it printed.
    failures = [line for line in lines if line.startswith("FAIL")]
    summary = SUMMARY.match(lines[-1]) if lines else None
    if summary is None or int(summary.group(2)) != len(failures):
        sys.exit(f"{name}: no closing count, or one that disagrees with its FAIL lines")
    if int(summary.group(1)) == 0:
        sys.exit(f"{name}: no check passed, so nothing was checked")
    return failures


def simulate(name, folder, sources, arguments=()):
    image = os.path.join(folder, f"{name}.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", os.path.join(ROOT, "tests"), "-o", image, *sources], check=True)
    result = subprocess.run(["vvp", "-n", image, *arguments], check=True, capture_output=True, text=True)
    return results(name, result.stdout.splitlines())


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    sequencer = os.path.join(ROOT, "rtl/seq.sv")

    # RESET AND WAKE-UP
    reset_failures = simulate("seq_tb", folder, [sequencer, os.path.join(ROOT, "tests/seq_tb.sv")])
    unknown = [line for line in reset_failures if "unknown output" in line]

    # SEQUENCER AROUND THE LOOP MODEL
    if not os.path.isfile(MODEL):
        sys.exit(f"seq_model_tb: {MODEL} is missing")
    model_failures = simulate("seq_model_tb", folder,
                              [sequencer, MODEL, os.path.join(ROOT, "tests/seq_model_tb.sv")], ["+ideal"])

    for line in reset_failures + model_failures:
        print(line.replace("=", ":"))
    print(f"reset_failures = {len(reset_failures)}")
    print(f"model_failures = {len(model_failures)}")
    print(f"failures = {len(reset_failures) + len(model_failures)}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
