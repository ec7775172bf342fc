import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("wake_step", ROOT / "scripts/wake_step.py")
wake_step = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wake_step)


def test_the_committed_breakpoint_source_is_what_its_generator_writes():
    assert (ROOT / "benches/short_steps.inc").read_text() == wake_step.repeating_breakpoint_source()


def test_breakpoints_cover_both_clock_edges_every_tenth_of_a_nanosecond():
    times = [float(value) for value in re.findall(r"([0-9.]+)n [01]", wake_step.repeating_breakpoint_source())]
    assert times == sorted(times)
    rise, fall = 400.0, 400.0 + 1953.125
    for edge in (rise, fall):
        near = [t for t in times if edge - 1.0 - 1e-9 <= t <= edge + 40.0 + 1e-9]
        assert len(near) == 410
        assert max(abs(b - a - 0.1) for a, b in zip(near, near[1:])) < 1e-6
    # The wrap of the pattern falls in the still end of phase 2, 400 ns before the rise.
    assert times[-1] == 3906.25
