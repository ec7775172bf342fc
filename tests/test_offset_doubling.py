import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def offset_deck(folder, shift_volts):
    """The offset bench at tt around a copy of integ1 whose OTA sees vgp + shift_volts."""
    integ1 = (ROOT / "spice/integ1.spice").read_text()
    shifted, count = re.subn(r"^xota vgp vgn ", "xota vgp_shifted vgn ", integ1, flags=re.M)
    assert count == 1, "integ1 no longer instantiates its OTA as xota vgp vgn"
    shifted = shifted.replace(".ends", f"vshift vgp_shifted vgp {shift_volts}\n.ends")

    cells = [ROOT / "spice" / name for name in sorted(os.listdir(ROOT / "spice")) if name != "integ1.spice"]
    bench = (ROOT / "benches/offset.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [bench[0], f".lib {library} tt", ".temp 27", ".param vdd=1.8 vddd=1.8"]
    lines += [path.read_text() for path in cells] + [shifted] + bench[1:]
    deck = folder / "offset_shift.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def test_a_one_millivolt_pair_shift_reads_two_millivolts(tmp_path):
    deck = offset_deck(tmp_path, 1e-3)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=600)
    found = re.findall(r"^vos_mv\s*=\s*(\S+)", result.stdout, flags=re.M)
    assert found, result.stdout[-2000:]
    # Cs1 and Cd1 both move their top plates onto the virtual ground, so the shift counts twice.
    assert abs(float(found[-1])) == pytest.approx(2.0, abs=0.2)
