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
    assert channel.TRANSFER_RISE + channel.PIXEL_EDGE < channel.cycle_start(38)
    assert max(channel.RESET_AWAY + channel.RESET_SAMPLED) < channel.TRANSFER_FALL
    assert channel.RESET_RELEASE + channel.PIXEL_EDGE < channel.START_RISE < min(channel.RESET_AWAY)
    assert channel.TRANSFER_RISE < min(channel.SIGNAL_AWAY + channel.SIGNAL_SAMPLED)


def test_column_instants_avoid_cs():
    # reset phase: Cs on the column in p1 (first half of the cycle); signal phase: in p2
    for when, cycle in zip(channel.RESET_SAMPLED, channel.RESET_CYCLES):
        assert 0 < when - channel.cycle_start(cycle) < channel.CLK5 / 2
    for when, cycle in zip(channel.RESET_AWAY, channel.RESET_CYCLES):
        assert channel.CLK5 / 2 < when - channel.cycle_start(cycle) < channel.CLK5
    for when, cycle in zip(channel.SIGNAL_AWAY, channel.SIGNAL_CYCLES):
        assert 0 < when - channel.cycle_start(cycle) < channel.CLK5 / 2
    assert len(channel.RESET_AWAY) == len(channel.SIGNAL_AWAY) == 32


def test_delivered_inputs_are_held_to_the_tolerances():
    exact = {"reset": 1.4, "signal": 0.9}
    assert channel.delivered_misses(exact, 1.4, 0.5) == []
    assert channel.delivered_misses({"reset": 1.4009, "signal": 0.9009}, 1.4, 0.5) == []
    assert len(channel.delivered_misses({"reset": 1.4011, "signal": 0.9011}, 1.4, 0.5)) == 1
    assert len(channel.delivered_misses({"reset": 1.4, "signal": 0.89994}, 1.4, 0.5)) == 1
    assert len(channel.delivered_misses({"reset": 1.4, "signal": 0.90006}, 1.4, 0.5)) == 1
    assert len(channel.delivered_misses({"reset": 1.402, "signal": 0.9}, 1.4, 0.5)) == 2
    assert channel.delivered_misses({"reset": 1.4, "signal": 0.8998}, 1.4, 0.5, channel.DIFFERENCE_LIMIT) == []
    assert len(channel.delivered_misses({"reset": 1.4, "signal": 0.8994}, 1.4, 0.5, channel.DIFFERENCE_LIMIT)) == 1


def test_waves_are_read_by_column():
    times, clock, decision, column, vint = channel.read_waves(CASES / "decision_waves.txt", signals=4)
    assert times[1] == pytest.approx(10e-9)
    assert clock[2] == pytest.approx(1.2)
    assert column[-1] == pytest.approx(1.3)
    assert vint[0] == pytest.approx(1.0)


def test_garbled_waves_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time clk5 decision\n1 2 3\n")
    with pytest.raises(Exception):
        channel.read_waves(path)
    path.write_text("0 0 0 1 0 2 0 3\n1e-9 1 1e-9 1 1e-9 2\n")
    with pytest.raises(channel.spice.SimulationError):
        channel.read_waves(path, signals=4)


RUSAGE = """Circuit Inventory

Capacitor: 12
PSP103VA: 251

Transient iterations = 330978
Transient timepoints = 89714
Accepted timepoints = 69668
Rejected timepoints = 20046
"""


def test_cost_reads_the_counts_and_multiplies():
    counts = channel.cost(RUSAGE)
    assert counts == {"mos": 251, "iterations": 330978, "timepoints": 89714, "rejected": 20046,
                      "evaluations": 251 * 330978}


@pytest.mark.parametrize("text", [RUSAGE.replace("PSP103VA: 251\n", ""),
                                  RUSAGE.replace("Transient iterations = 330978", "Transient iterations = lots"),
                                  RUSAGE + "Transient timepoints = 5\n"])
def test_cost_refuses_missing_or_doubled_counts(text):
    with pytest.raises(channel.spice.SimulationError):
        channel.cost(text)
