# conversionchannel

conversionchannel is one column ADC channel for a low-light CMOS image sensor on IHP SG13G2. The selected
pixel's source follower drives the column line, and the channel turns the difference between its reset and
signal levels into a 12-bit code with no sample-and-hold. A first-order incremental sigma-delta integrates the
reset level for 32 cycles of clk5 and then the signal level for 32 cycles with the sampling phases swapped, so
correlated double sampling completes inside the integrator. A single-slope ramp counted on clk20 then resolves
the residue left on the integrating capacitor. The technique follows *A 5-Megapixel 100-frames-per-second
0.5erms Low Noise CMOS Image Sensor With Column-Parallel Two-Stage Oversampled Analog-to-Digital Converter*
(Segovia et al., section II).

```
            rsb                      vrefp vrefn           ramp (shared, 1 kohm / 1 pF)
             |                          |    |               |
 fd --[ column: PMOS select, ]-- col --[ Cs ]--+--[ OTA ]--vint--[ comparator ]-- decision
      [ follower, NMOS load  ]                 |   Ci = 8 Cu |        ^ strobe
                                     [ Cr: refsub ]----+     |        |
                                              ^ switch gates (3.3 V)  |
                  clk5, clk20 --> [ levelshift: phases, drivers, strobe select ]
                                              ^ 1.2 V controls (kit sg13g2 buffers)
                  start, rst_n --> [ sequencer (SystemVerilog) ] --> code[11:0], done
                                       bias (constant gm, rppd) feeds every block
```

## Results

The integrator and its OTA are drawn (below), and their rows are simulated on the extracted netlist; every other
block is a schematic. Every figure here comes from the clean-clone `.ci/run` of 2026-12-21 on commit 53acbb7
(`signoff run signoff/conversionchannel.toml`, 70.0 minutes on 8 cores), with the OTA and the integrator
extracted (capacitance only), unless it names another run. The datasheet (doc/datasheet.rst) has the same
figures with their plots.

| row (limit) | tt | ss_cold | ff_hot | sf_cold | run |
|---|---|---|---|---|---|
| OTA DC gain, least over 0.7 to 1.9 V, extracted (at least 70 dB) | 78.97 | 80.11 | 72.69 | 79.44 | `ota` bench |
| OTA phase margin in p2, extracted (at least 55 deg) | 71.9 | 74.2 | 69.7 | 71.2 | `ota` bench |
| OTA phase margin in p1 and during reset, extracted (printed) | 56.0, 55.0 | 57.6, 56.8 | 54.3, 53.2 | 56.0, 55.0 | `ota` bench |
| integrator settling, 0.5 V step to 0.1 %, extracted (at most 80 ns) | 38.6 | 44.3 | 31.5 | 38.6 | `settle` bench |
| overshoot of that step, extracted (printed) | 2.60 % | 1.20 % | 4.57 % | 2.79 % | `settle` bench |
| column step through Cs in p2, to 0.1 % (printed) | 37.2 | 45.1 | 30.9 | 36.8 | `settle` bench |
| bias start-up after the supply reaches 3.0 V (at most 10 us) | 0 | 0 | 0 | 0 | `startup` bench |
| follower gain with the column at 1.6 V (project row, at least 0.8) | 0.861 | 0.859 | 0.863 | 0.863 | `column` bench |
| vdda less the fd for a 1.6 V column (project row, at least 100 mV) | 668 | 301 | 1026 | 944 | `column` bench |
| load margin over vdsat at a 0.4 V column (project row, at least 25 mV) | 42.5 | 35.6 | 48.7 | 47.0 | `column` bench |

The start-up figure is 0 because the generator already runs when the supply crosses 3.0 V; with the start-up
device removed it stays at zero current and the bench fails.

The whole channel converts on transistors. The `channel` bench converts five column levels at each corner,
each a whole conversion with the sequencer's RTL in d_cosim, and runs the model at the same corner beside them.

| channel bench figure (limit) | tt | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|
| codes at zero, 1/4, 1/2, 3/4 scale, reset 1.4 V | 195, 1048, 1902, 2753 | 191, 1043, 1896, 2747 | 196, 1050, 1905, 2757 | 209, 1062, 1917, 2769 |
| code at 1/2 scale, reset 1.6 V | 1901 | 1895 | 1904 | 1916 |
| inner codes off the line through 0 and 3/4 scale (at most 6 LSB) | 1.667 | 1.000 | 1.667 | 1.333 |
| common 0.2 V shift at half scale (at most 2 LSB) | 1 | 1 | 1 | 1 |
| half scale less zero scale (1666 to 1748 LSB at tt) | 1707 | 1705 | 1709 | 1708 |
| power over one conversion (at most 1.2 mW at tt) | 0.839 | 0.574 | 1.223 | 0.836 |
| model against transistors after a two-point fit (at most 3 LSB) | 1.334 | 0.667 | 1.333 | 0.667 |
| settled vint (project rows, 0.75 V to 1.85 V) | 0.814 to 1.794 | 0.805 to 1.795 | 0.824 to 1.801 | 0.830 to 1.798 |
| delivered difference off target (project row, at most 0.05 mV) | **0.26, unmet** | **0.19, unmet** | **0.30, unmet** | **0.14, unmet** |
| stage-one capture margin before the 50 ns edge | 40.0 ns | 38.7 ns | 40.9 ns | 41.6 ns |
| CPU seconds a conversion, 20 sharing 8 cores | 1107 to 1183 | 1098 to 1142 | 1176 to 1202 | 1163 to 1203 |

Each conversion checks what the pixel delivered. fd's mean at the instants where Cs is away from the column is
compared with the level search's, and the bench fails when the reset level is off by more than 1 mV or the
difference by more than 0.5 mV. The project row holds the difference to 0.05 mV, which is not met yet (fd sits
up to 0.22 mV high in the reset phase), so every channel figure above carries up to 0.3 mV (1 LSB) of the
bench's own error. The power is that of the channel's vdda and vddd; the sequencer runs as RTL, so its own
power is not in the figure.

The `model` bench simulates the blocks at each corner and mismatch sample (the thresholds transient of the
channel for the offsets, thresholds and capacitors, and AC decks for the OTA's gain curve and the noise), then
runs the error and noise model over the whole transfer (doc/model.rst). It took 114 to 161 CPU seconds a
sample in the CI run.

| model bench figure (limit) | tt | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|
| input-referred thermal noise at 85 C, an estimate from .noise (at most 150 uV) | 104.6 | 101.3 | 108.6 | 105.2 |
| least DNL over 8 mismatch samples (at least -0.9 LSB) | **-1, unmet** | -0.32 | **-1, unmet** | **-1, unmet** |
| missing codes, most in a sample (none) | **30, unmet** | 0 | **60, unmet** | **60, unmet** |
| code falls over the transfer (none) | 0 | 0 | 0 | 0 |
| OTA offset over 8 samples (project row, -13 to +30 mV) | -3.2 to 3.0 | -3.1 to 3.1 | -3.2 to 2.9 | -3.1 to 3.1 |
| stage-one less stage-two threshold (project row, within 2.1 mV) | **2.06 to 2.23** | 1.15 to 1.33 | **3.14 to 3.79** | **3.47 to 3.50** |
| least zero-difference code, least distance of the 1.0 V code from 4095 | 140, 438 | 140, 438 | 140, 439 | 141, 437 |

The stretch rows are missed: the noise is 101 to 109 uV against 90, and the largest DNL magnitude is 2.3 to
4.1 LSB against 0.5. Every missing code is of the form 128 k + 1. The residue window is set by the stage-one
threshold and the ramp by the stage-two one, and the codes 128 k + 1 vanish once their difference, with the
0.8 mV that Ci's extracted wiring takes from each reference step, passes the ramp's bottom margin and one level
(doc/design_notes.rst).

| logic and flow figure (limit) | value | bench |
|---|---|---|
| failed checks of the self-checking bench (none) | **1 of 47, unmet** | `logic`, Icarus |
| unknown output bits after reset (none) | 0 in 2400 clk20 edges | `logic`, Icarus |
| worst setup slack at the slow and fast corners, 5 % derate (at least 0) | 15.04 ns | `flow`, routed |
| worst hold slack at the slow and fast corners, 5 % derate (at least 0) | 0.134 ns | `flow`, routed |
| violations after detailed routing (none) | 0 | `flow` |

The failed check is F = 128: the sequencer counts the ramp decisions one level late, so a residue above the
first level reads F = 127 (code 2687 against 2688). It stays in the bench as a listed miss.

### What is missed

These stand in `signoff/pending`, which CI prints: the delivered difference and the threshold difference
(above), DNL and missing codes with mismatch, the logic bench's F = 128 case, the integrator configuration's
settling row (met, but its bench needs the undrawn bias and column), the stage-one threshold after a
subtracting final decision, and CI's time. A conversion costs about 1100 CPU seconds against an aim of 400, and
`.ci/run` on a clean clone of 2026-12-21 took 70.0 minutes and 527 CPU minutes on 8 cores against the 30
minutes CI aims at, so it would not fit CI's 120 minutes on a 2-core machine. The codes have been compared with
runs ten times tighter in reltol and in the step limit (doc/simulation.rst), but not yet in abstol, vntol and
chgtol.

## Layout

The integrator is drawn by `layout/integrator.py` with its OTA as a cell of its own. The twelve capacitor units
stand in one row (dummy, four Ci, Cs, Cr, four Ci, dummy), so Cs and Cr sit at the centre. The OTA's input
pair is drawn ABBA with dummies, and its mirror and fold sources are interdigitated in pairs of fingers.
`signoff run signoff/integrator.toml` checks DRC in the kit's deck and LVS, and extracts capacitance only. In the
clean-clone CI run of 2026-12-21 DRC was clean and LVS matched for both cells (40 devices in the integrator, 12
in the OTA), with 550 fF of extracted wiring in the integrator and 324 fF in the OTA.

![integrator layout](doc/integrator_layout.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the development machines and in CI. It
simulates every bench at the corners of the locked limits and holds each figure to the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items in `signoff/pending`, which CI prints. There are two configurations:
`signoff/conversionchannel.toml` (kind models, every row of the specification and the project's own rows) and
`signoff/integrator.toml` (kind analog, the drawn integrator with DRC, LVS and extraction).

## Using it

| command | what it does |
|---|---|
| `make` | compiles the sequencer for ngspice's d_cosim (Icarus) and draws the integrator (build/layout/) |
| `make deps` | installs the Python packages of requirements.txt |
| `make convert` | one half-scale conversion at tt on transistors, printing its progress and code |
| `make channel CORNER=ss_cold` | the five conversions of the channel bench at one corner |
| `make exact` | the five tt conversions with every tolerance ten times tighter, outside CI (several CPU hours each, not yet run to the end) |
| `make crossed` | the block benches at five crossed corners, outside CI (about 15 CPU minutes) |
| `make model CORNER=ff_hot` | the block simulations and the error and noise model at one corner, without mismatch |
| `make logic` | the sequencer's self-checking bench and reset test in Icarus, around the real-valued channel model |
| `make flow` | the sequencer through the kit's stock OpenROAD flow, timed at the slow and fast corners |
| `make figures RUN=build/figures RUN_NAME="..."` | redraws the datasheet's plots from the model and channel records under RUN, naming the run that made them (installs matplotlib) |
| `make picture` | redraws doc/integrator_layout.png from the GDS |
| `make test` | the tests of the project's own measurement code (pytest) |
| `make check-sizes` | builds the gm/ID tables and checks that every circuit holds the sizes its sizing script gives |
| `make check` | the test command: packages, build, sizes, tests, then `signoff run` whole on every configuration in signoff/ |

`make check` is what CI runs (`.ci/run`). It installs numpy, pytest and gdstk from PyPI and needs ngspice 45
with d_cosim, Icarus Verilog, KLayout, Magic, Netgen, Yosys and OpenROAD, OpenROAD-flow-scripts under
`$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` on the path.

## Ports

| port | direction | level | meaning |
|---|---|---|---|
| vdda, vddd, vss | supply | 3.3 V, 1.2 V, 0 | one ground |
| fd | in | 1.4 V to vdda - 0.1 V | floating diffusion, the follower's gate |
| rsb | in | vdda / 0 | row select, active low |
| col | inout | 0.4 to 1.6 V | column line; the bench adds 2 pF |
| vrefp, vrefn | in | 1.6 V, 0.4 V | references; vcm is vrefp |
| ramp | in | 1.675 V parked, then 128 levels from 1.6729 V down to 1.5271 V | shared ramp |
| clk5, clk20 | in | 1.2 V logic | 5 and 20 MHz, rising edges aligned every fourth clk20 cycle |
| start, rst_n | in | 1.2 V logic | start (taken only on the clk20 rising edge 50 ns into a clk5 cycle); asynchronous reset |
| code[11:0], done | out | 1.2 V logic | result, valid while done is high |

One LSB is 1.2 V / 4096, about 293 uV at the column. The code is 128 D + F saturated at 0 and 4095, where D
counts reference subtractions and F the ramp levels below the residue. A zero difference reads about 192 and
full scale about 3605, because a pedestal charge keeps the OTA's offset on scale.

## Timing

A conversion lasts 108 cycles of clk5 (21.6 us) from the edge that takes start: integrator reset (1), pedestal
(1), reset phase (32), transfer gap (4, where the row driver pulses the transfer gate), signal phase (32), final
decision (3), ramp phase (32 cycles, 128 levels of clk20) and code sum (3). The shared ramp and the transfer
pulse are timed from the edge that took start: the first ramp level is set on the clk20 falling edge 25 ns after
the start of cycle 73's control edge.

## Layout of the repository

| folder | content |
|---|---|
| circuits/ | one block a file, hand-written SPICE; sizes written by the block's script in sizing/ |
| rtl/ | the sequencer, its d_cosim wrapper and the real-valued model of the analog channel |
| flow/ | the sequencer's settings and constraints for the stock OpenROAD flow, and its run script |
| sizing/ | the gm/ID table builder and one sizing script a block |
| layout/ | the gdstk script that draws the integrator and its OTA, and the picture script |
| benches/ | ngspice decks of the block benches, the bench pixel, and the channel, model, logic and flow command benches |
| conversionchannel/ | Python used by the benches and sizing: corners, ngspice runs, measurements, block runs and the error and noise model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, the Icarus benches in tests/logic/, inputs and the list of known logic misses in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet and its plots (drawn by doc/figures.py), the model, design review table, design notes, the channel bench's simulation record, crossed corners, layout picture |
