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
                                  [ levelshift: one shifter and driver a line ]
                                              ^ ten 1.2 V switch lines (kit sg13g2 inverters)
     clk5, clk20, start, rst_n --> [ sequencer (SystemVerilog) ] --> code[11:0], done
                                       bias (constant gm, rppd) feeds every block
```

## Results

The integrator and its OTA are drawn (below), and their rows are simulated on the extracted netlist; every other
block is a schematic. The interface was redesigned after the clean-clone CI run of 2026-12-21 (commit 53acbb7):
the sequencer now drives every switch line itself. Each table names the run that made its figures; `signoff
sim` runs are of commit d1adf15 on 2026-12-22, with the OTA and the integrator extracted (capacitance only).
Figures of blocks that the redesign did not touch still come from the CI run of 53acbb7. The datasheet
(doc/datasheet.rst) has the same figures with their plots.

| row (limit) | tt | ss_cold | ff_hot | sf_cold | run |
|---|---|---|---|---|---|
| OTA DC gain, least over 0.7 to 1.9 V, extracted (at least 70 dB) | 78.97 | 80.11 | 72.69 | 79.44 | `ota` bench |
| OTA phase margin in p2, extracted (at least 55 deg), `signoff sim` of commit 68797a1 | 75.6 | 77.4 | 73.7 | 75.2 | `ota` bench |
| OTA phase margin in p1 and during reset, extracted (project rows, at least 60 deg), `signoff sim` of commit 68797a1 (1.1 pF OTA load) | 64.5, 63.3 | 66.3, 65.2 | 62.4, 61.1 | 64.5, 63.5 | `ota` bench |
| integrator settling, vint 0.5 V from a 0.39 V step of vcm in p2, to 0.1 % (at most 80 ns), extracted, `signoff sim` of commit 68797a1 (1.1 pF OTA load) | 43.9 | 52.6 | 37.5 | 44.0 | `settle` bench |
| overshoot of that step, extracted (printed), CI run of 53acbb7 with the 0.64 pF OTA load | 2.60 % | 1.20 % | 4.57 % | 2.79 % | `settle` bench |
| column step through Cs in p2, to 0.1 % (printed), CI run of 53acbb7 with the 0.64 pF OTA load | 37.2 | 45.1 | 30.9 | 36.8 | `settle` bench |
| bias start-up after the supply reaches 3.0 V (at most 10 us) | 0 | 0 | 0 | 0 | `startup` bench |
| follower gain with the column at 1.6 V (project row, at least 0.8) | 0.861 | 0.859 | 0.863 | 0.863 | `column` bench |
| vdda less the fd for a 1.6 V column (project row, at least 100 mV) | 668 | 301 | 1026 | 944 | `column` bench |
| load margin over vdsat at a 0.4 V column (project row, at least 25 mV) | 42.5 | 35.6 | 48.7 | 47.0 | `column` bench |
| break-before-make gap, Cr bottom plate and Cs bottom plate (project rows, at least 10 ns), `signoff sim` of d1adf15 | 22.92 | 22.85 | 23.04 | 23.49 | `levelshift` bench |
| break-before-make gap, Cs and Cr top plates (project rows, at least 10 ns), same run | 25.22 | 25.20 | 25.23 | 25.26 | `levelshift` bench |
| longest line-to-gate delay of the interface (printed) | 2.69 ns | 3.06 ns | 2.50 ns | 2.51 ns | `levelshift` bench |

The start-up figure is 0 because the generator already runs when the supply crosses 3.0 V; with the start-up
device removed it stays at zero current and the bench fails.

The whole channel converts on transistors. The `channel` bench converts five column levels at each corner,
each a whole conversion with the sequencer's RTL in d_cosim, and runs the model at the same corner beside them.

`signoff sim signoff/conversionchannel.toml channel --corner tt,ss_cold,ff_hot,sf_cold` (circuits of commit
d1adf15, the bench with the pixel released at 2 us, integrator extracted, 2026-12-22):

| channel bench figure (limit) | tt | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|
| codes at zero, 1/4, 1/2, 3/4 scale, reset 1.4 V | 208, 1060, 1915, 2767 | 203, 1054, 1908, 2760 | 212, 1064, 1920, 2772 | 210, 1062, 1917, 2769 |
| code at 1/2 scale, reset 1.6 V | 1914 | 1908 | 1919 | 1916 |
| inner codes off the line through 0 and 3/4 scale (at most 6 LSB) | 1.000 | 1.333 | 1.333 | 1.000 |
| the same against the delivered differences (printed) | 1.102 | 1.488 | 1.408 | 1.070 |
| common 0.2 V shift at half scale (at most 2 LSB) | 1 | 0 | 1 | 1 |
| the same against the delivered differences (printed) | 0.537 | 0.121 | 0.261 | 0.439 |
| half scale less zero scale (1666 to 1748 LSB at tt) | 1707 | 1705 | 1708 | 1707 |
| power over one conversion (at most 1.2 mW at tt) | 0.827 | 0.567 | 1.205 | 0.822 |
| model against transistors after a two-point fit (at most 3 LSB) | 0.000 | 0.334 | 1.000 | 0.667 |
| settled vint (project rows, 0.75 V to 1.85 V) | 0.805 to 1.789 | 0.802 to 1.791 | 0.808 to 1.793 | 0.807 to 1.790 |
| delivered difference off target (project row, at most 0.05 mV) | **0.126, unmet** | **0.079, unmet** | **0.173, unmet** | **0.159, unmet** |
| stage-one capture margin before the 50 ns edge | 20.9 ns | 20.2 ns | 20.9 ns | 20.5 ns |
| largest current from vrefp, into vrefn, a column (printed) | 0.90, 0.80 mA | 0.79, 0.69 mA | 0.94, 0.89 mA | 1.20, 1.04 mA |
| MOS evaluations a conversion, millions (printed) | 71.8 to 73.6 | 73.0 to 74.8 | 72.1 to 73.8 | 74.3 to 75.7 |
| CPU seconds a conversion, 20 sharing 6 cores beside a 2-core CI run | 405 to 417 | 412 to 426 | 405 to 419 | 418 to 427 |

Each conversion checks what the pixel delivered. fd's mean at the instants where Cs is away from the column is
compared with the level search's, and the bench fails when the reset level is off by more than 1 mV or the
difference by more than 0.5 mV. The project row holds the difference to 0.05 mV, which is not met (0.08 to
0.17 mV), so every channel figure above carries up to 0.17 mV (0.6 LSB) of the bench's own error; the inner codes and the common shift are therefore also printed against the differences
the conversions got. Most of that error is the column's own move reaching the floating fd through the
follower's gate, which the bench does not yet take out: at tt zero scale (schematic, run outside CI on
2026-12-22) fd's departure less 0.69 of the column's left 0.0023 mV of the 0.1304 mV (design notes, Delivered difference still off by about 0.13 mV).
The power is that of the channel's vdda and vddd; the sequencer runs as RTL, so its own
power is not in the figure.

The `model` bench simulates the blocks at each corner and mismatch sample (the thresholds transient of the
channel for the offsets, thresholds and capacitors, and AC decks for the OTA's gain curve and the noise), then
runs the error and noise model over the whole transfer (doc/model.rst). `signoff sim
signoff/conversionchannel.toml model --corner tt,ss_cold,ff_hot,sf_cold` (commit d1adf15, integrator
extracted) took 67 to 79 CPU seconds a sample:

| model bench figure (limit) | tt | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|
| input-referred thermal noise at 85 C, an estimate from .noise (at most 150 uV) | 97.0 | 93.8 | 100.8 | 97.6 |
| least DNL over 8 mismatch samples (at least -0.9 LSB) | -0.025 | -0.023 | -0.027 | -0.027 |
| missing codes, most in a sample (none) | 0 | 0 | 0 | 0 |
| code falls over the transfer (none) | 0 | 0 | 0 | 0 |
| OTA offset over 8 samples (project row, -11.4 to +20.3 mV) | -3.16 to 2.99 | -3.13 to 3.06 | -3.20 to 2.92 | -3.14 to 3.06 |
| offsets that keep the settled vint within 0.7 V to 1.9 V, nominal sample (printed) | -11.51 to 20.40 | -11.47 to 20.45 | -11.57 to 20.32 | -11.51 to 20.35 |
| stage-one less stage-two threshold over 8 samples (project row, within 2.1 mV) | -0.07 to -0.04 | -0.02 to 0.19 | -0.22 to 0.04 | -0.29 to -0.26 |
| least zero-difference code, least distance of the 1.0 V code from 4095 | 140, 438 | 140, 438 | 140, 439 | 141, 437 |

The stretch rows are missed: the noise is 94 to 101 uV against 90, and the model's largest DNL magnitude is
1.8 to 2.0 LSB against 0.5 (wide codes; no code is narrower than 0.97 LSB), and the extracted channel's widest
code is wider (runs on the extracted integrator outside the project's benches).

`python3 benches/logic.py` and `python3 benches/flow.py` on the RTL of commit d1adf15, 2026-12-22:

| logic and flow figure (limit) | value | bench |
|---|---|---|
| failed checks of the self-checking bench (none) | 0 of 59 | `logic`, Icarus |
| unknown output bits after reset (none) | 0 in 2400 clk20 edges | `logic`, Icarus |
| worst setup slack at the slow and fast corners, 5 % derate (at least 0) | 13.63 ns | `flow`, routed |
| worst hold slack at the slow and fast corners, 5 % derate (at least 0) | 0.127 ns | `flow`, routed |
| violations after detailed routing (none) | 0 | `flow` |

The logic bench checks F = 0, 1, 127 and 128 under a ramp that parks after its last level and under one
that holds it, every switch line against the plan in every 25 ns slot, and a break-before-make gap of at least 20 ns in
every pair through conversions, resets and slow comparator decisions.

### What is missed

These stand in `signoff/pending`, which CI prints: the delivered difference (above; five attempts recorded, the fifth found the cause)
and the integrator configuration's settling row (met, but its bench needs the undrawn bias and column).
A conversion now costs about 350 CPU seconds with 20 sharing 8 cores, against about 1100 before the
interface was redesigned, and 68.3 % of the earlier design's MOS evaluations (doc/simulation.rst, Cost).
`.ci/run` on a clean clone of commit 01b758f took 31.3 minutes and 227 CPU minutes on 8 cores (70.0 minutes
and 527 CPU minutes before the redesign). Held to 2 cores (taskset), a clean clone of commit fa75fd7 took
105.3 minutes and 209 CPU minutes, exit 0, 14.7 minutes inside CI's 120 (2026-12-22, empty HOME, CI=true).
The codes have been compared with runs ten times tighter in
reltol and in the step limit on the earlier interface, and in abstol, vntol and chgtol on the present one
(doc/simulation.rst).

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
| `make exact` | the five tt conversions with every tolerance ten times tighter, outside CI (several CPU hours each, not yet run to the end); `SETTING=reltol`, `step` or `floating` tightens one group (floating: about 10 CPU minutes a conversion) |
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
the start of cycle 73's control edge. Within each cycle the sequencer drives the ten switch lines on clk20's
edges in 25 ns slots: p1 from 0 to 75 ns, p2 from 100 to 175 ns, and in stage one the comparator's strobe from
25 to 50 ns, once vint has settled; the datasheet's Timing section has the rest.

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
