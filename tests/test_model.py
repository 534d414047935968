import dataclasses
import math

import numpy as np
import pytest

from conversionchannel import model

BOLTZMANN = 1.380649e-23
GAMMA = 0.5772156649015329

VCM = 1.6
VREFN = 0.4
UNIT = 400e-15
K = 1 / 8
STEP = K * (VCM - VREFN)
LSB = 1.2 / 4096

# cycles of each part, from the sequencer's plan
PEDESTAL_CYCLES = 1
RESET_CYCLES = 32
SIGNAL_CYCLES = 32
FINAL_CYCLES = 3


def ideal(**changes):
    return dataclasses.replace(model.Parameters.ideal(), **changes)


def charge_sum(reset, difference, offset=0.0, top_charge=0.0):
    """vint above vcm as the ramp sees it at the end of stage one, before any subtraction, with an infinite gain."""
    reference_cycles = PEDESTAL_CYCLES + RESET_CYCLES + SIGNAL_CYCLES + FINAL_CYCLES
    sample_cycles = RESET_CYCLES + SIGNAL_CYCLES

    # vint above vcm before any subtraction
    signal = reset - difference
    rise = (offset + STEP + RESET_CYCLES * K * (reset - VCM) + SIGNAL_CYCLES * K * (VCM - signal)
            + offset * K * (2 * sample_cycles + (reference_cycles - sample_cycles))
            + 2 * top_charge)
    return rise


def closed_form(reset, difference, offset=0.0):
    """Ideal code and residue above vcm with an infinite gain."""
    rise = charge_sum(reset, difference, offset)

    # The last subtraction leaves vint in (vth - STEP, vth], vth = vcm + 75 mV, and its own p2 then adds Cr Vos / Ci.
    coarse = np.ceil((rise - K * offset - 0.075) / STEP).astype(int)
    residue = rise - STEP * coarse
    levels = 0.075 - 0.0021 - 0.001148 * np.arange(128)
    fine = np.sum(np.asarray(residue)[..., None] > levels, axis=-1)
    return np.minimum(128 * coarse + fine, 4095), residue


# flicker noise through CDS

def flicker_integral(nf, wc, t0, per_decade=2000):
    """Nf/f through 4 sin^2(w t0 / 2) and 1 / (1 + (w / wc)^2), integrated over f from 0 to infinity."""
    a = wc * t0

    # With x = w t0, df / f = dx / x. Below x = 1 the integrand is smooth in ln x.
    low = np.logspace(-9, 0, 9 * per_decade + 1)
    inner = np.trapezoid(4 * np.sin(low / 2) ** 2 / (1 + (low / a) ** 2), np.log(low))

    # Above x = 1 we write 4 sin^2(x/2) = 2 (1 - cos x) and take the smooth factor as linear over each step, so
    # the cosine is integrated exactly however many periods a step spans.
    decades = math.log10(a) + 6
    high = np.logspace(0, decades, int(decades * per_decade) + 1)
    smooth = 2 / (high * (1 + (high / a) ** 2))
    slope = np.diff(smooth) / np.diff(high)

    def antiderivative(x):
        return (smooth[:-1] + slope * (x - high[:-1])) * np.sin(x) + slope * np.cos(x)

    steady = np.trapezoid(smooth, high)
    wave = np.sum(antiderivative(high[1:]) - antiderivative(high[:-1]))
    tail = a ** 2 / high[-1] ** 2
    return nf * (inner + steady - wave + tail)


@pytest.mark.parametrize("product", [10, 100, 1000, 10000])
def test_flicker_variance_matches_the_integral(product):
    nf, t0 = 3e-11, 7.2e-6
    numeric = flicker_integral(nf, product / t0, t0)
    assert model.flicker_cds_variance(nf, product / t0, t0) == pytest.approx(numeric, rel=0.02)


@pytest.mark.parametrize("product", [10, 10000])
def test_flicker_integral_rejects_a_wrong_form(product):
    nf, t0 = 3e-11, 7.2e-6
    numeric = flicker_integral(nf, product / t0, t0)
    formula = model.flicker_cds_variance(nf, product / t0, t0)
    for wrong in (2 * formula, formula / 2, 2 * nf * math.log(product)):
        assert abs(wrong / numeric - 1) > 0.05


@pytest.mark.parametrize("nf, wc, t0", [(-1e-12, 1e8, 7.2e-6), (1e-12, 0, 7.2e-6), (1e-12, 1e8, -1.0),
                                        (float("nan"), 1e8, 7.2e-6), (None, 1e8, 7.2e-6), (1e-12, 1e5, 7.2e-6)])
def test_flicker_variance_refuses_garbled_input(nf, wc, t0):
    with pytest.raises(ValueError):
        model.flicker_cds_variance(nf, wc, t0)


# parameters

def test_ideal_parameters():
    params = model.Parameters.ideal()
    assert (params.ci, params.cs, params.cr, params.cp) == (3.2e-12, 0.4e-12, 0.4e-12, 0.0)
    assert params.ramp_park == pytest.approx(1.675)
    assert params.cds_interval == pytest.approx(7.2e-6)
    assert params.kelvin == pytest.approx(300.15)


@pytest.mark.parametrize("field, value", [
    ("cs", -0.4e-12),
    ("ci", None),
    ("cr", 0.0),
    ("gain", (1e4, float("nan"))),
    ("cs", 0.4e-12 * 1e3),
    ("cs", 0.4e-12 * 1e-3),
    ("ci", 3.2),
    ("cp", -1e-15),
    ("gain_levels", (1.9, 0.7)),
    ("gain_levels", (0.7, 1.3, 1.9)),
    ("gain", (1e4, -1e4)),
    ("gain", (1e4, math.inf)),
    ("ota_offset", float("nan")),
    ("ota_offset", 30.0),
    ("vrefp", None),
    ("temperature_c", 358.15),
    ("comparator_noise", 100.0),
    ("ota_p2_noise", -1e-6),
    ("column_corner", 0.0),
    ("cds_interval", math.inf),
    ("ramp_step", 0.0),
    ("stage1_threshold", "2m"),
])
def test_garbled_parameter_fails_by_name(field, value):
    with pytest.raises(ValueError, match=field):
        ideal(**{field: value})


# known answers of the ideal converter

def test_ideal_codes_at_zero_and_full_scale():
    assert closed_form(1.4, 0.0)[0] == 192
    assert closed_form(1.4, 1.0)[0] == 3604
    params = model.Parameters.ideal()
    for reset in (1.4, 1.6):
        assert model.convert_one(params, reset, 0.0).code == 192
        assert model.convert_one(params, reset, 1.0).code == 3604


@pytest.mark.parametrize("reset, top", [(1.4, 1.0), (1.6, 1.2)])
def test_ideal_code_is_the_sum_and_the_closed_form(reset, top):
    # half-LSB offsets keep every point off an exact decision boundary
    differences = (np.arange(round(top / LSB)) + 0.5) * LSB
    result = model.convert(model.Parameters.ideal(), reset, differences)
    assert np.array_equal(result.code, np.clip(128 * result.coarse + result.fine, 0, 4095))
    codes, residue = closed_form(reset, differences)
    assert np.array_equal(result.code, codes)
    if reset == 1.6:
        assert result.code.max() == 4095 and result.coarse.max() == 33


def test_one_lsb_steps_of_the_ideal_code():
    # Regular codes are 0.98 LSB wide, so an LSB step sometimes passes a whole code.
    differences = (np.arange(3400) + 0.5) * LSB
    codes = model.transfer(model.Parameters.ideal(), 1.6, differences)
    steps = np.diff(codes)
    assert set(np.unique(steps)) == {0, 1, 2}
    assert np.all(codes[1:][steps == 0] % 128 == 0)
    doubles = codes[1:][steps == 2] // 128
    assert np.bincount(doubles).max() <= 3


def test_regular_code_steps_move_the_code_by_one():
    width = 0.001148 / (SIGNAL_CYCLES * K)
    differences = (np.arange(3400) + 0.5) * width
    codes = model.transfer(model.Parameters.ideal(), 1.6, differences)
    steps = np.diff(codes)
    assert set(np.unique(steps)) == {0, 1}

    # a wide code spans 4.2 mV at vint, 3.66 regular widths, so the code stalls for 2 or 3 steps
    stalled = codes[1:][steps == 0]
    assert np.all(stalled % 128 == 0)
    assert set(np.unique(np.bincount(stalled)[np.unique(stalled)])) <= {2, 3}


def test_ideal_vint_excursion():
    result = model.convert_one(model.Parameters.ideal(), 1.4, 0.0)
    assert result.vint_low == pytest.approx(0.8, abs=1e-12)
    assert result.vint_high == pytest.approx(1.75, abs=1e-12)
    assert not result.off_table
    sweep = model.convert(model.Parameters.ideal(), 1.4, np.linspace(0, 1.0, 401))
    assert sweep.vint_high.max() <= 1.825 + 1e-12


def test_scalar_wrapper_matches_arrays():
    params = ideal(ota_offset=1e-3)
    many = model.convert(params, [1.4, 1.6], [0.3, 0.7])
    for index, (reset, difference) in enumerate([(1.4, 0.3), (1.6, 0.7)]):
        one = model.convert_one(params, reset, difference)
        assert one.code == many.code[index]
        assert one.residue == many.residue[index]


def test_conversion_refuses_garbled_input():
    params = model.Parameters.ideal()
    with pytest.raises(ValueError):
        model.convert(params, float("nan"), 0.0)
    with pytest.raises(ValueError):
        model.convert(params, 1.4, [0.0, float("inf")])
    with pytest.raises(ValueError):
        model.convert_one(params, 1.4, [0.0, 0.1])


# finite gain

def test_infinite_gain_leaks_nothing():
    differences = (np.arange(0, 3400, 7) + 0.5) * LSB
    for offset, top_charge in ((0.0, 0.0), (2e-3, 0.0), (-1e-3, 0.0), (0.0, -0.3e-3), (1e-3, 0.4e-3)):
        result = model.convert(ideal(ota_offset=offset, top_charge=top_charge), 1.4, differences)
        rise = charge_sum(1.4, differences, offset, top_charge)
        assert np.max(np.abs(result.residue - VCM - (rise - STEP * result.coarse))) < 1e-12
        if top_charge == 0:
            assert np.array_equal(result.code, closed_form(1.4, differences, offset)[0])


def constant_gain(gain, **changes):
    return ideal(gain_levels=(0.0, 3.0), gain=(gain, gain), **changes)


def test_finite_gain_leaks_the_derived_fraction():
    # With vx = vcm + Vos - (vint - vcm) / A, the charge equation gives
    # e2 (Ci + (Ci + Cp + Con) / A) = e1 (Ci + (Ci + Cp) / A) + Q + Con Vos, with e = vint - vcm,
    # so vint leaks Con / (A Ci + Ci + Cp + Con) of e each cycle towards vcm.
    gain, cp, ci = 1000.0, 0.3e-12, 8 * UNIT
    params = constant_gain(gain, cp=cp)
    connected = 2 * UNIT
    leak = connected / (gain * ci + ci + cp + connected)
    for start in (0.4, -0.4):
        vint = np.array([VCM + start])
        for _ in range(50):
            vint = model.phase2(params, vint, 0.0, connected)
        assert vint[0] - VCM == pytest.approx(start * (1 - leak) ** 50, rel=1e-9)
        assert abs(vint[0] - VCM) < abs(start)

    # Cp enters only the step's gain error, not the leak
    assert leak == pytest.approx(connected / (ci * gain), rel=2e-3)
    assert abs(leak / ((connected + cp) / (ci * gain)) - 1) > 0.2

    # a charge and an offset on top
    offset, charge = 3e-3, UNIT * 0.7
    params = constant_gain(gain, cp=cp, ota_offset=offset)
    start = 0.2
    vint = model.phase2(params, np.array([VCM + start]), charge, connected)
    expected = (start * (ci + (ci + cp) / gain) + charge + connected * offset) / (ci + (ci + cp + connected) / gain)
    assert vint[0] - VCM == pytest.approx(expected, rel=1e-12)


def test_finite_gain_reset_level():
    # vint = vcm + Vos - (vint - vcm) / A
    gain, offset = 100.0, 5e-3
    assert model.reset_level(constant_gain(gain, ota_offset=offset)) == pytest.approx(
        VCM + offset * gain / (gain + 1), abs=1e-14)
    assert model.reset_level(ideal(ota_offset=offset)) == pytest.approx(VCM + offset, abs=1e-14)


def test_gain_table_is_integrated_between_its_points():
    levels, gains = (0.7, 1.3, 1.9), (2000.0, 8000.0, 3000.0)
    params = ideal(gain_levels=levels, gain=gains, cp=0.2e-12)
    ci, cp, connected = 8 * UNIT, 0.2e-12, 2 * UNIT

    def g(v):
        grid = np.linspace(VCM, v, 20001)
        return np.trapezoid(1 / np.interp(grid, levels, gains), grid)

    for start, charge in ((0.9, 0.3 * UNIT), (1.5, -0.6 * UNIT), (2.0, 0.1 * UNIT), (0.6, 0.0)):
        end = model.phase2(params, np.array([start]), charge, connected)[0]
        g1, g2 = g(start), g(end)
        residual = ci * (end - start) - charge + (ci + cp) * (g2 - g1) + connected * g2
        assert abs(residual) / ci < 1e-10
        # a constant gain of the first point gives a measurably different step
        assert abs(end - model.phase2(constant_gain(gains[0], cp=cp), np.array([start]), charge, connected)[0]) > 1e-6


def test_vint_outside_the_gain_table_is_counted():
    params = model.Parameters.ideal()
    inside = model.convert(dataclasses.replace(params, gain_levels=(0.7, 1.9)), 1.4, [0.0, 0.5])
    narrow = model.convert(dataclasses.replace(params, gain_levels=(1.0, 1.7)), 1.4, [0.0, 0.5])
    assert not inside.off_table.any()
    assert narrow.off_table.all()


# offset

@pytest.mark.parametrize("offset", [1e-3, -1e-3, 2e-3])
def test_offset_moves_the_zero_code(offset):
    params = ideal(ota_offset=offset)
    expected = closed_form(1.4, 0.0, offset)[0]
    for reset in (1.4, 1.6):
        assert model.convert_one(params, reset, 0.0).code == expected
    # 17.5 Vos at vint over 1.148 mV regular codes, about 15.2 codes per mV, upwards for a positive offset
    assert expected - 192 == math.floor(17.5 * offset / 0.001148 + 0.5)


def test_offset_zero_codes_by_sign():
    assert closed_form(1.4, 0.0, 1e-3)[0] == 207
    assert closed_form(1.4, 0.0, -1e-3)[0] == 177


# noise budget

def test_sampling_ktc_of_a_known_capacitor():
    kt = BOLTZMANN * 300.15
    for ci in (8 * UNIT, 16 * UNIT):
        budget = model.noise_budget(ideal(ci=ci))
        assert budget["cs_ktc"] == pytest.approx(math.sqrt(kt / (8 * UNIT)), rel=1e-12)
        # Cr is also switched in the pedestal and the three final decisions
        reference_cycles = PEDESTAL_CYCLES + RESET_CYCLES + SIGNAL_CYCLES + FINAL_CYCLES
        assert budget["cr_ktc"] == pytest.approx(math.sqrt(2 * reference_cycles * kt * UNIT) / (32 * UNIT), rel=1e-12)


def test_noise_terms_at_vint_and_in_p2():
    kt = BOLTZMANN * (85 + 273.15)
    p2, hold, comparator, column = 115e-6, 100e-6, 100e-6, 60e-6
    params = ideal(temperature_c=85, ota_p2_noise=p2, ota_hold_noise=hold, comparator_noise=comparator,
                   column_noise=column, flicker_coefficient=2e-11, column_corner=1.4e8)
    budget = model.noise_budget(params)
    gain = SIGNAL_CYCLES * K
    assert gain == 4
    assert budget["ci_reset"] == pytest.approx(math.sqrt(kt / (8 * UNIT)) / gain, rel=1e-12)
    assert budget["ota_hold"] == pytest.approx(hold / gain, rel=1e-12)
    assert budget["comparator"] == pytest.approx(comparator / gain, rel=1e-12)
    assert budget["column"] == pytest.approx(math.sqrt((RESET_CYCLES + SIGNAL_CYCLES) * K ** 2) * column / gain,
                                             rel=1e-12)
    both = RESET_CYCLES + SIGNAL_CYCLES
    alone = PEDESTAL_CYCLES + FINAL_CYCLES
    assert budget["ota_p2"] == pytest.approx(math.sqrt(both * (2 * K) ** 2 + alone * K ** 2) * p2 / gain, rel=1e-12)

    thermal = [value for name, value in budget.items() if name not in ("total", "follower_flicker")]
    assert budget["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in thermal)), rel=1e-12)
    assert budget["follower_flicker"] == pytest.approx(
        math.sqrt(2 * 2e-11 * (math.log(1.4e8 * 7.2e-6) + GAMMA)), rel=1e-12)


# linearity

def test_ideal_transfer_linearity():
    record = model.linearity(model.Parameters.ideal(), 1.6)
    assert record.missing == 0
    assert record.falls == 0
    assert record.zero_code == 192 and record.top_code == 4095
    assert record.full_codes[0] == 193 and record.full_codes[-1] == 4094

    # regular codes 1.148 mV wide at vint against 150 mV / 128 on average
    wide = record.full_codes[record.dnl > 1]
    regular = record.dnl[record.dnl <= 1]
    assert np.array_equal(wide, np.arange(256, 4095, 128))
    assert np.all(np.abs(regular - (1.148 / (150 / 128) - 1)) < 1e-3)
    assert np.all(np.abs(record.dnl[record.dnl > 1] - (4.2 / (150 / 128) - 1)) < 0.02)
    assert record.dnl_min == pytest.approx(-0.0204, abs=1e-3)
    assert record.dnl_abs == pytest.approx(2.58, abs=0.02)

    # a regular code is 0.287 mV wide at the column
    widths = np.diff(record.transitions)[record.dnl <= 1]
    assert np.all(np.abs(widths - 0.001148 / 4) < 1e-3 * LSB)


def test_threshold_difference_and_missing_codes():
    wide = model.linearity(ideal(stage1_threshold=4e-3), 1.6, top=0.4)
    assert wide.missing > 0
    assert np.all(wide.missing_codes % 128 == 1)
    assert np.all(wide.dnl[np.isin(wide.full_codes, wide.missing_codes)] == -1)
    assert wide.dnl_min == -1

    assert model.linearity(ideal(stage1_threshold=-4e-3), 1.6, top=0.4).missing > 0
    assert model.linearity(ideal(stage1_threshold=1e-3), 1.6, top=0.4).missing == 0


def test_stage_two_threshold_moves_the_fine_count():
    # the zero-difference residue sits at vcm, 72.9 mV below the first level
    for threshold, fine in ((3e-3, 61), (-3e-3, 67), (0.0, 64)):
        assert model.convert_one(ideal(stage2_threshold=threshold), 1.4, 0.0).code == 128 + fine
    low_ramp = model.linearity(ideal(stage2_threshold=-4e-3), 1.6, top=0.4)
    high_window = model.linearity(ideal(stage1_threshold=4e-3), 1.6, top=0.4)
    assert np.array_equal(low_ramp.missing_codes, high_window.missing_codes)


def test_linearity_refuses_garbled_input():
    with pytest.raises(ValueError):
        model.linearity(model.Parameters.ideal(), 1.6, top=0.0)
    with pytest.raises(ValueError):
        model.linearity(model.Parameters.ideal(), None)


@pytest.mark.parametrize("widths, low, largest", [
    ([1.0, 0.4, 1.3, 1.3], -0.6, 0.6),
    ([1.0, 0.8, 1.7, 0.5], -0.5, 0.7),
])
def test_dnl_picks_the_worst_in_both_orders(widths, low, largest):
    for order in (widths, widths[::-1]):
        transitions = np.concatenate(([0.25], 0.25 + np.cumsum(order)))
        dnl = model.dnl_from_transitions(transitions)
        assert dnl == pytest.approx(np.array(order) - 1)
        assert dnl.min() == pytest.approx(low)
        assert np.abs(dnl).max() == pytest.approx(largest)


def test_headroom_picks_the_worst_reset_in_both_orders():
    params = constant_gain(1000.0, cp=0.3e-12)
    low = model.headroom(params, (1.4,))
    high = model.headroom(params, (1.6,))
    assert low.zero_code != high.zero_code and low.full_margin != high.full_margin
    for resets in ((1.4, 1.6), (1.6, 1.4)):
        both = model.headroom(params, resets)
        assert both.zero_code == min(low.zero_code, high.zero_code)
        assert both.full_margin == min(low.full_margin, high.full_margin)
    assert model.headroom(model.Parameters.ideal()) == model.Headroom(zero_code=192, full_margin=491)
    with pytest.raises(ValueError):
        model.headroom(params, ())


# offset window

def test_vint_range_known_low_and_both_orders():
    # At reset 1.4 V the reset phase ends 0.8 V above ground after one subtraction, and each mV of offset adds
    # 1 + K in the reset and the pedestal and 2 K in each of the 32 reset cycles.
    for offset in (0.0, 2e-3, -3e-3):
        low, high = model.vint_range(ideal(ota_offset=offset), (1.4,))
        assert low == pytest.approx(0.8 + offset * (1 + K + 64 * K), abs=1e-12)
    params = constant_gain(1000.0, cp=0.3e-12, ota_offset=1e-3)
    both = model.vint_range(params, (1.4, 1.6))
    assert both == model.vint_range(params, (1.6, 1.4))
    assert both[0] == min(model.vint_range(params, (reset,))[0] for reset in (1.4, 1.6))
    assert both[1] == max(model.vint_range(params, (reset,))[1] for reset in (1.4, 1.6))


def test_offset_window_ends():
    params = model.Parameters.ideal()
    window = model.offset_window(params, checked=(0.7, 1.9))
    assert window.low == pytest.approx(-0.1 / (1 + 65 * K), abs=10e-6)
    assert 0.0 < window.high < 30e-3
    assert model.vint_range(dataclasses.replace(params, ota_offset=window.high))[1] == pytest.approx(1.9, abs=0.2e-3)
    narrow = model.offset_window(params, checked=(0.75, 1.85))
    assert window.low < narrow.low < 0.0 < narrow.high < window.high
    assert model.offset_window(params, checked=(0.0, 5.0)) == model.OffsetWindow(low=-13e-3, high=30e-3)


@pytest.mark.parametrize("checked, bounds", [((1.9, 0.7), (-13e-3, 30e-3)), ((0.7, 1.9), (1e-3, 30e-3)),
                                             ((0.85, 1.9), (-13e-3, 30e-3))])
def test_offset_window_refuses_garbled_input(checked, bounds):
    with pytest.raises(ValueError):
        model.offset_window(model.Parameters.ideal(), checked=checked, bounds=bounds)


# agreement with the transistors

def test_fit_error_known_answer():
    transistor = [200, 1054, 1900, 2750, 1903]
    modelled = [100, 525, 950, 1375, 950]
    # the fit is 2 m, which misses 1054 by 4
    assert model.fit_error(transistor, modelled) == pytest.approx(4.0)
    transistor[4] = 1895
    assert model.fit_error(transistor, modelled) == pytest.approx(5.0)


def test_fit_error_depends_on_the_order_of_its_inputs():
    transistor = [200, 1054, 1900, 2750, 1903]
    modelled = [100, 525, 950, 1375, 950]
    # onto the model's scale the fit is t / 2, which misses 525 by 2
    assert model.fit_error(modelled, transistor) == pytest.approx(2.0)
    assert model.fit_error(transistor, modelled, anchors=(3, 0)) == pytest.approx(4.0)


@pytest.mark.parametrize("transistor, modelled, anchors", [
    ([200, 1054, 1900, 2750, 1903], [100, 525, 950, 1375], (0, 3)),
    ([200, 1054, 1900, 2750], [100, 525, 950, 1375, 950], (0, 3)),
    ([200, 1054, 1900, 2750, 1903], [100, 525, 950, 100, 950], (0, 3)),
    ([200, 1054, float("nan"), 2750, 1903], [100, 525, 950, 1375, 950], (0, 3)),
    ([200, 1054, 1900, 2750, 1903], [100, 525, 950, 1375, 950], (0, 5)),
    ([200, 1054, 1900, 2750, 1903], [100, 525, 950, 1375, 950], (2, 2)),
])
def test_fit_error_refuses_garbled_input(transistor, modelled, anchors):
    with pytest.raises(ValueError):
        model.fit_error(transistor, modelled, anchors)
