import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches" / "channel.py")
channel = importlib.util.module_from_spec(spec)
spec.loader.exec_module(channel)


def ramp_points():
    text = channel.ramp_wave()
    numbers = re.findall(r"([-\d.e]+)n ([-\d.e]+)", text)
    return [(float(time), float(value)) for time, value in numbers]


def test_ramp_spans_the_residue_window():
    levels = sorted({value for _, value in ramp_points()}, reverse=True)
    assert levels[0] == pytest.approx(channel.VTH)
    assert levels[1] == pytest.approx(channel.VTH - 2.1e-3, abs=1e-9)
    assert levels[-1] == pytest.approx(channel.VTH - 2.1e-3 - 127 * 1.148e-3, abs=1e-9)
    assert levels[1] - levels[2] == pytest.approx(1.148e-3, abs=1e-9)
    assert len(levels) == 129


def test_ramp_steps_on_falling_clk20_edges():
    times = [time for time, _ in ramp_points()][1::2]
    tick73 = channel.TICK0 + 73 * 4 * channel.CLK20
    assert times[0] == pytest.approx(tick73 + 25.0)
    steps = {round(later - earlier, 6) for earlier, later in zip(times, times[1:])}
    assert steps == {50.0}


def test_transfer_pulse_sits_in_the_gap():
    assert channel.cycle_start(34) < channel.TRANSFER_FALL < channel.TRANSFER_RISE < channel.cycle_start(38)
    assert channel.RESET_PROBE < channel.cycle_start(34) < channel.cycle_start(38) < channel.SIGNAL_PROBE


def test_waves_are_read_by_column():
    times, clock, decision, column, vint = channel.read_waves(CASES / "decision_waves.txt")
    assert times[1] == pytest.approx(10e-9)
    assert clock[2] == pytest.approx(1.2)
    assert column[-1] == pytest.approx(1.3)
    assert vint[0] == pytest.approx(1.0)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time clk5 decision\n1 2 3\n")
    with pytest.raises(Exception):
        channel.read_waves(path)


def test_level_at_interpolates_and_fails_past_the_end():
    assert channel.level_at([0.0, 1.0, 2.0], [0.0, 2.0, 4.0], 1.5) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        channel.level_at([0.0, 1.0], [0.0, 1.0], 2.0)
