import os
import re
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    image = os.path.join(folder, "seq_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image,
                    os.path.join(ROOT, "rtl/seq.sv"), os.path.join(ROOT, "tests/seq_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", image], check=True, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    failures = [line for line in lines if line.startswith("FAIL")]
    unknown = [line for line in failures if "unknown output" in line]

    # The testbench's own count must agree with the lines it printed.
    summary = SUMMARY.match(lines[-1]) if lines else None
    if summary is None or int(summary.group(2)) != len(failures):
        sys.exit("seq testbench: no closing count, or one that disagrees with its FAIL lines")
    for line in failures:
        print(line.replace("=", ":"))
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
