"""Error and noise model of the channel, one conversion followed cycle by cycle."""

import math
import numbers
from dataclasses import dataclass, replace

import numpy as np

BOLTZMANN = 1.380649e-23
EULER_GAMMA = 0.5772156649015329
ZERO_CELSIUS = 273.15

FULL_CODE = 4095
FINE_LEVELS = 128
CODE_STEPS = 4096
FULL_SCALE = 1.0

# cycle plan of the sequencer, in clk5 cycles from the accepted start
PEDESTAL = 1
RESET_FIRST = 2
GAP_FIRST = 34
SIGNAL_FIRST = 38
FINAL_FIRST = 70
RAMP_FIRST = 73

# limits of a plausible parameter
CAPACITANCE_RANGE = (1e-15, 100e-12)
VOLTAGE_RANGE = (-1.0, 5.0)
TEMPERATURE_RANGE = (-60.0, 200.0)
NOISE_LIMIT = 10e-3
INTERVAL_RANGE = (1e-9, 1.0)

# settled vint range where the ota bench holds the gain row, and the offsets that the pedestal keeps on scale
GAIN_CHECKED = (0.7, 1.9)
OFFSET_BOUNDS = (-13e-3, 30e-3)

# solver and sweep settings
NEWTON_STEPS = 4
RESIDUAL_LIMIT = 1e-12
GRID_PER_LSB = 16
BISECTION_STEPS = 7
OFFSET_BISECTION_STEPS = 12


def _part(cycle):
    if cycle == PEDESTAL:
        return "pedestal"
    if RESET_FIRST <= cycle < GAP_FIRST:
        return "reset"
    if GAP_FIRST <= cycle < SIGNAL_FIRST:
        return "gap"
    if SIGNAL_FIRST <= cycle < FINAL_FIRST:
        return "signal"
    return "final"


CYCLES = tuple((cycle, _part(cycle)) for cycle in range(PEDESTAL, RAMP_FIRST))


def _samples(part):
    return part in ("reset", "signal")


def _references(part):
    return part != "gap"


# parameters

def _number(name, value, finite=True):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} = {value!r} is not a number")
    value = float(value)
    if math.isnan(value) or (finite and math.isinf(value)):
        raise ValueError(f"{name} = {value!r} is not finite")
    return value


def _within(name, value, low, high, unit):
    if not low <= value <= high:
        raise ValueError(f"{name} = {value!r} {unit} lies outside {low:g} to {high:g} {unit}")
    return value


def _capacitance(name, value, zero_allowed=False):
    value = _number(name, value)
    if value < 0 or (value == 0 and not zero_allowed):
        raise ValueError(f"{name} = {value!r} F is not a positive capacitance")
    if value == 0:
        return value
    return _within(name, value, *CAPACITANCE_RANGE, "F")


def _voltage(name, value):
    return _within(name, _number(name, value), *VOLTAGE_RANGE, "V")


def _noise(name, value):
    value = _number(name, value)
    return _within(name, value, 0.0, NOISE_LIMIT, "V rms")


def _sequence(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, (str, bytes)) or not hasattr(value, "__len__"):
        raise ValueError(f"{name} = {value!r} is not a sequence")
    return tuple(value)


@dataclass(frozen=True, kw_only=True)
class Parameters:
    """Block figures of one corner (and mismatch sample) in SI units."""

    ci: float
    cs: float
    cr: float
    cp: float
    gain_levels: tuple
    gain: tuple
    ota_offset: float
    top_charge: float
    stage1_threshold: float
    stage2_threshold: float
    vrefp: float = 1.6
    vrefn: float = 0.4
    # None parks the ramp at vrefp + 75 mV. The value is filled in here, so replace() of vrefp alone keeps it.
    ramp_park: float = None
    ramp_first: float = 0.0021
    ramp_step: float = 0.001148
    temperature_c: float
    ota_p2_noise: float
    ota_hold_noise: float
    comparator_noise: float
    column_noise: float
    flicker_coefficient: float
    column_corner: float
    cds_interval: float = 36 * 200e-9

    def __post_init__(self):
        def store(name, value):
            object.__setattr__(self, name, value)

        # capacitors
        for name in ("ci", "cs", "cr"):
            store(name, _capacitance(name, getattr(self, name)))
        store("cp", _capacitance("cp", self.cp, zero_allowed=True))

        # gain table
        levels = _sequence("gain_levels", self.gain_levels)
        gains = _sequence("gain", self.gain)
        if len(levels) != len(gains):
            raise ValueError(f"gain_levels has {len(levels)} entries and gain {len(gains)}")
        if len(levels) < 2:
            raise ValueError(f"gain_levels = {levels!r} needs at least two entries")
        levels = tuple(_voltage("gain_levels", level) for level in levels)
        if any(upper <= lower for lower, upper in zip(levels, levels[1:])):
            raise ValueError(f"gain_levels = {levels!r} is not strictly ascending")
        gains = tuple(_number("gain", value, finite=False) for value in gains)
        if any(value <= 0 for value in gains):
            raise ValueError(f"gain = {gains!r} holds a value that is not positive")
        if len({math.isinf(value) for value in gains}) > 1:
            raise ValueError(f"gain = {gains!r} mixes finite and infinite entries")
        store("gain_levels", levels)
        store("gain", gains)

        # voltages
        if self.ramp_park is None:
            store("ramp_park", _voltage("vrefp", self.vrefp) + 0.075)
        for name in ("ota_offset", "top_charge", "stage1_threshold", "stage2_threshold", "vrefp", "vrefn",
                     "ramp_park", "ramp_first", "ramp_step"):
            store(name, _voltage(name, getattr(self, name)))
        if self.vrefp <= self.vrefn:
            raise ValueError(f"vrefp = {self.vrefp!r} V does not lie above vrefn = {self.vrefn!r} V")
        if self.ramp_step <= 0:
            raise ValueError(f"ramp_step = {self.ramp_step!r} V is not a positive step")

        # temperature
        store("temperature_c", _within("temperature_c", _number("temperature_c", self.temperature_c),
                                       *TEMPERATURE_RANGE, "C"))

        # noise
        for name in ("ota_p2_noise", "ota_hold_noise", "comparator_noise", "column_noise"):
            store(name, _noise(name, getattr(self, name)))
        flicker = _number("flicker_coefficient", self.flicker_coefficient)
        store("flicker_coefficient", _within("flicker_coefficient", flicker, 0.0, NOISE_LIMIT ** 2, "V^2"))
        corner = _number("column_corner", self.column_corner)
        if corner <= 0:
            raise ValueError(f"column_corner = {corner!r} rad/s is not positive")
        store("column_corner", corner)
        store("cds_interval", _within("cds_interval", _number("cds_interval", self.cds_interval),
                                      *INTERVAL_RANGE, "s"))

    @classmethod
    def ideal(cls, temperature_c=27):
        unit = 400e-15
        return cls(ci=8 * unit, cs=unit, cr=unit, cp=0.0, gain_levels=(0.7, 1.9), gain=(math.inf, math.inf),
                   ota_offset=0.0, top_charge=0.0, stage1_threshold=0.0, stage2_threshold=0.0,
                   temperature_c=temperature_c, ota_p2_noise=0.0, ota_hold_noise=0.0, comparator_noise=0.0,
                   column_noise=0.0, flicker_coefficient=0.0, column_corner=1 / 7e-9)

    @property
    def kelvin(self):
        return self.temperature_c + ZERO_CELSIUS

    @property
    def lsb(self):
        return (self.vrefp - self.vrefn) / CODE_STEPS


# OTA gain table

class _GainTable:
    """g(v), the integral of 1/A from vcm to v, with A linear between the table's points."""

    def __init__(self, params):
        self.levels = np.array(params.gain_levels)
        self.gains = np.array(params.gain)
        self.infinite = bool(np.isinf(self.gains).all())
        self.low, self.high = self.levels[0], self.levels[-1]
        if self.infinite:
            return

        # Over a segment of slope s the integral is log1p(s d / A0) / s, which keeps full precision for any s
        # other than zero, so flat segments take d / A0 instead.
        widths = np.diff(self.levels)
        self.slopes = np.diff(self.gains) / widths
        self.flat = self.slopes == 0
        self.scales = self.slopes / self.gains[:-1]
        self.inverse_slopes = np.where(self.flat, 0.0, 1.0 / np.where(self.flat, 1.0, self.slopes))
        self.nodes = np.concatenate(([0.0], np.cumsum(self._piece(np.arange(len(widths)), widths))))
        self.origin = 0.0
        self.origin = float(self._integral(np.array([params.vrefp]))[0][0])

    def _piece(self, segment, distance):
        sloped = np.log1p(self.scales[segment] * distance) * self.inverse_slopes[segment]
        return np.where(self.flat[segment], distance / self.gains[segment], sloped)

    def _integral(self, v):
        # end gains hold outside the table
        inside = np.clip(v, self.low, self.high)
        segment = np.clip(np.searchsorted(self.levels, inside, side="right") - 1, 0, len(self.levels) - 2)
        distance = inside - self.levels[segment]
        gain = self.gains[segment] + self.slopes[segment] * distance
        integral = (self.nodes[segment] + self._piece(segment, distance)
                    + np.minimum(v - self.low, 0.0) / self.gains[0] + np.maximum(v - self.high, 0.0) / self.gains[-1])
        return integral - self.origin, 1.0 / gain

    def evaluate(self, v):
        """g(v) and 1/A(v)."""
        if self.infinite:
            zero = np.zeros_like(v)
            return zero, zero
        return self._integral(v)


class _Integrator:
    def __init__(self, params):
        self.params = params
        self.table = _GainTable(params)

    def reset(self, shape):
        """vint with Ci shorted, where vint equals the summing node vx(vint)."""
        p = self.params
        vint = np.full(shape, p.vrefp + p.ota_offset)
        for _ in range(NEWTON_STEPS):
            g, inverse = self.table.evaluate(vint)
            vint = vint - (vint - p.vrefp - p.ota_offset + g) / (1.0 + inverse)
        g, _ = self.table.evaluate(vint)
        self._check(np.abs(vint - p.vrefp - p.ota_offset + g), "the integrator reset")
        return vint

    def _residual(self, start, start_g, vint, charge, connected):
        p = self.params
        g, inverse = self.table.evaluate(vint)
        residual = p.ci * (vint - start) - charge + (p.ci + p.cp) * (g - start_g) + connected * (g - p.ota_offset)
        return residual, p.ci + (p.ci + p.cp + connected) * inverse

    def phase2(self, start, charge, connected, label="a p2"):
        start_g, _ = self.table.evaluate(start)
        vint = start.copy()
        for _ in range(NEWTON_STEPS):
            residual, slope = self._residual(start, start_g, vint, charge, connected)
            vint = vint - residual / slope
        residual, _ = self._residual(start, start_g, vint, charge, connected)
        self._check(np.abs(residual) / self.params.ci, label)
        return vint

    @staticmethod
    def _check(error, label):
        worst = float(np.max(error, initial=0.0))
        if not worst <= RESIDUAL_LIMIT:
            raise ArithmeticError(f"the charge equation of {label} is off by {worst:.3g} V after "
                                  f"{NEWTON_STEPS} Newton steps")


def reset_level(params):
    """vint at the end of the integrator reset."""
    return float(_Integrator(params).reset((1,))[0])


def phase2(params, vint, charge, connected):
    """vint at the end of p2 from vint at the end of p1, before the top-plate switches open.

    charge is Cs_on (vs1 - vs2) + Cr_on (vr1 - vr2) in coulombs and connected is Cs_on + Cr_on in farads."""
    vint = np.array(vint, dtype=float)
    if not np.all(np.isfinite(vint)):
        raise ValueError("vint holds a value that is not finite")
    return _Integrator(params).phase2(vint, np.asarray(charge, dtype=float), float(connected))


# conversion

@dataclass(frozen=True)
class Conversion:
    code: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    residue: np.ndarray
    vint_low: np.ndarray
    vint_high: np.ndarray
    off_table: np.ndarray


def _inputs(reset, difference):
    reset, difference = np.broadcast_arrays(np.asarray(reset, dtype=float), np.asarray(difference, dtype=float))
    for name, value in (("reset", reset), ("difference", difference)):
        if not np.all(np.isfinite(value)):
            raise ValueError(f"{name} holds a value that is not finite")
    return reset, difference


def ramp_levels(params):
    return params.ramp_park - params.ramp_first - params.ramp_step * np.arange(FINE_LEVELS)


def convert(params, reset, difference):
    """Noise-free conversions of a column reset level and a reset-minus-signal difference (V), broadcast."""
    p = params
    reset, difference = _inputs(reset, difference)
    shape = reset.shape
    reset, difference = reset.ravel(), difference.ravel()
    signal = reset - difference
    integrator = _Integrator(p)

    # integrator reset
    vint = integrator.reset(reset.shape)
    held = vint
    left_by_cs = left_by_cr = 0.0
    low, high = vint.copy(), vint.copy()
    coarse = np.zeros(reset.shape, dtype=np.int64)

    # stage one
    for cycle, part in CYCLES:
        if part == "gap":
            continue

        connected = p.cr + (p.cs if _samples(part) else 0.0)
        if part == "pedestal":
            charge = np.full(reset.shape, p.cr * (p.vrefp - p.vrefn))
        else:
            decision = held - p.ramp_park > p.stage1_threshold
            coarse += decision
            charge = np.where(decision, p.cr * (p.vrefn - p.vrefp), 0.0)
        if part == "reset":
            charge = charge + p.cs * (reset - p.vrefp)
        elif part == "signal":
            charge = charge + p.cs * (p.vrefp - signal)

        vint = integrator.phase2(vint, charge, connected, f"cycle {cycle}")
        np.minimum(low, vint, out=low)
        np.maximum(high, vint, out=high)

        # A top-plate switch leaves its charge on the summing node as it opens and takes it back as it closes
        # in that capacitor's next p2. Cs is idle after the signal phase, so its last charge stays through the
        # final decisions and the ramp, while Cr's is taken back and left again in every cycle.
        left_by_cr = p.top_charge
        if _samples(part):
            left_by_cs = p.top_charge
        held = vint + left_by_cs + left_by_cr
        np.minimum(low, held, out=low)
        np.maximum(high, held, out=high)

    # F counts the levels from 0 to 127 that lie below the residue, as the sequencer does.
    levels = np.sort(ramp_levels(p))
    fine = np.searchsorted(levels, held - p.stage2_threshold, side="left")

    code = np.clip(FINE_LEVELS * coarse + fine, 0, FULL_CODE)
    off_table = (low < integrator.table.low) | (high > integrator.table.high)
    return Conversion(code=code.reshape(shape), coarse=coarse.reshape(shape), fine=fine.reshape(shape),
                      residue=held.reshape(shape), vint_low=low.reshape(shape), vint_high=high.reshape(shape),
                      off_table=off_table.reshape(shape))


def convert_one(params, reset, difference):
    """convert() for one reset level and one difference, with plain numbers out."""
    if np.ndim(reset) or np.ndim(difference):
        raise ValueError("convert_one takes one reset level and one difference")
    result = convert(params, reset, difference)
    return Conversion(code=int(result.code), coarse=int(result.coarse), fine=int(result.fine),
                      residue=float(result.residue), vint_low=float(result.vint_low),
                      vint_high=float(result.vint_high), off_table=bool(result.off_table))


def transfer(params, reset, differences):
    return convert(params, reset, differences).code


# linearity

def dnl_from_transitions(transitions):
    """DNL of the codes between consecutive transitions, against their average width."""
    transitions = np.asarray(transitions, dtype=float)
    if transitions.ndim != 1 or len(transitions) < 3:
        raise ValueError("DNL needs at least three transitions (two full codes)")
    if not np.all(np.isfinite(transitions)):
        raise ValueError("a transition is not finite")
    span = transitions[-1] - transitions[0]
    if not span > 0:
        raise ValueError(f"the transitions span {span!r} V, not a positive range")
    widths = np.diff(transitions)
    return widths / (span / len(widths)) - 1.0


@dataclass(frozen=True)
class Linearity:
    reset: float
    zero_code: int
    top_code: int
    codes: np.ndarray
    transitions: np.ndarray
    full_codes: np.ndarray
    dnl: np.ndarray
    dnl_min: float
    dnl_abs: float
    missing: int
    missing_codes: np.ndarray
    falls: int
    off_table: int


def linearity(params, reset, top=1.2):
    """Every code of the transfer at one reset level, for differences from 0 to top (V)."""
    reset = _number("reset", reset)
    top = _number("top", top)
    if top <= 0:
        raise ValueError(f"top = {top!r} V is not a positive difference")

    # grid for the monotonicity check and the brackets
    count = math.ceil(top / params.lsb * GRID_PER_LSB) + 1
    grid = np.linspace(0.0, top, count)
    result = convert(params, reset, grid)
    codes = result.code
    falls = int(np.count_nonzero(np.diff(codes) < 0))
    zero_code = int(codes[0])
    top_code = int(codes.max())

    # transitions, the first crossing of each code
    targets = np.arange(zero_code + 1, top_code + 1)
    index = np.searchsorted(np.maximum.accumulate(codes), targets, side="left")
    low, high = grid[index - 1], grid[index]
    produced = [np.unique(codes)]
    for _ in range(BISECTION_STEPS):
        middle = 0.5 * (low + high)
        found = transfer(params, reset, middle)
        produced.append(np.unique(found))
        above = found >= targets
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    transitions = 0.5 * (low + high)

    # The top code is cut by top or by saturation, and the zero code by zero, so neither is a full code.
    if len(transitions) < 3:
        raise ValueError(f"the transfer from 0 to {top} V at reset {reset} V holds fewer than two full codes")
    dnl = dnl_from_transitions(transitions)
    missing_codes = np.setdiff1d(np.arange(zero_code, top_code + 1), np.concatenate(produced))

    return Linearity(reset=reset, zero_code=zero_code, top_code=top_code, codes=targets, transitions=transitions,
                     full_codes=targets[:-1], dnl=dnl, dnl_min=float(dnl.min()), dnl_abs=float(np.abs(dnl).max()),
                     missing=len(missing_codes), missing_codes=missing_codes, falls=falls,
                     off_table=int(np.count_nonzero(result.off_table)))


@dataclass(frozen=True)
class Headroom:
    zero_code: int
    full_margin: int


def headroom(params, resets=(1.4, 1.6)):
    """Least zero-difference code and least distance of the full-scale code from 4095 over the resets."""
    resets = np.asarray(resets, dtype=float)
    if resets.ndim != 1 or len(resets) == 0:
        raise ValueError(f"resets = {resets!r} is not a list of levels")
    zero = transfer(params, resets, 0.0)
    full = transfer(params, resets, FULL_SCALE)
    return Headroom(zero_code=int(zero.min()), full_margin=int((FULL_CODE - full).min()))


def vint_range(params, resets=(1.4, 1.6), top=FULL_SCALE, points=201):
    """Lowest and highest settled vint over conversions from zero to top (V) at each reset level."""
    resets = np.asarray(resets, dtype=float)
    if resets.ndim != 1 or len(resets) == 0:
        raise ValueError(f"resets = {resets!r} is not a list of levels")
    result = convert(params, resets[:, None], np.linspace(0.0, _number("top", top), points)[None, :])
    return float(result.vint_low.min()), float(result.vint_high.max())


@dataclass(frozen=True)
class OffsetWindow:
    low: float
    high: float


def offset_window(params, resets=(1.4, 1.6), checked=GAIN_CHECKED, bounds=OFFSET_BOUNDS):
    """OTA offsets inside bounds for which the settled vint stays inside checked over the whole transfer.

    Each end is found by bisection from zero offset, so a window that is not one interval reads as its
    part around zero."""
    low_limit, high_limit = checked
    if not low_limit < high_limit or not bounds[0] < 0.0 < bounds[1]:
        raise ValueError(f"checked = {checked!r} and bounds = {bounds!r} are not ranges around zero offset")

    def inside(offset):
        low, high = vint_range(replace(params, ota_offset=offset), resets)
        return low_limit <= low and high <= high_limit

    if not inside(0.0):
        raise ValueError(f"the settled vint leaves {low_limit} to {high_limit} V even at zero offset")
    ends = []
    for bound in bounds:
        if inside(bound):
            ends.append(bound)
            continue
        good, bad = 0.0, bound
        for _ in range(OFFSET_BISECTION_STEPS):
            middle = 0.5 * (good + bad)
            if inside(middle):
                good = middle
            else:
                bad = middle
        ends.append(good)
    return OffsetWindow(low=ends[0], high=ends[1])


# noise

def flicker_cds_variance(nf, wc, t0):
    """Variance of Nf/f noise through CDS over t0 and a one-pole column of wc rad/s.

    It is the large wc t0 limit, within 1 % from wc t0 = 10 on."""
    nf = _number("nf", nf)
    wc = _number("wc", wc)
    t0 = _number("t0", t0)
    if nf < 0 or wc <= 0 or t0 <= 0:
        raise ValueError(f"nf = {nf!r}, wc = {wc!r} and t0 = {t0!r} must be positive")
    if wc * t0 < 10:
        raise ValueError(f"wc t0 = {wc * t0:.3g} is too small for the limit form")
    return 2 * nf * (math.log(wc * t0) + EULER_GAMMA)


def noise_budget(params):
    """Input-referred rms noise (V at the column) of each source, and their root sum of squares.

    The whole budget is an estimate from .noise, because ngspice has no periodic noise analysis.
    follower_flicker is the pixel's own noise and is not in the total."""
    p = params
    kt = BOLTZMANN * p.kelvin

    # events of the cycle plan
    sampling = [part for _, part in CYCLES if _samples(part)]
    referencing = [part for _, part in CYCLES if _references(part)]
    signal_cycles = sum(part == "signal" for _, part in CYCLES)
    enabled = [(p.cs if _samples(part) else 0.0) + (p.cr if _references(part) else 0.0)
               for _, part in CYCLES if _samples(part) or _references(part)]
    gain = signal_cycles * p.cs / p.ci

    # variances at vint
    at_vint = {
        "cs_ktc": 2 * len(sampling) * kt * p.cs / p.ci ** 2,
        "cr_ktc": 2 * len(referencing) * kt * p.cr / p.ci ** 2,
        "ota_p2": sum((connected / p.ci) ** 2 for connected in enabled) * p.ota_p2_noise ** 2,
        "ci_reset": kt / p.ci,
        "ota_hold": p.ota_hold_noise ** 2,
        "comparator": p.comparator_noise ** 2,
        "column": len(sampling) * (p.cs / p.ci) ** 2 * p.column_noise ** 2,
    }

    budget = {name: math.sqrt(variance) / gain for name, variance in at_vint.items()}
    budget["total"] = math.sqrt(sum(value ** 2 for value in budget.values()))
    budget["follower_flicker"] = math.sqrt(flicker_cds_variance(p.flicker_coefficient, p.column_corner,
                                                                p.cds_interval))
    return budget


# agreement with the transistors

def fit_error(transistor_codes, model_codes, anchors=(0, 3)):
    """Largest distance (LSB) of the transistor codes from the model codes after a two-point fit.

    The model's codes are mapped by offset and gain onto the transistor codes at the two anchor entries."""
    measured = np.asarray(transistor_codes, dtype=float)
    modelled = np.asarray(model_codes, dtype=float)
    if measured.ndim != 1 or modelled.ndim != 1:
        raise ValueError("codes must be flat lists")
    if len(measured) != len(modelled):
        raise ValueError(f"{len(measured)} transistor codes against {len(modelled)} model codes")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise ValueError("a code is missing or not finite")
    if len(anchors) != 2 or anchors[0] == anchors[1]:
        raise ValueError(f"anchors = {anchors!r} are not two entries")
    for anchor in anchors:
        if isinstance(anchor, bool) or not isinstance(anchor, numbers.Integral) or not 0 <= anchor < len(measured):
            raise ValueError(f"anchor {anchor!r} is not an entry of {len(measured)} codes")
    first, second = anchors
    if modelled[first] == modelled[second]:
        raise ValueError(f"the model codes at the anchors are equal ({modelled[first]:g})")

    gain = (measured[second] - measured[first]) / (modelled[second] - modelled[first])
    offset = measured[first] - gain * modelled[first]
    return float(np.max(np.abs(measured - (offset + gain * modelled))))
