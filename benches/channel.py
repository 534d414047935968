#!/usr/bin/env python3
"""Whole-channel bench: pixel level search, then five transistor conversions in parallel."""

import argparse
import concurrent.futures
import dataclasses
import json
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from conversionchannel import blocks, corners, measure, model, spice  # noqa: E402

CELLS = ["bias", "column", "ota", "refsub", "integrator", "comparator", "levelshift"]
VREFP, VREFN = 1.6, 0.4
VTH = VREFP + 0.075
RAMP_FIRST, RAMP_STEP = 0.0021, 0.001148
FULL_SCALE = 1.0
LSB = 1.2 / 4096

# timing, in ns
CLK20, CLK5 = 50.0, 200.0
EDGE = 1.0
# Row lines are slow. With 1 ns or 20 ns edges the charge that the reset and transfer gates leave on fd
# moved by 1 to 3 mV with the conversion's time steps; with 100 ns edges it agrees within 0.03 mV.
PIXEL_EDGE = 100.0
CLOCK_DELAY = 10.0
# The pixel is held in reset from the operating point on, so the column starts at its reset level. The
# operating point has every switch line open, so the OTA sits at a rail until the sequencer closes ir after
# rst_n (about 110 ns), and the bias lines that the column shares then take about 1.5 us to recover (vbnc
# 1.25 mV high at 0.9 us, within 0.03 mV at 1.5 us). Released at 1 us, fd took its charge while the column
# still moved with them, and sat 0.3 mV above the search deck through the reset phase. It is released at
# 2 us, and the conversion starts 0.4 us later, as before.
RESET_RELEASE = 2000.0
START_RISE, START_FALL = 2400.0, 2700.0
TICK0 = 2460.0
CYCLES = 108

# conversions: name, reset level at the column, share of full scale
CONVERSIONS = [
    ("zero", VREFP - 0.2, 0.0),
    ("quarter", VREFP - 0.2, 0.25),
    ("half", VREFP - 0.2, 0.5),
    ("three_quarter", VREFP - 0.2, 0.75),
    ("half_top", VREFP, 0.5),
]

SEARCH_TOLERANCE = 0.02e-3
SEARCH_STEPS = 12

# Delivered inputs. A difference off by more than DIFFERENCE_TOLERANCE is printed and judged by the
# project row delivered_difference. Past DIFFERENCE_LIMIT (1.7 LSB, most of the common-shift row's 2 LSB)
# the codes can't be judged and the bench fails.
RESET_TOLERANCE = 1e-3
DIFFERENCE_TOLERANCE = 0.05e-3
DIFFERENCE_LIMIT = 0.5e-3

# KLU is faster. A few runs stop with "timestep too small" at a switching edge, and the stop moves with
# the solver and the step limit, so such a run is made again with the default solver, then with KLU and a
# step limit 10 % shorter.
ATTEMPTS = [("klu", 1.0), ("", 1.0), ("klu", 0.9)]
FLOATING_NODE_TOLERANCES = "abstol=1e-14 vntol=1e-7"
# In the conversion deck fd droops about 0.6 mV/us from gmin (1e-12 S), with or without rshunt. The search
# deck has no such drain, so rshunt there gives it the same droop.
RSHUNT = "rshunt=1e12"
ROUNDS = 3

# Conversion tolerances and step limits (ns). "tight" is ten times tighter in every tolerance and step
# limit that the codes and the pixel levels depend on, for the convergence check, and costs hours a
# conversion. "reltol", "floating" and "step" tighten one group each. XSPICE devices cut trtol to 1 unless
# xtrtol is given, which tripled the time points.
ACCURACY = {"normal": "reltol=1e-4 abstol=1e-14 vntol=1e-7 xtrtol=14",
            "reltol": "reltol=1e-5 abstol=1e-14 vntol=1e-7 xtrtol=14",
            "floating": "reltol=1e-4 abstol=1e-15 vntol=1e-8 chgtol=1e-15 xtrtol=14",
            "step": "reltol=1e-4 abstol=1e-14 vntol=1e-7 xtrtol=7",
            "tight": "reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-15 xtrtol=7"}
MAX_STEP = {"normal": 1.0, "reltol": 1.0, "floating": 1.0, "step": 0.1, "tight": 0.1}


def cycle_start(cycle):
    """Time of the clk5 rising edge that begins conversion cycle CYCLE."""
    return TICK0 - CLK20 + cycle * CLK5


RESET_CYCLES = range(2, 34)
SIGNAL_CYCLES = range(38, 70)

# Cs is on the column in p1 of the reset phase and in p2 of the signal phase. Its top plate opens a few
# ns after the line falls at 75 ns (p1) or 175 ns (p2), so the column is read 1 ns before the line falls.
# Away from Cs it is read at 195 ns in the reset phase and at 95 ns, in the gap before p2, in the signal phase.
RESET_SAMPLED = [cycle_start(cycle) + 74.0 for cycle in RESET_CYCLES]
SIGNAL_SAMPLED = [cycle_start(cycle) + 174.0 for cycle in SIGNAL_CYCLES]
RESET_AWAY = [cycle_start(cycle) + 195.0 for cycle in RESET_CYCLES]
SIGNAL_AWAY = [cycle_start(cycle) + 95.0 for cycle in SIGNAL_CYCLES]

TRANSFER_FALL, TRANSFER_RISE = cycle_start(34) + 100.0, cycle_start(35) + 100.0
END = cycle_start(CYCLES) + 100.0


def pulse_low(high, fall, rise, edge):
    return f"PWL(0 {high} {fall:g}n {high} {fall + edge:g}n 0 {rise:g}n 0 {rise + edge:g}n {high})"


def release(high, rise, edge):
    return f"PWL(0 0 {rise:g}n 0 {rise + edge:g}n {high})"


def ramp_wave():
    """The shared ramp: parked at vth, then 128 levels, one a clk20 period, stepping on falling edges."""
    tick73 = TICK0 + (73 * 4) * CLK20
    points = [(0.0, VTH)]
    level = VTH
    for index in range(128):
        when = tick73 + CLK20 / 2 + index * CLK20
        new = VTH - RAMP_FIRST - RAMP_STEP * index
        points += [(when, level), (when + EDGE, new)]
        level = new
    when = tick73 + CLK20 / 2 + 128 * CLK20
    points += [(when, level), (when + EDGE, VTH)]
    return "PWL(" + " ".join(f"{time:.3f}n {value:.6f}" for time, value in points) + ")"


def sources(corner, rail, pd):
    vdd, vddd = corner["vdd"], corner["vddd"]
    return f"""
* supplies of the channel; the pixel and the bench have their own
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vpix vpix 0 {vdd}

* references through 20 ohm
Vrefp vrefp_source 0 {VREFP}
Rrefp vrefp_source vrefp 20
Vrefn vrefn_source 0 {VREFN}
Rrefn vrefn_source vrefn 20

* pixel, row select and column line
Vrail rail 0 {rail:.6f}
Vpd pd_source 0 {pd:.6f}
Rpd pd_source pd 10k
Vrstb rstb_source 0 {release(vdd, RESET_RELEASE, PIXEL_EDGE)}
Rrstb rstb_source rstb 200
Vtxb txb_source 0 {pulse_low(vdd, TRANSFER_FALL, TRANSFER_RISE, PIXEL_EDGE)}
Rtxb txb_source txb 200
Vrsb rsb_source 0 0
Rrsb rsb_source rsb 200
Xpixel vpix 0 rail pd rstb txb fd pixel
Ccolumn col 0 2p
"""


def logic_sources(corner):
    vddd = corner["vddd"]
    return f"""
* clocks and logic inputs through 200 ohm with 1 ns edges
Vclk5 clk5_source 0 PULSE(0 {vddd} {CLOCK_DELAY}n {EDGE}n {EDGE}n {CLK5 / 2 - EDGE:g}n {CLK5:g}n)
Rclk5 clk5_source clk5 200
Vclk20 clk20_source 0 PULSE(0 {vddd} {CLOCK_DELAY}n {EDGE}n {EDGE}n {CLK20 / 2 - EDGE:g}n {CLK20:g}n)
Rclk20 clk20_source clk20 200
Vrstn rstn_source 0 PWL(0 0 100n 0 101n {vddd})
Rrstn rstn_source rst_n 200
Vstart start_source 0 PWL(0 0 {START_RISE:g}n 0 {START_RISE + EDGE:g}n {vddd} {START_FALL:g}n {vddd} {START_FALL + EDGE:g}n 0)
Rstart start_source start 200

* shared ramp through 1 kohm into its line
Vramp ramp_source 0 {ramp_wave()}
Rramp ramp_source ramp 1k
Cramp ramp 0 1p
"""


def search_deck(corner, corner_name, rail, pd):
    probes = "\n".join(f"meas tran reset{index} find v(col) at={when:g}n" for index, when in enumerate(RESET_AWAY))
    probes += "\n" + "\n".join(f"meas tran signal{index} find v(col) at={when:g}n" for index, when in enumerate(SIGNAL_AWAY))
    probes += "\n" + "\n".join(f"meas tran fd_reset{index} find v(fd) at={when:g}n" for index, when in enumerate(RESET_AWAY))
    probes += "\n" + "\n".join(f"meas tran fd_signal{index} find v(fd) at={when:g}n" for index, when in enumerate(SIGNAL_AWAY))
    return f"""pixel and column level search
{corners.model_lines(corner_name, ['bias', 'column'])}
.include {ROOT / 'benches' / 'pixel.spice'}
* fd is a floating 1.6 fF node, so the current and charge tolerances must be far below a pA.
.option method=gear reltol=1e-5 {FLOATING_NODE_TOLERANCES} chgtol=1e-16 {RSHUNT}
{sources(corner, rail, pd)}
Xbias vdda 0 vbn vbnc vbp vbpc bias
Xcolumn vdda 0 fd rsb col vbn vbnc column
.control
save col fd
tran 1n {SIGNAL_AWAY[-1] + 10:g}n 0 2n
{probes}
.endc
.end
"""


class Search:
    """Rail and transfer levels that put the column's phase means on their targets."""

    def __init__(self, corner, corner_name, folder, name=""):
        self.corner, self.corner_name, self.folder, self.name = corner, corner_name, Path(folder), name
        self.runs = 0

    def levels(self, rail, pd):
        """Mean column level of each phase at the instants where Cs is away from the column."""
        self.runs += 1
        text, _ = spice.run(search_deck(self.corner, self.corner_name, rail, pd), self.folder, f"search{self.runs}")
        found = spice.values(text)
        means = []
        for phase, count in (("reset", len(RESET_AWAY)), ("signal", len(SIGNAL_AWAY)),
                             ("fd_reset", len(RESET_AWAY)), ("fd_signal", len(SIGNAL_AWAY))):
            missing = [index for index in range(count) if f"{phase}{index}" not in found]
            if missing:
                raise spice.SimulationError(f"the search run {self.runs} printed no {phase} level at {missing}")
            means.append(sum(found[f"{phase}{index}"] for index in range(count)) / count)
        print(f"# {self.name}: search run {self.runs}, reset {means[0]:.6f} V, difference "
              f"{means[0] - means[1]:.6f} V", flush=True)
        self.fd = tuple(means[2:])
        return tuple(means[:2])

    def find(self, reset, difference):
        """The fd leakage through the transfer gate depends on pd, so rail and pd are searched in turn."""
        rail, pd = reset + 1.25, self.corner["vdd"]
        for _ in range(ROUNDS):
            rail, _ = measure.secant(lambda value: self.levels(value, pd)[0], reset, rail, rail + 0.02,
                                     SEARCH_TOLERANCE, SEARCH_STEPS)
            guess = pd if pd < self.corner["vdd"] else rail - difference * 1.15

            def spread(value):
                col_reset, col_signal = self.levels(rail, value)
                return col_reset - col_signal

            pd, _ = measure.secant(spread, difference, guess, guess - 0.02, SEARCH_TOLERANCE, SEARCH_STEPS)
            col_reset, col_signal = self.levels(rail, pd)
            if abs(col_reset - reset) <= SEARCH_TOLERANCE and abs(col_reset - col_signal - difference) <= SEARCH_TOLERANCE:
                return rail, pd, col_reset, col_signal, *self.fd
        raise RuntimeError(f"the pixel levels for {reset} V and {difference} V did not settle in {ROUNDS} rounds")


SEQUENCER_LINES = ["ir", "stcm", "stsum", "scol", "sref", "rtcm", "rtsum", "rrefp", "rrefn", "strobe"]
RESULT_BITS = range(len(SEQUENCER_LINES), 30)


def conversion_deck(corner, corner_name, rail, pd, solver="", accuracy="normal", step_factor=1.0):
    vddd = corner["vddd"]
    bits = " ".join(f"q{index}" for index in range(30))
    lines = " ".join(f"q{index}" for index in range(len(SEQUENCER_LINES)))
    outputs = " ".join(f"{name}_out" for name in SEQUENCER_LINES)
    drives = "\n".join(f"R{name} {name}_out {name} 200" for name in SEQUENCER_LINES)
    analog = " ".join(f"a{index}" for index in RESULT_BITS)
    loads = "\n".join(f"Rload{index} a{index} 0 1meg" for index in RESULT_BITS)
    reads = "\n".join(f"meas tran bit{index} find v(a{index}) at={END - 5:g}n" for index in RESULT_BITS)
    start, stop = TICK0 - CLK20, cycle_start(CYCLES)
    return f"""one conversion of the channel
{corners.model_lines(corner_name, CELLS)}
.include {corners.stdcells()}
.include {ROOT / 'circuits' / 'channel.spice'}
.include {ROOT / 'benches' / 'pixel.spice'}
* The switched capacitors leave floating nodes, and the operating point needs a path to ground.
.option method=gear {ACCURACY[accuracy]} {RSHUNT} {solver}
{sources(corner, rail, pd)}
{logic_sources(corner)}
Xchannel vdda vddd 0 fd rsb col vrefp vrefn ramp {' '.join(SEQUENCER_LINES)} decision channel

* sequencer RTL
abridge [clk20 rst_n clk5 start decision] [d_clk20 d_rst_n d_clk5 d_start d_decision] to_logic
.model to_logic adc_bridge in_low={vddd / 2} in_high={vddd / 2}
asequencer [d_clk20 d_rst_n d_clk5 d_start d_decision] [{bits}] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["sequencer.vvp"]
alines [{lines}] [{outputs}] to_analog
.model to_analog dac_bridge out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n
{drives}
aresults [{' '.join(f'q{index}' for index in RESULT_BITS)}] [{analog}] to_analog
{loads}

.control
save clk5 decision col xchannel.vint fd ramp i(vdda) i(vddd) i(vrefp) i(vrefn) {' '.join(f'a{index}' for index in RESULT_BITS)}
tran 1n {END:g}n 0 {MAX_STEP[accuracy] * step_factor:g}n
meas tran idda avg i(vdda) from={start:g}n to={stop:g}n
meas tran iddd avg i(vddd) from={start:g}n to={stop:g}n
meas tran refp_high max i(vrefp) from={start:g}n to={stop:g}n
meas tran refp_low min i(vrefp) from={start:g}n to={stop:g}n
meas tran refn_high max i(vrefn) from={start:g}n to={stop:g}n
meas tran refn_low min i(vrefn) from={start:g}n to={stop:g}n
{reads}
wrdata waves.txt v(clk5) v(decision) v(col) v(xchannel.vint) v(fd)
inventory
rusage all
.endc
.end
"""


def cost(text):
    """MOS devices of the deck and ngspice's own transient counts, from inventory and rusage."""
    counts = {}
    for key, pattern in (("mos", r"(?m)^PSP103VA:\s*(\d+)\s*$"),
                         ("iterations", r"(?m)^Transient iterations = (\d+)\s*$"),
                         ("timepoints", r"(?m)^Transient timepoints = (\d+)\s*$"),
                         ("rejected", r"(?m)^Rejected timepoints = (\d+)\s*$")):
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise spice.SimulationError(f"the log gives {len(found)} lines of {key}, not one")
        counts[key] = int(found[0])
    counts["evaluations"] = counts["mos"] * counts["iterations"]
    return counts


def read_waves(path, signals=5):
    """Time and SIGNALS vectors from wrdata's output, which repeats the time before every vector."""
    columns = [[] for _ in range(signals + 1)]
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * signals:
            raise spice.SimulationError(f"{path}: a line of {len(words)} words, not {2 * signals}")
        values = [float(word) for word in words]
        columns[0].append(values[0])
        for index in range(signals):
            columns[index + 1].append(values[2 * index + 1])
    if not columns[0]:
        raise spice.SimulationError(f"{path} holds no waveform")
    return columns


def convert(corner, corner_name, folder, rail, pd, vvp, accuracy="normal", name="conversion"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "sequencer.vvp"
    if link.exists() or link.is_symlink():
        link.unlink()
    link.symlink_to(vvp)
    text, seconds, solver = None, 0.0, None
    for solver, step_factor in ATTEMPTS:
        try:
            text, spent = spice.run(conversion_deck(corner, corner_name, rail, pd, solver, accuracy, step_factor),
                                    folder, "conversion",
                                    progress=lambda cycle, seconds: print(f"# {name}: cycle {cycle} of {CYCLES}, "
                                                                          f"{seconds:.0f} s", flush=True))
            seconds += spent
            break
        except spice.SimulationError as error:
            log = (folder / "conversion.log").read_text(errors="replace")
            seconds += error.seconds
            if "timestep too small" not in log.lower():
                raise
            (folder / f"conversion_failed_{solver or 'sparse'}_{step_factor:g}.log").write_text(log)
    if text is None:
        raise spice.SimulationError(f"{folder}: every attempt stopped with 'timestep too small'")
    found = spice.values(text)
    counts = cost(text)
    vddd = corner["vddd"]
    try:
        bits = [found[f"bit{index}"] for index in RESULT_BITS]
    except KeyError as missing:
        raise spice.SimulationError(f"{folder}: no level printed for {missing}")
    busy, done = bits[0], bits[1]
    if measure.bits_to_int([done], vddd) != 1 or measure.bits_to_int([busy], vddd) != 0:
        raise spice.SimulationError(f"{folder}: the conversion did not finish (busy {busy:.2f} V, done {done:.2f} V)")
    code = measure.bits_to_int(bits[2:14], vddd)
    coarse = measure.bits_to_int(bits[14:20], vddd)
    power = -(corner["vdd"] * found["idda"] + vddd * found["iddd"]) * 1e3
    try:
        peaks = {name: max(abs(found[f"{name}_high"]), abs(found[f"{name}_low"])) * 1e3 for name in ("refp", "refn")}
    except KeyError as missing:
        raise spice.SimulationError(f"{folder}: no reference current printed for {missing}")

    times, clock, decision, column, vint, fd = read_waves(folder / "waves.txt")
    first, last = cycle_start(2) * 1e-9, cycle_start(73) * 1e-9
    edges = [time for time in measure.crossings(times, clock, vddd / 2, rising=True) if first - 5e-9 <= time <= last]
    changes = measure.crossings(times, decision, vddd / 2)
    margin, delay = measure.capture_margin(edges, changes, 50e-9, 100e-9)
    def mean(instants, values=column):
        return measure.mean_at(times, values, [when * 1e-9 for when in instants])

    settled = [cycle_start(cycle) + offset for cycle in range(1, 73) for offset in (95.0, 195.0)]
    settled = [measure.mean_at(times, vint, [when * 1e-9]) for when in settled]
    ramp_from, ramp_to = cycle_start(74) * 1e-9, cycle_start(105) * 1e-9
    settled += [value for time, value in zip(times, vint) if ramp_from <= time <= ramp_to]
    return {
        "solver": f"{solver or 'sparse'}" + ("" if step_factor == 1.0 else f", step limit x{step_factor:g}"), "code": code, "coarse": coarse, "fine": code - 128 * coarse, "power_mw": power, "cpu_s": seconds,
        **counts, "refp_peak_ma": peaks["refp"], "refn_peak_ma": peaks["refn"],
        "margin_ns": margin * 1e9, "delay_ns": delay * 1e9,
        "reset": mean(RESET_AWAY), "signal": mean(SIGNAL_AWAY),
        "fd_reset": mean(RESET_AWAY, fd), "fd_signal": mean(SIGNAL_AWAY, fd),
        "reset_sampled": mean(RESET_SAMPLED), "signal_sampled": mean(SIGNAL_SAMPLED),
        "vint_low": min(vint), "vint_high": max(value for time, value in zip(times, vint) if time >= first),
        "vint_settled_low": min(settled), "vint_settled_high": max(settled),
    }


def delivered_misses(result, reset, difference, tolerance=DIFFERENCE_TOLERANCE):
    """What the delivered pixel levels missed of their targets, beyond the bench's tolerances."""
    misses = []
    if abs(result["reset"] - reset) > RESET_TOLERANCE:
        misses.append(f"reset {result['reset']:.6f} V against {reset:.6f} V")
    got = result["reset"] - result["signal"]
    if abs(got - difference) > tolerance:
        misses.append(f"difference {got * 1e3:.4f} mV against {difference * 1e3:.4f} mV")
    return misses


def agreement(results, corner, channel_figures, deck_figures, folder):
    """The model at this corner against the conversions, at the inputs they got, after a two-point fit on
    zero and three-quarter scale."""
    params = blocks.model_parameters(channel_figures, deck_figures, corner["temp"])
    print(f"# model block runs: {channel_figures['cpu_s'] + deck_figures['cpu_s']:.0f} CPU s")
    names = [name for name, _, _ in CONVERSIONS if name in results]
    resets = [results[name]["delivered_reset"] for name in names]
    differences = [results[name]["delivered_reset"] - results[name]["delivered_signal"] for name in names]
    codes = [int(code) for code in model.transfer(params, resets, differences)]
    for name, code in zip(names, codes):
        print(f"# {name}: model code {code} against {results[name]['code']}")
        print(f"model_code_{name} = {code}")
    if "zero" in results and "three_quarter" in results:
        error = model.fit_error([results[name]["code"] for name in names], codes,
                                anchors=(names.index("zero"), names.index("three_quarter")))
        print(f"model_error_lsb = {error:.3f}")
    record = {"corner": corner["name"], "parameters": dataclasses.asdict(params),
              "conversions": [{"name": name, "reset": reset, "difference": difference,
                               "code": results[name]["code"], "model_code": code}
                              for name, reset, difference, code in zip(names, resets, differences, codes)]}
    (Path(folder) / "agreement.json").write_text(json.dumps(record))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--only", action="append", help="run these conversions alone (names: "
                        + ", ".join(name for name, _, _ in CONVERSIONS) + ")")
    parser.add_argument("--jobs", type=int, default=len(CONVERSIONS))
    parser.add_argument("--accuracy", choices=sorted(ACCURACY), default="normal")
    parser.add_argument("--vvp", default=str(ROOT / "build" / "rtl" / "sequencer.vvp"))
    args = parser.parse_args()

    corner = corners.corner(args.corner)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "channel" / args.corner)
    if args.accuracy != "normal" and not os.environ.get("SIGNOFF_DIR"):
        folder = folder.with_name(f"{args.corner}_{args.accuracy}")
    folder.mkdir(parents=True, exist_ok=True)
    vvp = Path(args.vvp).resolve()
    if not vvp.exists():
        sys.exit(f"{vvp} is missing: run 'make' first")
    chosen = [entry for entry in CONVERSIONS if not args.only or entry[0] in args.only]
    if not chosen:
        sys.exit(f"no conversion is named {args.only}")

    # pixel levels
    def search(entry):
        name, reset, share = entry
        return name, Search(corner, args.corner, folder / "search" / name, name).find(reset, share * FULL_SCALE)

    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        levels = dict(pool.map(search, chosen))
    for name, reset, share in chosen:
        rail, pd, col_reset, col_signal, fd_reset, fd_signal = levels[name]
        print(f"# {name}: rail {rail:.6f} V, pd {pd:.6f} V, search means {col_reset:.6f} V then {col_signal:.6f} V "
              f"at the column, {fd_reset:.6f} V then {fd_signal:.6f} V at fd")

    # conversions, with the model's block runs at the same corner beside them
    def run(entry):
        name = entry[0]
        rail, pd = levels[name][:2]
        return name, convert(corner, args.corner, folder / name, rail, pd, vvp, args.accuracy, name)

    with concurrent.futures.ThreadPoolExecutor(1) as side:
        figures = side.submit(blocks.simulate, args.corner, folder / "model")
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            results = dict(pool.map(run, chosen))
        channel_figures, deck_figures = figures.result()

    # The pixel's own output is fd, so the delivered input is the search's column level moved by fd's departure
    # from the search, at unit gain (the follower's is 0.86). The column with Cs away also carries the column
    # block's recovery from the Cs kicks, which is the channel's error and is printed beside it.
    misses, failures, reset_error, difference_error = [], [], 0.0, 0.0
    for name, reset, share in chosen:
        result = results[name]
        _, _, search_reset, search_signal, search_fd_reset, search_fd_signal = levels[name]
        result["delivered_reset"] = search_reset + result["fd_reset"] - search_fd_reset
        result["delivered_signal"] = search_signal + result["fd_signal"] - search_fd_signal
        delivered = result["delivered_reset"] - result["delivered_signal"]
        away = result["reset"] - result["signal"]
        sampled = result["reset_sampled"] - result["signal_sampled"]
        print(f"# {name}: code {result['code']} (D {result['coarse']}, F {result['fine']}), {result['cpu_s']:.0f} CPU s, "
              f"{result['solver']} solver")
        print(f"#   delivered: reset {result['delivered_reset']:.6f} V, difference {delivered * 1e3:.4f} mV "
              f"(targets {reset:.6f} V, {share * FULL_SCALE * 1e3:.4f} mV); fd off the search by "
              f"{(result['fd_reset'] - search_fd_reset) * 1e3:+.4f} and {(result['fd_signal'] - search_fd_signal) * 1e3:+.4f} mV")
        print(f"#   column with Cs away: reset {result['reset']:.6f} V, difference {away * 1e3:.4f} mV, "
              f"column block's own error {(away - delivered) * 1e3:+.4f} mV")
        print(f"#   column sampled by Cs: reset {result['reset_sampled']:.6f} V, difference {sampled * 1e3:.4f} mV, "
              f"settling error {(sampled - away) * 1e3:+.4f} mV")
        print(f"#   vint settled {result['vint_settled_low']:.3f} to {result['vint_settled_high']:.3f} V, "
              f"transient {result['vint_low']:.3f} to {result['vint_high']:.3f} V; decision "
              f"{result['delay_ns']:.1f} ns after clk5")
        delivered_levels = {"reset": result["delivered_reset"], "signal": result["delivered_signal"]}
        misses += [f"{name}: {miss}" for miss in delivered_misses(delivered_levels, reset, share * FULL_SCALE)]
        failures += [f"{name}: {miss}" for miss in delivered_misses(delivered_levels, reset, share * FULL_SCALE,
                                                                       DIFFERENCE_LIMIT)]
        reset_error = max(reset_error, abs(result["delivered_reset"] - reset))
        difference_error = max(difference_error, abs(delivered - share * FULL_SCALE))
    for name in results:
        print(f"code_{name} = {results[name]['code']}")
        print(f"cpu_s_{name} = {results[name]['cpu_s']:.1f}")
        print(f"mos_{name} = {results[name]['mos']}")
        print(f"iterations_{name} = {results[name]['iterations']}")
        print(f"timepoints_{name} = {results[name]['timepoints']}")
        print(f"rejected_{name} = {results[name]['rejected']}")
        print(f"evaluations_{name} = {results[name]['evaluations']}")
        print(f"refp_peak_ma_{name} = {results[name]['refp_peak_ma']:.4f}")
        print(f"refn_peak_ma_{name} = {results[name]['refn_peak_ma']:.4f}")
        print(f"difference_mv_{name} = {(results[name]['delivered_reset'] - results[name]['delivered_signal']) * 1e3:.4f}")
    print(f"delivered_reset_error_mv = {reset_error * 1e3:.4f}")
    print(f"delivered_difference_error_mv = {difference_error * 1e3:.4f}")
    print(f"capture_margin_ns = {min(result['margin_ns'] for result in results.values()):.2f}")
    print(f"vint_settled_low_v = {min(result['vint_settled_low'] for result in results.values()):.4f}")
    print(f"vint_settled_high_v = {max(result['vint_settled_high'] for result in results.values()):.4f}")
    if "half" in results:
        print(f"power_mw = {results['half']['power_mw']:.4f}")
    if "zero" in results and "half" in results:
        print(f"half_scale_lsb = {results['half']['code'] - results['zero']['code']}")
    if "half" in results and "half_top" in results:
        print(f"shift_error_lsb = {abs(results['half_top']['code'] - results['half']['code'])}")
        half, top = ((results[name]["delivered_reset"] - results[name]["delivered_signal"], results[name]["code"])
                     for name in ("half", "half_top"))
        print(f"shift_error_delivered_lsb = {abs(measure.shift_error_delivered(half, top, LSB)):.3f}")
    if all(name in results for name in ("zero", "quarter", "half", "three_quarter")):
        codes = {share: results[name]["code"] for name, _, share in CONVERSIONS if name != "half_top"}
        print(f"inner_error_lsb = {measure.inner_error(codes)[0]:.3f}")
        delivered_points = {share: (results[name]["delivered_reset"] - results[name]["delivered_signal"],
                                    results[name]["code"])
                            for name, _, share in CONVERSIONS if name != "half_top"}
        print(f"inner_error_delivered_lsb = {measure.inner_error_delivered(delivered_points)[0]:.3f}")
    agreement(results, corner, channel_figures, deck_figures, folder)
    if misses:
        print("the pixel missed the bench's inputs:\n  " + "\n  ".join(misses), file=sys.stderr)
    if failures:
        # the codes then measure the bench, not the converter
        print("so far off that the codes can't be judged:\n  " + "\n  ".join(failures), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
