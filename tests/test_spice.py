import pytest

from conversionchannel import spice


def test_values_reads_prints_and_measures():
    text = """
gain_db = 7.8947e+01
idda                =  -2.466438e-04 from=  4.100000e-07 to=  2.201000e-05
bit7                =  1.200000e+00
v(col) = 1.4
"""
    found = spice.values(text)
    assert found["gain_db"] == pytest.approx(78.947)
    assert found["idda"] == pytest.approx(-2.466438e-4)
    assert found["bit7"] == pytest.approx(1.2)
    assert found["v(col)"] == pytest.approx(1.4)


def test_values_skips_failed_measures():
    text = """
Error: measure  bit7  find(AT) : out of interval
 meas tran bit7 find v(a7) at=22105n failed!
"""
    assert "bit7" not in spice.values(text)


@pytest.mark.parametrize("text, code", [
    ("doAnalyses: TRAN:  Timestep too small; time = 1.1e-05", 0),
    ("tran simulation(s) aborted", 0),
    ("Error: Could not find include file x.spice", 0),
    ("all fine", 1),
])
def test_check_fails_a_broken_run(text, code, tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.check(text, code, tmp_path / "run.log")


def test_check_passes_a_clean_run(tmp_path):
    spice.check("gain_db = 78\nNote: Simulation executed from .control section", 0, tmp_path / "run.log")


def test_progress_cycles_read_in_order():
    text = "Note: x\nsequencer cycle 8 at 2010000\nnoise\nsequencer cycle 16 at 3610000\n sequencer cycle 24 at 1\n"
    assert spice.progress_cycles(text) == [8, 16]
    assert spice.progress_cycles("sequencer cycle x at 5\n") == []
