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

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 with the kit's
models by `signoff run signoff/conversionchannel.toml` in a clean clone on 2026-12-20. The bench that made each
figure is named beside it.

| row (limit) | tt | ss_cold | ff_hot | sf_cold | run |
|---|---|---|---|---|---|
| OTA DC gain, least over 0.7 to 1.9 V (at least 70 dB) | 78.9 | 80.1 | 72.7 | 79.4 | `ota` bench |
| OTA DC gain, least over 0.7 to 2.1 V (printed) | 78.9 | 80.1 | 72.7 | 79.4 | `ota` bench |
| OTA phase margin in p2 (at least 55 deg) | 71.5 | 74.1 | 69.1 | 70.9 | `ota` bench |
| OTA phase margin in p1 and during reset (printed) | 53.9, 53.1 | 55.7, 55.1 | 51.9, 51.0 | 53.9, 53.1 | `ota` bench |
| integrator settling, 0.5 V step to 0.1 % (at most 80 ns) | 32.7 | 38.6 | 29.4 | 33.1 | `settle` bench |
| column step through Cs in p2, to 0.1 % (printed) | 34.8 | 43.0 | 31.9 | 34.5 | `settle` bench |
| bias start-up after the supply reaches 3.0 V (at most 10 us) | 0 | 0 | 0 | 0 | `startup` bench |
| follower gain with the column at 1.6 V (project row, at least 0.8) | 0.861 | 0.859 | 0.863 | 0.863 | `column` bench |
| vdda less the fd for a 1.6 V column (project row, at least 100 mV) | 669 | 301 | 1027 | 945 | `column` bench |

The start-up figure is 0 because the generator already runs when the supply crosses 3.0 V; with the
start-up device removed it stays at zero current and the bench fails. The whole-channel figures are in the
table of the `channel` bench below.

| channel bench figure (limit) | tt | ss_cold | ff_hot | sf_cold |
|---|---|---|---|---|
| codes at zero, 1/4, 1/2, 3/4 scale, reset 1.4 V | 175, 1034, 1885, 2736 | 177, 1035, 1884, 2734 | 167, 1023, 1875, 2726 | 189, 1042, 1897, 2748 |
| code at 1/2 scale, reset 1.6 V | 1886 | 1883 | 1881 | 1900 |
| inner codes off the line through 0 and 3/4 scale (at most 6 LSB) | 5.333 | 5.667 | 3.000 | 2.000 |
| common 0.2 V shift at half scale (at most 2 LSB) | 1 | 1 | **6, unmet** | **3, unmet** |
| half scale less zero scale (1666 to 1748 LSB at tt) | 1710 | 1707 | 1708 | 1708 |
| power over one conversion (at most 1.2 mW at tt) | 0.814 | 0.557 | 1.187 | 0.810 |
| stage-one capture margin before the 50 ns edge | 39.9 ns | 38.7 ns | 40.9 ns | 41.7 ns |

These come from the `channel` command bench as `signoff run signoff/conversionchannel.toml` ran it on the
schematic, in a clean clone on 2026-12-20. Every conversion is a separate transistor-level transient of about
260 devices with the sequencer's RTL in d_cosim, and costs 1230 to 1300 CPU seconds on one thread when 20 of
them share 8 cores (about 1100 seconds when fewer do). The tt zero-scale conversion stops with "timestep too
small" under KLU at 19.5 us and is run again with the default solver, which brings it to 2219 CPU seconds.
The whole `.ci/run` took 77 minutes on 8 cores, of which the spec check was 4530 s, well over the 30 minutes
that CI aims at; the channel bench is most of it. The power is that of the channel's vdda and vddd; the sequencer runs as RTL,
so its own power (about 50 uW in the plan) is not in the figure. The common-shift row is unmet at ff_hot and
sf_cold and stands in `signoff/pending` with its likely cause. The model's rows (noise, DNL, missing codes,
monotonicity, model agreement), the logic bench and the flow are not built yet, and stand there too.

## Sign-off

The project needs `signoff`, the sign-off command installed on the development machines and in CI. It
simulates every bench at the corners of the locked limits and holds each figure to the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the list of open items in `signoff/pending`, which CI prints.

## Using it

| command | what it does |
|---|---|
| `make` | compiles the sequencer for ngspice's d_cosim (Icarus) |
| `make convert` | one half-scale conversion at tt on transistors, printing its code |
| `make channel CORNER=ss_cold` | the five conversions of the channel bench at one corner |
| `make test` | the tests of the project's own measurement code (pytest) |
| `make check-sizes` | builds the gm/ID tables and checks that every circuit holds the sizes its sizing script gives |
| `make check` | the test command: build, sizes, tests, then `signoff run signoff/conversionchannel.toml` whole |

`make check` is what CI runs (`.ci/run`, which first installs pytest from PyPI). It needs ngspice 45 with
d_cosim, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` and `signoff` on the path.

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
| rtl/ | the sequencer and its d_cosim wrapper |
| sizing/ | the gm/ID table builder and one sizing script a block |
| benches/ | ngspice decks of the block benches, the bench pixel and the channel command bench |
| conversionchannel/ | Python used by the benches and sizing: corners, ngspice runs, measurements |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table and design notes |
