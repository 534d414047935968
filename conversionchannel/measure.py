"""Measurements of the channel bench: codes, linearity, level search and capture margin."""

import bisect
import math

FULL_CODE = 4095
FINE_STEPS = 128


def code_sum(coarse, fine):
    """128 D + F, saturated at 0 and 4095."""
    for name, value, top in (("D", coarse, 63), ("F", fine, FINE_STEPS)):
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value <= top:
            raise ValueError(f"{name} = {value!r} lies outside 0 to {top}")
    return max(0, min(FULL_CODE, FINE_STEPS * coarse + fine))


def bits_to_int(levels, supply):
    """An unsigned number from logic levels given least significant first.

    A level between 30 % and 70 % of the supply is neither 0 nor 1, and fails."""
    if not levels:
        raise ValueError("no bits")
    if not supply > 0:
        raise ValueError(f"supply {supply!r} is not positive")
    value = 0
    for index, level in enumerate(levels):
        if level is None or not math.isfinite(level):
            raise ValueError(f"bit {index} has no level")
        share = level / supply
        if 0.3 < share < 0.7 or share < -0.2 or share > 1.2:
            raise ValueError(f"bit {index} sits at {level:.3f} V, not a logic level of {supply} V")
        value |= (share >= 0.5) << index
    return value


def inner_error(codes):
    """Largest distance of the quarter and half-scale codes from the line through zero and three-quarter scale.

    codes: {0.0: code, 0.25: code, 0.5: code, 0.75: code}, keyed by the share of full scale."""
    return inner_error_delivered({share: (share, code) for share, code in codes.items()})


def inner_error_delivered(points):
    """inner_error judged against the delivered differences instead of the targets.

    points: {0.0: (difference, code), 0.25: ..., 0.5: ..., 0.75: ...}, keyed by the share of full scale, with
    the difference each conversion got. The line runs through the zero and three-quarter points, and the
    quarter and half-scale codes are read against it at their own differences."""
    needed = (0.0, 0.25, 0.5, 0.75)
    missing = [share for share in needed if share not in points]
    if missing:
        raise ValueError(f"codes missing at {missing}")
    (x_low, low), (x_high, high) = points[0.0], points[0.75]
    if x_high == x_low:
        raise ValueError("zero and three-quarter scale got the same difference")
    worst = 0.0
    for share in (0.25, 0.5):
        x, code = points[share]
        distance = code - (low + (high - low) * (x - x_low) / (x_high - x_low))
        if abs(distance) > abs(worst):
            worst = distance
    return abs(worst), worst


def shift_error_delivered(half, half_top, lsb):
    """Code difference of two conversions less what their delivered differences differ by, in LSB.

    half, half_top: (difference, code) of the same target difference at two reset levels."""
    if not lsb > 0:
        raise ValueError(f"LSB must be positive, got {lsb}")
    return (half_top[1] - half[1]) - (half_top[0] - half[0]) / lsb


def secant(function, target, first, second, tolerance, steps):
    """x where function(x) = target within tolerance, by at most STEPS evaluations after the first two."""
    x0, x1 = first, second
    y0, y1 = function(x0) - target, function(x1) - target
    for _ in range(steps):
        if abs(y1) <= tolerance:
            return x1, y1
        if y1 == y0:
            raise RuntimeError(f"the search stalled at {x1:.6f}: two points gave the same level")
        x0, x1 = x1, x1 - y1 * (x1 - x0) / (y1 - y0)
        y0, y1 = y1, function(x1) - target
    if abs(y1) <= tolerance:
        return x1, y1
    raise RuntimeError(f"the search missed by {y1 * 1e3:.4f} mV after {steps} steps")


def crossings(times, values, level, rising=None):
    """Times where VALUES crosses LEVEL, interpolated; rising True or False keeps one direction."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after and rising is not False or before >= 0 > after and rising is not True:
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def capture_margin(clock_edges, decision_changes, deadline, window):
    """Least slack of the decision against DEADLINE after each clock edge, and the largest delay.

    Each change of the decision within WINDOW after an edge is timed from that edge."""
    delays = []
    for edge in clock_edges:
        delays += [change - edge for change in decision_changes if 0 <= change - edge < window]
    if not delays:
        raise ValueError("the decision never changed after a strobe")
    return deadline - max(delays), max(delays)


def mean_at(times, values, instants):
    """Mean of VALUES, linearly interpolated at each of INSTANTS, which must lie inside the waveform."""
    if not instants:
        raise ValueError("no instants")
    if len(times) != len(values) or len(times) < 2:
        raise ValueError(f"{len(times)} times against {len(values)} values")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the times are not in order")
    total = 0.0
    for when in instants:
        if not times[0] <= when <= times[-1]:
            raise ValueError(f"{when} s lies outside the waveform, {times[0]} to {times[-1]} s")
        index = max(1, bisect.bisect_left(times, when))
        span = times[index] - times[index - 1]
        share = (when - times[index - 1]) / span if span > 0 else 1.0
        level = values[index - 1] + share * (values[index] - values[index - 1])
        if not math.isfinite(level):
            raise ValueError(f"no level at {when} s")
        total += level
    return total / len(instants)
