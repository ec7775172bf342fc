import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_committed_clock_matches_its_generator(tmp_path):
    (tmp_path / "benches").mkdir()
    subprocess.run([sys.executable, str(ROOT / "benches/clock_pwl.py")], cwd=tmp_path, check=True)
    assert (tmp_path / "benches/clock.inc").read_text() == (ROOT / "benches/clock.inc").read_text()


def test_clock_edges_are_two_nanoseconds():
    text = (ROOT / "benches/clock.inc").read_text()
    pieces = " ".join(line[1:] for line in text.splitlines() if line.startswith("+ ") and "vddd" in line).split()
    points = [(float(pieces[k][:-1]), float(pieces[k + 1].strip("{}").split("*")[1]))
              for k in range(0, len(pieces), 2)]
    rise_end = next(time for time, level in points if level == 1.0)
    fall_start = max(time for time, level in points if level == 1.0)
    fall_end = next(time for time, level in points if time > fall_start and level == 0.0)
    assert rise_end == 2.0
    assert fall_end - fall_start == 2.0
    assert points[-1] == (3906.25, 0.0)
