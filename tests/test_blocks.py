import math

import pytest

from conversionchannel import blocks, spice
from conversionchannel.corners import ROOT

EXTRACTED = """
.subckt integrator vdda vss vcm vrefp vrefn col vint vbn vbnc vbp vbpc ir irb
X3 sum vint cap_cmim l=16.3u w=16.3u
X4 sum vint cap_cmim l=16.3u w=16.3u
X5 sum vint cap_cmim l=16.3u w=16.3u
X6 sum vint cap_cmim l=16.3u w=16.3u
X7 sum vint cap_cmim l=16.3u w=16.3u
X8 sum vint cap_cmim l=16.3u w=16.3u
X9 sum vint cap_cmim l=16.3u w=16.3u
X10 sum vint cap_cmim l=16.3u w=16.3u
X11 vss vss cap_cmim l=16.3u w=16.3u
X12 xref_top xref_bottom cap_cmim l=16.3u w=16.3u
X13 top bottom cap_cmim l=16.3u w=16.3u
Cw1 sum vint 17f
Cw2 vss sum 4.2e-14
Cw3 sum vdda 1.0e-14
Cw4 top bottom 3f
.ends integrator
"""


def test_spice_numbers():
    assert blocks.spice_number("16.3u") == pytest.approx(16.3e-6)
    assert blocks.spice_number("2.77672e-15") == pytest.approx(2.77672e-15)
    assert blocks.spice_number("1meg") == pytest.approx(1e6)
    assert blocks.spice_number("3M") == pytest.approx(3e-3)
    with pytest.raises(ValueError):
        blocks.spice_number("sum")


def test_capacitors_of_the_schematic():
    paths, across, elsewhere = blocks.capacitor_paths(blocks.netlist_text())
    assert paths["ci"] == [f"xchannel.xintegrator.xci{index}.c1" for index in range(1, 9)]
    assert paths["cs"] == ["xchannel.xintegrator.xcs.c1"]
    assert paths["cr"] == ["xchannel.xintegrator.xref.xcr.c1"]
    assert across == 0 and elsewhere == 0


def test_capacitors_of_an_extraction():
    paths, across, elsewhere = blocks.capacitor_paths(EXTRACTED)
    assert len(paths["ci"]) == 8 and "xchannel.xintegrator.x3.c1" in paths["ci"]
    assert paths["cs"] == ["xchannel.xintegrator.x13.c1"]
    assert paths["cr"] == ["xchannel.xintegrator.x12.c1"]
    assert across == pytest.approx(17e-15)
    assert elsewhere == pytest.approx(52e-15)


def test_capacitors_missing_or_extra_fail():
    with pytest.raises(ValueError, match="Cs"):
        blocks.capacitor_paths(EXTRACTED.replace("X13 top bottom", "X13 top vss"))
    with pytest.raises(ValueError, match="9 Ci"):
        blocks.capacitor_paths(EXTRACTED.replace("X11 vss vss", "X11 sum vint"))
    with pytest.raises(ValueError, match="no integrator"):
        blocks.capacitor_paths(EXTRACTED.replace("integrator", "other"))


def test_capacitances_add_units_and_refuse_implausible_ones():
    paths = {"ci": ["a", "b"], "cs": ["c"]}
    found = {"ci_unit0": 400e-15, "ci_unit1": 402e-15, "cs_unit0": 401e-15}
    assert blocks.capacitances(found, paths) == {"ci": pytest.approx(802e-15), "cs": pytest.approx(401e-15)}
    with pytest.raises(spice.SimulationError):
        blocks.capacitances({**found, "ci_unit1": 0.4}, paths)
    with pytest.raises(spice.SimulationError):
        blocks.capacitances({"ci_unit0": 400e-15, "cs_unit0": 401e-15}, paths)


def raw(path, names, points, plot="Noise Spectral Density Curves"):
    lines = ["Title: test", "Date: now", f"Plotname: {plot}", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines.append("Values:")
    for number, values in enumerate(points):
        lines.append(f" {number}\t{values[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_spectra_read_and_split(tmp_path):
    names = ["frequency", "onoise_spectrum", "onoise_n.xa.m1.nsg13_hv_nmos", "onoise_n.xa.m1.nsg13_hv_nmos_flicker",
             "onoise_n.xa.m1.nsg13_hv_nmos_flicker", "onoise_n.xa.m1.nsg13_hv_nmos_idid", "onoise_r.xb.r1",
             "onoise_r.xb.r1_1overf", "onoise_r.xb.r1_thermal"]
    # device a: 5 in all, flicker 3 (and a second flicker generator of 0), so thermal 4; device b: thermal 2
    points = [[1e3, math.sqrt(29), 5, 3, 0, 4, 2, 0, 2], [1e4, math.sqrt(29), 5, 0, 3, 4, 2, 0, 2]]
    raw(tmp_path / "noise.raw", names, points)
    frequencies, vectors = blocks.read_spectra(tmp_path / "noise.raw")
    assert frequencies == [1e3, 1e4]
    assert len(vectors["onoise_n.xa.m1.nsg13_hv_nmos_flicker"]) == 2
    spectra = blocks.device_spectra(vectors)
    assert set(spectra) == {"n.xa.m1.nsg13_hv_nmos", "r.xb.r1"}
    assert spectra["n.xa.m1.nsg13_hv_nmos"][0] == pytest.approx([4, 4])
    assert spectra["n.xa.m1.nsg13_hv_nmos"][1] == pytest.approx([3, 3])
    assert spectra["r.xb.r1"][0] == pytest.approx([2, 2])
    blocks.check_spectra(frequencies, vectors, spectra, "noise.raw")

    # a device that does not add up to the output fails, and so does a file that is not a noise spectrum
    vectors["onoise_spectrum"] = [[10.0, 10.0]]
    with pytest.raises(spice.SimulationError, match="add up|against"):
        blocks.check_spectra(frequencies, vectors, spectra, "noise.raw")
    raw(tmp_path / "ac.raw", names, points, plot="AC Analysis")
    with pytest.raises(spice.SimulationError, match="no noise spectrum"):
        blocks.read_spectra(tmp_path / "ac.raw")
    raw(tmp_path / "short.raw", names, [points[0][:-1]])
    with pytest.raises(spice.SimulationError, match="values for"):
        blocks.read_spectra(tmp_path / "short.raw")


def test_integrate_known_band():
    # a flat 10 nV/rtHz over 1 MHz is 10 uV rms; the points' spacing does not matter
    assert blocks.integrate([0.0, 1e6], [10e-9, 10e-9]) == pytest.approx(10e-6)
    assert blocks.integrate([0.0, 2.5e5, 1e6], [10e-9] * 3) == pytest.approx(10e-6)
    # the power, not the density, is averaged between points
    assert blocks.integrate([0.0, 1e6], [0.0, 10e-9]) == pytest.approx(10e-6 / math.sqrt(2))


def test_band_noise_picks_devices():
    spectra = {"n.xp2.xm1.nsg13_hv_nmos": ([3.0, 3.0], [1.0, 1.0]), "n.xbias.xmn1.nsg13_hv_nmos": ([4.0, 4.0], [0, 0]),
               "n.xnstsum_p2.nsg13_hv_nmos": ([100.0, 100.0], [0, 0])}
    frequencies = [0.0, 1.0]
    assert blocks.band_noise(frequencies, spectra, (".xp2.", ".xbias.")) == pytest.approx(5.0)
    assert blocks.band_noise(frequencies, spectra, (".xp2.", ".xbias."), (".xbias.",)) == pytest.approx(3.0)
    with pytest.raises(spice.SimulationError, match="no device"):
        blocks.band_noise(frequencies, spectra, (".xcol.",))


def test_thresholds_deck_keeps_its_lines():
    deck = blocks.thresholds_deck("tt", "klu", "4n", extra="echo extra")
    assert "tran 1n 4300n 0 4n" in deck and "rshunt=1e12 klu" in deck
    assert blocks.THRESHOLD_LINES not in deck and "vstrobe" in deck.lower()
    assert deck.index("echo extra") < deck.index("quit 0")
    assert (ROOT / "circuits" / "channel.spice").as_posix() in deck


def _closed(plan, name, end=4300.0):
    if name != "rrefn":
        return plan[name]
    closed, start = [], 0.0
    for opened, closes in sorted(plan["rrefn_open"]):
        if opened > start:
            closed.append((start, opened))
        start = closes
    return closed + [(start, end)]


@pytest.mark.parametrize("first,second", [("rrefp", "rrefn"), ("scol", "sref"), ("stcm", "stsum"),
                                           ("rtcm", "rtsum")])
def test_thresholds_plan_breaks_before_make(first, second):
    # The deck's lines hold the sequencer's 25 ns gap between the two switches of a pair, edges included.
    plan = blocks.thresholds_plan()
    for a_start, a_stop in _closed(plan, first):
        for b_start, b_stop in _closed(plan, second):
            assert b_start >= a_stop + 20.0 or a_start >= b_stop + 20.0, (first, a_start, second, b_start)


def test_thresholds_lines_are_one_source_and_resistor_each():
    text = blocks.thresholds_lines()
    for name in ("ir", "stcm", "stsum", "scol", "sref", "rtcm", "rtsum", "rrefp", "rrefn", "strobe"):
        assert f"V{name} {name}_source 0 PWL(" in text and f"R{name} {name}_source {name} 200" in text
    # rrefn starts closed, every other line open
    assert "Vrrefn rrefn_source 0 PWL(0n {vddd}" in text and "Vrrefp rrefp_source 0 PWL(0n 0" in text
