import json
import math
from pathlib import Path

import pytest

from conversionchannel import measure

CASES = Path(__file__).parent / "cases"


# code sum

def test_code_sum_places_coarse_at_128():
    assert measure.code_sum(1, 64) == 192
    assert measure.code_sum(0, 128) == 128
    assert measure.code_sum(2, 0) == 256


def test_code_sum_keeps_f_128_above_127():
    # F counts 0 to 128, so 128 must carry into the next segment rather than wrap
    assert measure.code_sum(5, 128) == measure.code_sum(6, 0)
    assert measure.code_sum(5, 127) == measure.code_sum(6, 0) - 1


def test_code_sum_saturates_at_full_scale():
    assert measure.code_sum(31, 127) == 4095
    assert measure.code_sum(32, 0) == 4095
    assert measure.code_sum(33, 100) == 4095
    assert measure.code_sum(31, 126) == 4094


@pytest.mark.parametrize("coarse, fine", [(-1, 0), (0, -1), (64, 0), (0, 129), (1.5, 0), ("1", 2), (None, 3), (True, 3)])
def test_code_sum_refuses_bad_counts(coarse, fine):
    with pytest.raises(ValueError):
        measure.code_sum(coarse, fine)


# logic levels

def test_bits_read_least_significant_first():
    assert measure.bits_to_int([1.2, 0.0, 0.0, 1.2], 1.2) == 9
    assert measure.bits_to_int([0.0, 1.2, 1.2], 1.2) == 6
    assert measure.bits_to_int([0.01, 1.08], 1.08) == 2


@pytest.mark.parametrize("levels, supply", [([0.6], 1.2), ([1.2, 0.5], 1.2), ([float("nan")], 1.2), ([None], 1.2),
                                            ([], 1.2), ([1.2], 0), ([3.3], 1.2), ([-0.5], 1.2)])
def test_bits_refuse_garbled_levels(levels, supply):
    with pytest.raises(ValueError):
        measure.bits_to_int(levels, supply)


# linearity

@pytest.mark.parametrize("name", ["straight", "quarter_high", "half_low", "falling"])
def test_inner_error_against_known_lines(name):
    case = json.loads((CASES / "line_codes.json").read_text())[name]
    codes = {float(share): code for share, code in case["codes"].items()}
    error, signed = measure.inner_error(codes)
    assert error == pytest.approx(case["error"], abs=1e-5)
    assert signed == pytest.approx(case["signed"], abs=1e-5)


def test_inner_error_picks_worst_in_either_order():
    low_first = {0.0: 0, 0.25: 1005, 0.5: 1990, 0.75: 3000}
    high_first = {0.0: 0, 0.25: 990, 0.5: 2005, 0.75: 3000}
    assert measure.inner_error(low_first)[0] == pytest.approx(10.0)
    assert measure.inner_error(high_first)[0] == pytest.approx(10.0)
    assert measure.inner_error(low_first)[1] == pytest.approx(-10.0)


def test_inner_error_needs_four_codes():
    with pytest.raises(ValueError):
        measure.inner_error({0.0: 0, 0.25: 1000, 0.75: 3000})


# level search

def test_secant_finds_a_level_on_a_gain_below_one():
    level, error = measure.secant(lambda x: 0.86 * (x - 1.2), 1.4, 2.6, 2.65, 1e-6, 12)
    assert level == pytest.approx(1.2 + 1.4 / 0.86, abs=2e-6)
    assert abs(error) <= 1e-6


def test_secant_follows_a_falling_function():
    level, _ = measure.secant(lambda x: 3.0 - 0.9 * x, 0.5, 1.0, 1.1, 1e-7, 12)
    assert level == pytest.approx(2.5 / 0.9, abs=1e-6)


def test_secant_gives_up_after_its_steps():
    with pytest.raises(RuntimeError):
        measure.secant(lambda x: math.atan(x) * 1e-3, 1.0, 0.0, 0.1, 1e-9, 5)


def test_secant_stops_on_a_flat_function():
    with pytest.raises(RuntimeError):
        measure.secant(lambda x: 0.3, 1.0, 0.0, 0.1, 1e-6, 5)


# capture margin

def test_crossings_are_interpolated_and_filtered_by_direction():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 1.0, 1.0, 0.0]
    assert measure.crossings(times, values, 0.5) == pytest.approx([0.5, 2.5])
    assert measure.crossings(times, values, 0.5, rising=True) == pytest.approx([0.5])
    assert measure.crossings(times, values, 0.5, rising=False) == pytest.approx([2.5])


def test_capture_margin_from_a_recorded_decision():
    columns = [[float(word) for word in line.split()] for line in (CASES / "decision_waves.txt").read_text().split("\n") if line.strip()]
    times = [row[0] for row in columns]
    clock = [row[1] for row in columns]
    decision = [row[3] for row in columns]
    edges = measure.crossings(times, clock, 0.6, rising=True)
    changes = measure.crossings(times, decision, 0.6)
    margin, delay = measure.capture_margin(edges, changes, 50e-9, 100e-9)
    assert edges == pytest.approx([10.5e-9])
    assert delay == pytest.approx(20.5e-9)
    assert margin == pytest.approx(29.5e-9)


def test_capture_margin_takes_the_latest_decision():
    early_first = measure.capture_margin([0.0, 200e-9], [10e-9, 240e-9], 50e-9, 100e-9)
    late_first = measure.capture_margin([0.0, 200e-9], [40e-9, 210e-9], 50e-9, 100e-9)
    assert early_first[0] == pytest.approx(10e-9)
    assert late_first[0] == pytest.approx(10e-9)


def test_capture_margin_fails_without_decisions():
    with pytest.raises(ValueError):
        measure.capture_margin([0.0], [500e-9], 50e-9, 100e-9)


# phase means

def test_mean_at_interpolates_a_ramp():
    times = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 1.0, 2.0, 0.0]
    assert measure.mean_at(times, values, [0.5]) == pytest.approx(0.5)
    assert measure.mean_at(times, values, [0.5, 1.5, 3.0]) == pytest.approx((0.5 + 1.5 + 1.0) / 3)
    assert measure.mean_at(times, values, [0.0, 4.0]) == pytest.approx(0.0)


@pytest.mark.parametrize("times, values, instants", [
    ([0.0, 1.0], [0.0, 1.0], [1.5]),
    ([0.0, 1.0], [0.0, 1.0], [-0.1]),
    ([0.0, 1.0], [0.0, 1.0], []),
    ([0.0, 1.0, 2.0], [0.0, 1.0], [0.5]),
    ([1.0, 0.0], [0.0, 1.0], [0.5]),
    ([0.0, 1.0], [0.0, float("nan")], [0.5]),
])
def test_mean_at_refuses_bad_input(times, values, instants):
    with pytest.raises(ValueError):
        measure.mean_at(times, values, instants)


def test_inner_error_delivered_reads_codes_at_their_own_differences():
    # A converter exactly on its line, fed differences off their targets, shows no inner error here,
    # while the error against the targets shows the inputs' departure.
    lsb = 1.2 / 4096
    differences = {0.0: 0.0001, 0.25: 0.2497, 0.5: 0.5004, 0.75: 0.7499}
    points = {share: (x, 192 + x / lsb) for share, x in differences.items()}
    assert measure.inner_error_delivered(points)[0] == pytest.approx(0.0, abs=1e-9)
    codes = {share: code for share, (_, code) in points.items()}
    assert measure.inner_error(codes)[0] > 1.0


def test_inner_error_delivered_keeps_the_sign_and_needs_four_points():
    points = {0.0: (0.0, 0.0), 0.25: (0.25, 1010.0), 0.5: (0.5, 1995.0), 0.75: (0.75, 3000.0)}
    assert measure.inner_error_delivered(points) == (pytest.approx(10.0), pytest.approx(10.0))
    with pytest.raises(ValueError, match="missing"):
        measure.inner_error_delivered({0.0: (0.0, 0), 0.75: (0.75, 3000)})
    with pytest.raises(ValueError, match="same difference"):
        measure.inner_error_delivered({share: (0.1, 5) for share in (0.0, 0.25, 0.5, 0.75)})


def test_shift_error_delivered():
    lsb = 1.2 / 4096
    # the top conversion got 1 LSB more difference and read 1 more code: no shift
    assert measure.shift_error_delivered((0.5, 1900), (0.5 + lsb, 1901), lsb) == pytest.approx(0.0)
    assert measure.shift_error_delivered((0.5, 1900), (0.5, 1897), lsb) == pytest.approx(-3.0)
    with pytest.raises(ValueError):
        measure.shift_error_delivered((0.5, 1900), (0.5, 1897), 0.0)
