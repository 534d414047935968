conversionchannel datasheet
===========================

conversionchannel is one column ADC channel for a low-light CMOS image sensor on IHP SG13G2. The selected
pixel's source follower drives the column line, and the channel converts the difference between the pixel's
reset and signal levels into a 12-bit code with no sample-and-hold. A first-order incremental sigma-delta
integrates the reset level for 32 cycles of clk5 and the signal level for 32 cycles with the sampling phases
swapped, so correlated double sampling completes inside the integrator. A single-slope ramp, counted on clk20,
then resolves the residue left on the integrating capacitor in 128 steps. The technique follows *A
5-Megapixel 100-frames-per-second 0.5erms Low Noise CMOS Image Sensor With Column-Parallel Two-Stage
Oversampled Analog-to-Digital Converter* (Segovia et al., section II).

The analog path uses the kit's 3.3 V sg13_hv devices and cap_cmim capacitors. The integrator and its OTA are
drawn and extracted (capacitance only); every other block is simulated as its schematic with estimated wire
loads. The sequencer is synthesisable SystemVerilog.

Pins
----

=================  =========  ===========================================  ==========================================
pin                direction  level                                        function
=================  =========  ===========================================  ==========================================
vdda               supply     3.0 to 3.6 V                                 analog supply
vddd               supply     1.08 to 1.32 V                               logic supply of the interface and output
vss                supply     0 V                                          one ground for both domains
fd                 in         1.4 V to vdda - 0.1 V                        floating diffusion, the follower's gate
rsb                in         vdda or 0                                    row select, active low
col                inout      0.4 to 1.6 V                                 column line (2 pF assumed in the benches)
vrefp, vrefn       in         1.6 V, 0.4 V                                 shared references; vcm is vrefp
ramp               in         1.675 V parked, 128 levels 1.6729 to         shared ramp, stepped on clk20's falling
                              1.5271 V in steps of 1.148 mV                edge
clk5, clk20        in         vddd logic                                   5 and 20 MHz, rising edges aligned every
                                                                           fourth clk20 cycle
start              in         vddd logic                                   taken on the clk20 rising edge 50 ns into
                                                                           a clk5 cycle, ignored while busy
rst_n              in         vddd logic                                   asynchronous reset, active low
code[11:0], done   out        vddd logic                                   result, valid while done is high
=================  =========  ===========================================  ==========================================

The code is 128 D + F, saturated at 0 and 4095. D counts the reference subtractions and F the ramp levels that
lie below the residue. One LSB is 1.2 V / 4096, about 293 uV at the column. A zero difference reads about 192
and a 1.0 V difference about 3605, because a pedestal charge keeps the OTA's offset on scale.

Operating conditions
--------------------

============================  ==========================  =========================================
condition                     range                       signed off at
============================  ==========================  =========================================
analog supply                 3.0 to 3.6 V                tt 3.3 V, ss_cold 3.0 V, ff_hot and sf_cold 3.6 V
logic supply                  1.08 to 1.32 V              tt 1.2 V, ss_cold and sf_cold 1.08 V, ff_hot 1.32 V
temperature                   -40 to 85 C                 tt 27 C, ss_cold and sf_cold -40 C, ff_hot 85 C
column reset level            1.4 to 1.6 V                both ends in the model, 1.4 and 1.6 V on transistors
reset less signal             0 to 1.0 V (1.2 V over)     the model sweeps 0 to the signal at vrefn
============================  ==========================  =========================================

The passives follow the process (wcs at ss_cold, bcs at ff_hot). The noise row is also taken at 85 C at every
corner. Five crossings of these ranges are run by the block benches outside CI (*Crossed corners*).

Timing
------

A conversion lasts 108 cycles of clk5 (21.6 us) from the edge that takes start.

=====================  =======  ============================================================================
part                   cycles   action
=====================  =======  ============================================================================
integrator reset       1        vint to vcm
pedestal               1        one reference charge added
reset phase            32       Cs samples the column in p1, one subtraction when vint is above vth
transfer gap           4        the row driver pulses the transfer gate and the column settles
signal phase           32       Cs samples the column in p2
final decision         3        Cr alone, up to three subtractions
ramp phase             32       128 ramp levels on clk20, F counted
code sum               3        code formed and done set
=====================  =======  ============================================================================

Each control is set on the clk20 rising edge 50 ns into its clk5 cycle, where the stage-one decision of that
cycle is registered. The first ramp level is set on the clk20 falling edge 25 ns after the start of cycle 73's
control edge.

Results
-------

RESULTS_PLACEHOLDER
