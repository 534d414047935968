import pytest

from conversionchannel import corners


def test_model_lines_take_signoff_files_when_given(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    assert corners.model_lines("tt", ["bias"]) == ".include /run/header.spice\n.include /run/cells.spice\n"


def test_model_lines_fall_back_to_the_corner_and_schematics(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    text = corners.model_lines("ff_hot", ["bias", "column"])
    assert "mos_ff" in text and ".temp 85" in text
    assert text.index("circuits/bias.spice") < text.index("circuits/column.spice")


def test_unknown_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(KeyError):
        corners.model_lines("nocorner", ["bias"])
