"""Writes comp_standard_pmos.patch: every hvt PMOS of the comparator made standard threshold.

Run from the project root after spice/comp.spice changes: python3 tests/faults/comp_standard_pmos.py
"""

import difflib
import pathlib

HEADER = """Deliberate test bug: every hvt PMOS of the comparator (clock inverters, output inverters,
code latch, capture flag and output buffer) is standard threshold. Off with the full supply
across them at ff_hot, they leak enough to miss the power-down current limit.
Made by tests/faults/comp_standard_pmos.py from spice/comp.spice.

"""

# Comment lines that would be false in the faulty copy, with what the copy says instead.
COMMENTS = {
    "* Every PMOS from the output inverters on is hvt, because a short standard PMOS leaks\n"
    "* about 57 nA/um at ff_hot and those devices are off with the full supply across them.\n":
    "* Every PMOS from the output inverters on is standard as well.\n",
    "* Keeper: keep_b is a plain inverter of keep, and the long devices feed it back. 0.42/15 is the\n"
    "* longest NMOS and 0.42/4 the longest narrow hvt PMOS whose models pass their parameter checks\n"
    "* at ss_cold. They give 1.9 to 4.2 uA at tt, ss_cold and ff_hot.\n":
    "* Keeper: keep_b is a plain inverter of keep, and the long devices feed it back.\n",
}


def main():
    source = pathlib.Path("spice/comp.spice").read_text()
    faulty = source
    for old, new in COMMENTS.items():
        if old not in faulty:
            raise SystemExit(f"comment not found in spice/comp.spice: {old.splitlines()[0]}")
        faulty = faulty.replace(old, new)
    lines = [line.replace("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8") if line.startswith("x") else line
             for line in faulty.splitlines(keepends=True)]
    diff = difflib.unified_diff(source.splitlines(keepends=True), lines,
                                "a/spice/comp.spice", "b/spice/comp.spice")
    pathlib.Path("tests/faults/comp_standard_pmos.patch").write_text(HEADER + "".join(diff))


if __name__ == "__main__":
    main()
