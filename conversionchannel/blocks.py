"""Block simulations that feed the error and noise model, and the thresholds run they share with its bench."""

import concurrent.futures
import math
import os
import re
from pathlib import Path

from . import corners, model, spice
from .corners import ROOT

CELLS = ["bias", "column", "ota", "refsub", "integrator", "comparator", "levelshift"]

# OTA gain curve, integrator output levels (V)
GAIN_LEVELS = [round(0.7 + 0.1 * index, 2) for index in range(15)]

# Noise band. Thermal noise is every device generator but flicker, integrated over the whole band. The
# follower's flicker coefficient is read where its flicker dominates, from 100 Hz to 10 kHz.
NOISE_BAND = "dec 10 100 10g"
FLICKER_BAND = (100.0, 10e3)
COLUMN_RESET = 1.4

# ------------------------------------------------------------------------------------------------
# thresholds and offsets, one transient of the channel

THRESHOLD_FIGURES = ["ota_offset_mv", "stage1_plain_mv", "stage1_subtract_mv", "stage1_threshold_mv",
                     "stage2_threshold_mv", "difference_plain_mv", "difference_subtract_mv", "threshold_difference_mv",
                     "threshold_resolution_mv", "glitch_left_mv"]
THRESHOLD_OPTIONS = ".option method=gear reltol=1e-4 rshunt=1e12"
THRESHOLD_TRAN = "tran 1n 4300n 0 5n"
THRESHOLD_LINES = "* LINES"

# plan of the thresholds deck in clk5 cycles of 200 ns from 10 ns, as the sequencer would drive it
CYCLE, FIRST = 200.0, 10.0
P1, P2, STROBE = (0.0, 75.0), (100.0, 175.0), (25.0, 50.0)
PLAIN_CYCLES = range(4, 10)
TRIAL_CYCLES = [(10 + 3 * trial, 11 + 3 * trial, 12 + 3 * trial) for trial in range(4)]
STAGE_TWO_STROBES = [260.0 + 50.0 * index for index in range(8)]
LINE_EDGE = 0.3


def _in_cycle(cycle, window):
    start = FIRST + CYCLE * cycle
    return start + window[0], start + window[1]


def thresholds_plan():
    """High intervals (ns) of each sequencer line in the thresholds deck; rrefn is high outside its own."""
    plan = {name: [] for name in ("ir", "stcm", "stsum", "scol", "sref", "rtcm", "rtsum", "rrefp", "rrefn_open",
                                  "strobe")}
    # cycle 0: a signal-phase cycle out of the reset
    plan["ir"].append((0.0, FIRST + P1[1]))
    for name in ("stcm", "sref"):
        plan[name].append(_in_cycle(0, P1))
    for name in ("stsum", "scol"):
        plan[name].append(_in_cycle(0, P2))
    # stage two
    plan["strobe"] += [(time, time + 25.0) for time in STAGE_TWO_STROBES]
    # final-decision cycles with no subtraction, decisions from cycle 5 on
    for cycle in PLAIN_CYCLES:
        plan["rtcm"].append(_in_cycle(cycle, P1))
        if cycle < PLAIN_CYCLES[-1]:
            plan["rtsum"].append(_in_cycle(cycle, P2))
        if cycle > PLAIN_CYCLES[0]:
            plan["strobe"].append(_in_cycle(cycle, STROBE))
    # add, subtract, decide
    for add, subtract, decide in TRIAL_CYCLES:
        for cycle in (add, subtract, decide):
            plan["rtcm"].append(_in_cycle(cycle, P1))
            plan["rtsum"].append(_in_cycle(cycle, P2))
        plan["rrefp"].append(_in_cycle(add, P1))
        plan["rrefp"].append(_in_cycle(subtract, P2))
        plan["rrefn_open"].append((_in_cycle(add, P1)[0] - 25.0, _in_cycle(add, P2)[0]))
        plan["rrefn_open"].append((_in_cycle(subtract, P1)[1], _in_cycle(decide, P1)[0]))
        plan["strobe"].append(_in_cycle(decide, STROBE))
    return {name: sorted(intervals) for name, intervals in plan.items()}


def _pwl(intervals, high_outside=False):
    low, high = ("{vddd}", "0") if high_outside else ("0", "{vddd}")
    points = [(0.0, low)]
    for start, stop in intervals:
        if start <= 0.0:
            points = [(0.0, high)]
        else:
            points += [(start, low), (start + LINE_EDGE, high)]
        points += [(stop, high), (stop + LINE_EDGE, low)]
    return "PWL(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def thresholds_lines():
    """Sources of the ten sequencer lines, through 200 ohm as from the sequencer's outputs."""
    plan = thresholds_plan()
    lines = []
    for name in ("ir", "stcm", "stsum", "scol", "sref", "rtcm", "rtsum", "rrefp", "rrefn", "strobe"):
        wave = _pwl(plan["rrefn_open"], high_outside=True) if name == "rrefn" else _pwl(plan[name])
        lines += [f"V{name} {name}_source 0 {wave}", f"R{name} {name}_source {name} 200"]
    return "\n".join(lines)

# With a stage-one strobe 11 ns after p1, a few runs stopped with "timestep too small" as it rose. Both
# solvers stopped at the same time point, and a step limit of 4 ns instead of 5 ns went through, so that is
# tried next.
THRESHOLD_ATTEMPTS = [("", "5n"), ("", "4n"), ("klu", "4n")]


def thresholds_deck(corner_name, solver, limit, extra=""):
    """benches/thresholds.sp on the channel's models and cells; EXTRA control lines run before it quits."""
    title, body = (ROOT / "benches" / "thresholds.sp").read_text().split("\n", 1)
    include = ".include circuits/channel.spice"
    if (include not in body or THRESHOLD_OPTIONS not in body or THRESHOLD_TRAN not in body
            or "\nquit 0\n" not in body or THRESHOLD_LINES not in body):
        raise RuntimeError("benches/thresholds.sp lost its channel include, option, lines, tran or quit line")
    body = body.replace(THRESHOLD_LINES, thresholds_lines())
    body = body.replace(include, f"{corners.model_lines(corner_name, CELLS)}.include {corners.stdcells()}\n"
                                 f".include {ROOT / 'circuits' / 'channel.spice'}")
    body = body.replace(THRESHOLD_OPTIONS, f"{THRESHOLD_OPTIONS} {solver}".rstrip())
    body = body.replace(THRESHOLD_TRAN, THRESHOLD_TRAN.replace(" 5n", f" {limit}"))
    body = body.replace("\nquit 0\n", f"\n{extra}\nquit 0\n")
    return f"{title}\n{body}"


def run_thresholds(corner_name, folder, extra="", report=print):
    """Run the thresholds deck, again after a stalled step; returns (log text, CPU seconds, attempt)."""
    seconds = 0.0
    for solver, limit in THRESHOLD_ATTEMPTS:
        name = f"thresholds_{solver or 'sparse'}_{limit}"
        try:
            text, spent = spice.run(thresholds_deck(corner_name, solver, limit, extra), folder, name)
            return text, seconds + spent, f"{solver or 'sparse'} solver, {limit} step limit"
        except spice.SimulationError as error:
            seconds += error.seconds
            log = (Path(folder) / f"{name}.log").read_text(errors="replace")
            if "timestep too small" not in log.lower():
                raise
            report(f"# {solver or 'sparse'} solver, {limit} step limit, stopped with 'timestep too small'; "
                   f"see {Path(folder) / name}.log")
    raise spice.SimulationError("every thresholds attempt stopped with 'timestep too small'", seconds)


# ------------------------------------------------------------------------------------------------
# capacitors of the integrator, as netlisted (schematic or extracted)

def netlist_text():
    """The cells' netlist that the decks include: signoff's (extracted where drawn) or the schematics."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        return Path(path).read_text()
    return "\n".join((ROOT / "circuits" / f"{cell}.spice").read_text() for cell in CELLS)


def subcircuits(text):
    """{name: [element lines]} with continuation lines joined, names and nodes in lower case."""
    found, current, lines = {}, None, []
    for raw in text.lower().split("\n"):
        line = raw.split(";", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line.strip())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = words[1]
            found[current] = []
        elif words[0] == ".ends":
            current = None
        elif current and not words[0].startswith("*"):
            found[current].append(words)
    return found


def capacitor_paths(text, prefix="xchannel.xintegrator"):
    """ngspice paths of the MIM units of Ci, Cs and Cr, and the integrator's wiring at the summing node.

    Returns ({"ci": [...], "cs": [...], "cr": [...]}, wiring to vint in F, wiring elsewhere in F)."""
    cells = subcircuits(text)
    if "integrator" not in cells:
        raise ValueError("the netlist holds no integrator subcircuit")
    paths = {"ci": [], "cs": [], "cr": []}
    across, elsewhere = 0.0, 0.0
    for words in cells["integrator"]:
        name = words[0]
        if name.startswith("x") and "cap_cmim" in words:
            nodes = set(words[1:3])
            if nodes == {"sum", "vint"}:
                paths["ci"].append(f"{prefix}.{name}.c1")
            elif nodes == {"top", "bottom"}:
                paths["cs"].append(f"{prefix}.{name}.c1")
            elif nodes == {"xref_top", "xref_bottom"}:
                paths["cr"].append(f"{prefix}.{name}.c1")
        elif name.startswith("x") and words[-1] == "refsub":
            for inner in cells.get("refsub", []):
                if inner[0].startswith("x") and "cap_cmim" in inner and set(inner[1:3]) == {"top", "bottom"}:
                    paths["cr"].append(f"{prefix}.{name}.{inner[0]}.c1")
        elif name.startswith("c") and "sum" in words[1:3]:
            other = words[2] if words[1] == "sum" else words[1]
            value = spice_number(words[3])
            if other == "vint":
                across += value
            elif other != "sum":
                elsewhere += value
    if len(paths["ci"]) != 8 or len(paths["cs"]) != 1 or len(paths["cr"]) != 1:
        raise ValueError(f"the integrator holds {len(paths['ci'])} Ci units, {len(paths['cs'])} Cs and "
                         f"{len(paths['cr'])} Cr, not 8, 1 and 1")
    return paths, across, elsewhere


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", word.lower())
    if not match:
        raise ValueError(f"{word!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def capacitance_lines(paths):
    """Control lines that print each unit's capacitance, this sample's mismatch included."""
    lines = []
    for group, members in paths.items():
        for index, path in enumerate(members):
            lines.append(f"let {group}_unit{index} = @c.{path}[capacitance]")
            lines.append(f'echo "{group}_unit{index} = $&{group}_unit{index}"')
    return "\n".join(lines)


def capacitances(found, paths):
    """Sum of each group's units from the printed values."""
    totals = {}
    for group, members in paths.items():
        values = [found.get(f"{group}_unit{index}") for index in range(len(members))]
        if any(value is None or not 1e-15 < value < 1e-11 for value in values):
            raise spice.SimulationError(f"no plausible capacitance printed for {group}: {values}")
        totals[group] = sum(values)
    return totals


# ------------------------------------------------------------------------------------------------
# OTA gain curve and noise of the OTA, comparator and column

P2_LOOP = """
* OTA in p2: Ci in feedback, Cs and Cr on the summing node through their top-plate switches
Xp2 vdda 0 vcm sum_p2 out_p2 vbn vbnc vbp vbpc ota
Rdc_p2 out_p2 sum_p2 1g
{ci}
XCs_p2 cst_p2 csb_p2 cap_cmim w=16.3u l=16.3u
XCr_p2 crt_p2 crb_p2 cap_cmim w=16.3u l=16.3u
XNstsum_p2 cst_p2 vdda sum_p2 0 sg13_hv_nmos w=4u l=0.45u
XPstsum_p2 cst_p2 0 sum_p2 vdda sg13_hv_pmos w=4u l=0.45u
XNsref_p2 csb_p2 vdda vrefp 0 sg13_hv_nmos w=12u l=0.45u ng=2
XPsref_p2 csb_p2 0 vrefp vdda sg13_hv_pmos w=12u l=0.45u ng=2
XNrtsum_p2 crt_p2 vdda sum_p2 0 sg13_hv_nmos w=4u l=0.45u
XPrtsum_p2 crt_p2 0 sum_p2 vdda sg13_hv_pmos w=4u l=0.45u
XNrrefn_p2 crb_p2 vdda vrefn 0 sg13_hv_nmos w=12u l=0.45u ng=2
XPrrefn_p2 crb_p2 0 vrefn vdda sg13_hv_pmos w=12u l=0.45u ng=2
Cwire_p2 sum_p2 0 20f
Cload_p2 out_p2 0 80f
"""

HOLD_LOOP = """
* OTA holding vint in the ramp phase (Cs and Cr idle at vcm), into the comparator
Xhold vdda 0 vcm sum_hold vint vbn vbnc vbp vbpc ota
Rdc_hold vint sum_hold 1g
{ci}
Cwire_hold sum_hold 0 20f
Cvint vint 0 20f
Xcmp vdda vddd 0 vint ramp strobe decision vbn vbp comparator
Vramp ramp 0 dc 1.6 ac 0
Vstrobe strobe 0 0
Cdecision decision 0 5f
"""

COLUMN = """
* column with the bench's 2 pF line, fd from a quiet source
Xcol vdda 0 fd rsb col vbn vbnc column
Vfd fd 0 dc 2.6 ac 1
Vrsb rsb 0 0
Ccolumn col 0 2p
"""

GAIN = """
* DC gain by servo: 1 GH leaves the loop open at 1 Hz and holds the output at vtarget
Xgain vdda 0 vcm inn_gain out_gain vbn vbnc vbp vbpc ota
Vtarget target 0 1.0
Eservo servo vcm out_gain target 1
Lservo servo inn_gain 1g
Ctest test inn_gain 1
Vtest test vcm dc 0 ac 0
Cload_gain out_gain 0 80f
"""


def units(name, output):
    return "\n".join(f"XCi{index}_{name} sum_{name} {output} cap_cmim w=16.3u l=16.3u" for index in range(1, 9))


def block_header(corner_name, title):
    return f"""{title}
{corners.model_lines(corner_name, CELLS)}
.nodeset v(vbn)=0.82

Vdda vdda 0 {{vdd}}
Vddd vddd 0 {{vddd}}
Xbias vdda 0 vbn vbnc vbp vbpc bias

* references through 20 ohm
Vcms vcms 0 dc 1.6 ac 0
Rcm vcms vcm 20
Vrefps vrefps 0 1.6
Rrefp vrefps vrefp 20
Vrefns vrefns 0 0.4
Rrefn vrefns vrefn 20
"""


def gain_deck(corner_name):
    levels = " ".join(f"{level:g}" for level in GAIN_LEVELS)
    return f"""{block_header(corner_name, "model blocks: OTA gain curve")}
{GAIN}
.control
alter @vtest[acmag] = 1
let index = 0
foreach level {levels}
  alter vtarget dc = $level
  op
  let miss = abs(v(out_gain) - $level)
  if miss > 20m
    echo "FAIL: servo left the output $&miss V from $level"
    quit 1
  end
  ac lin 1 1 1
  let gain = real(mag(v(out_gain)/v(inn_gain)))
  echo "gain_$&index = $&gain"
  let index = index + 1
end
quit 0
.endc
.end
"""


def block_deck(corner_name):
    """Noise of the OTA, comparator and column, with the column's bandwidth and the preamplifier's gain."""
    return f"""{block_header(corner_name, "model blocks: noise of the OTA, comparator and column")}
{P2_LOOP.format(ci=units('p2', 'out_p2'))}
{HOLD_LOOP.format(ci=units('hold', 'vint'))}
{COLUMN}
.control
* fd for a {COLUMN_RESET} V column, by two Newton steps on the operating point
setplot const
let fd_level = 2.6
repeat 2
  alter vfd dc = $&fd_level
  op
  let fd_level = fd_level + ({COLUMN_RESET} - v(col))/0.86
end
alter vfd dc = $&fd_level
op
let column = v(col)
echo "column_level = $&column"

* the ramp on the held vint, so the preamplifier works in its linear range
let held = v(vint)
alter vramp dc = $&held
op
let preamp_offset = v(xcmp.pbn) - v(xcmp.pbp)
echo "preamp_output_offset = $&preamp_offset"

* preamplifier gain from the ramp input, and the column's bandwidth
alter @vramp[acmag] = 1
ac lin 1 1k 1k
let preamp_gain = mag(v(xcmp.pbn) - v(xcmp.pbp))
echo "preamp_gain = $&preamp_gain"
alter @vramp[acmag] = 0
ac dec 40 1k 10g
let column_gain = mag(v(col))
let column_db = db(column_gain)
let corner_db = column_db[0] - 3
meas ac column_corner_hz when column_db=$&corner_db fall=1
let column_dc = column_gain[0]
echo "column_dc_gain = $&column_dc"

set filetype=ascii
alter @vcms[acmag] = 1
noise v(sum_p2) vcms {NOISE_BAND} 1
setplot previous
write noise_p2.raw all
alter @vcms[acmag] = 0

alter @vramp[acmag] = 1
noise v(xcmp.pbn, xcmp.pbp) vramp {NOISE_BAND} 1
setplot previous
write noise_hold.raw all
alter @vramp[acmag] = 0

noise v(col) vfd {NOISE_BAND} 1
setplot previous
write noise_column.raw all
quit 0
.endc
.end
"""


def read_spectra(path):
    """Frequencies and {name: [density per frequency]} from an ASCII raw file of a noise spectrum.

    PSP devices list two generators named _flicker, so a name maps to a list of vectors."""
    lines = Path(path).read_text().split("\n")
    if not any(line.startswith("Plotname: Noise Spectral Density Curves") for line in lines[:6]):
        raise spice.SimulationError(f"{path} holds no noise spectrum")
    start = lines.index("Variables:") + 1
    finish = next(index for index in range(start, len(lines)) if lines[index].startswith("Values:"))
    names = [line.split("\t")[2] for line in lines[start:finish]]
    numbers = [float(line.split()[-1]) for line in lines[finish + 1:] if line.strip()]
    if not names or names[0] != "frequency" or len(numbers) % len(names):
        raise spice.SimulationError(f"{path}: {len(numbers)} values for {len(names)} vectors")
    points = len(numbers) // len(names)
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, []).append([numbers[point * len(names) + index] for point in range(points)])
    return vectors.pop("frequency")[0], vectors


# flicker generators of the kit's MOS devices, poly resistors and MIM series resistors
FLICKER_NAMES = re.compile(r"flicker|1/f|1overf")


def device_spectra(vectors):
    """{device: (thermal density, flicker density)} in V/sqrt(Hz) at every frequency.

    A device's total is the root sum of squares of its generators, and its thermal part is that total
    less its flicker generators."""
    keys = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    generators = {}
    for key in keys:
        owners = [key[:index] for index, letter in enumerate(key) if letter == "_" and key[:index] in keys]
        if owners:
            generators.setdefault(max(owners, key=len), []).append(key)
    spectra = {}
    for device in sorted(keys - {key for members in generators.values() for key in members}):
        total = vectors[device][0]
        flicker = [0.0] * len(total)
        for key in generators.get(device, []):
            if FLICKER_NAMES.search(key[len(device):]):
                for vector in vectors[key]:
                    flicker = [math.hypot(one, two) for one, two in zip(flicker, vector)]
        if any(not math.isfinite(value) or value < 0 for value in total):
            raise spice.SimulationError(f"the noise of {device} is not a positive figure")
        thermal = [math.sqrt(max(one * one - two * two, 0.0)) for one, two in zip(total, flicker)]
        spectra[device[len("onoise_"):]] = (thermal, flicker)
    return spectra


def integrate(frequencies, density):
    """rms of a density (V/sqrt(Hz)) over the band, trapezoids on the power."""
    power = [value * value for value in density]
    return math.sqrt(sum((power[index] + power[index + 1]) / 2 * (frequencies[index + 1] - frequencies[index])
                         for index in range(len(frequencies) - 1)))


def band_noise(frequencies, spectra, include, exclude=()):
    """rms thermal noise of the devices whose path holds one of INCLUDE and none of EXCLUDE."""
    picked = [name for name in spectra if any(key in "." + name for key in include)
              and not any(key in "." + name for key in exclude)]
    if not picked:
        raise spice.SimulationError(f"no device matched {include} in a noise run")
    density = [math.sqrt(sum(spectra[name][0][point] ** 2 for name in picked)) for point in range(len(frequencies))]
    return integrate(frequencies, density)


def check_spectra(frequencies, vectors, spectra, path):
    """The devices must add up to the output spectrum; a negative or missing generator would not."""
    total = vectors.get("onoise_spectrum", [None])[0]
    if total is None:
        raise spice.SimulationError(f"{path} holds no output spectrum")
    for point, value in enumerate(total):
        parts = math.sqrt(sum(thermal[point] ** 2 + flicker[point] ** 2 for thermal, flicker in spectra.values()))
        if not value > 0 or abs(parts / value - 1) > 0.02:
            raise spice.SimulationError(f"{path}: the devices give {parts:.3g} V/rtHz at {frequencies[point]:.3g} Hz "
                                        f"against the output's {value:.3g}")


def block_figures(text, folder):
    """Gain curve, noise figures and column bandwidth from the block deck's log and spectra."""
    found = spice.values(text)
    gains = []
    for index, level in enumerate(GAIN_LEVELS):
        value = found.get(f"gain_{index}")
        if value is None or not value > 0:
            raise spice.SimulationError(f"no OTA gain printed at {level} V")
        gains.append(value)
    for name in ("column_level", "preamp_gain", "column_corner_hz", "column_dc_gain"):
        if name not in found:
            raise spice.SimulationError(f"the block deck printed no {name}")
    if abs(found["column_level"] - COLUMN_RESET) > 5e-3:
        raise spice.SimulationError(f"the column reached {found['column_level']:.4f} V against {COLUMN_RESET} V")
    runs = {}
    for name in ("p2", "hold", "column"):
        path = Path(folder) / f"noise_{name}.raw"
        if not path.exists():
            raise spice.SimulationError(f"the block deck wrote no {path.name}")
        frequencies, vectors = read_spectra(path)
        spectra = device_spectra(vectors)
        check_spectra(frequencies, vectors, spectra, path)
        runs[name] = (frequencies, spectra)
    gain = found["preamp_gain"]
    pixel = (".xcol.xmsf.", ".xcol.xmrs.")

    # the follower's flicker density times f, averaged over the band where it dominates
    frequencies, spectra = runs["column"]
    low, high = FLICKER_BAND
    products = [spectra[name][1][point] ** 2 * frequency for name in spectra if ".xcol.xmsf." in "." + name
                for point, frequency in enumerate(frequencies) if low <= frequency <= high]
    if not products:
        raise spice.SimulationError("no follower flicker in the column run")

    # bias noise reaches each block through its current sources, so it is counted with each
    return {
        "gain_levels": tuple(GAIN_LEVELS),
        "gain": tuple(gains),
        "ota_p2_noise": band_noise(*runs["p2"], (".xp2.", ".xbias.")),
        "ota_hold_noise": band_noise(*runs["hold"], (".xhold.", ".xbias.")) / gain,
        "comparator_noise": band_noise(*runs["hold"], (".xcmp.",)) / gain,
        "column_noise": band_noise(*runs["column"], (".xcol.", ".xbias."), pixel),
        "follower_thermal": band_noise(*runs["column"], pixel),
        "flicker_coefficient": sum(products) / len(products),
        "column_corner": 2 * math.pi * found["column_corner_hz"],
        "preamp_gain": gain,
        "column_level": found["column_level"],
    }


def channel_figures(corner_name, folder, report=print):
    """Offsets, thresholds, top-plate charge and the integrator's capacitors from one thresholds run, so that
    every mismatch-dependent figure comes from the same draw of the sample."""
    paths, across, elsewhere = capacitor_paths(netlist_text())
    text, seconds, attempt = run_thresholds(corner_name, folder, capacitance_lines(paths), report)
    found = spice.values(text)
    missing = [figure for figure in THRESHOLD_FIGURES if figure not in found]
    if missing:
        raise spice.SimulationError(f"the thresholds run printed no {', '.join(missing)}")
    values = capacitances(found, paths)
    return {
        "printed": {figure: found[figure] for figure in THRESHOLD_FIGURES},
        "ota_offset": found["ota_offset_mv"] * 1e-3,
        "stage1_threshold": found["stage1_threshold_mv"] * 1e-3,
        "stage2_threshold": found["stage2_threshold_mv"] * 1e-3,
        "threshold_resolution": found["threshold_resolution_mv"] * 1e-3,
        # measured after a final-decision cycle, where Cr alone is enabled
        "top_charge": found["glitch_left_mv"] * 1e-3,
        "ci": values["ci"] + across,
        "cs": values["cs"],
        "cr": values["cr"],
        "cp": elsewhere,
        "cpu_s": seconds,
        "attempt": attempt,
    }


def run_blocks(corner_name, folder):
    """The gain and noise decks and their figures, with the CPU seconds they took. The gain servo's
    operating points cost ten times as much with the noise circuits in the same deck."""
    gain_text, gain_seconds = spice.run(gain_deck(corner_name), folder, "gain")
    text, seconds = spice.run(block_deck(corner_name), folder, "blocks")
    figures = block_figures(gain_text + "\n" + text, folder)
    figures["cpu_s"] = gain_seconds + seconds
    return figures


def simulate(corner_name, folder):
    """Both block runs side by side: the thresholds transient with the capacitors, and the AC deck."""
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        channel = pool.submit(channel_figures, corner_name, Path(folder) / "thresholds")
        deck = pool.submit(run_blocks, corner_name, Path(folder) / "blocks")
        return channel.result(), deck.result()


def model_parameters(channel, deck, temperature):
    """The model's parameters from both runs' figures."""
    names = set(model.Parameters.__dataclass_fields__)
    values = {key: value for key, value in {**channel, **deck}.items() if key in names}
    return model.Parameters(temperature_c=temperature, **values)
