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

Every figure below is from the clean-clone ``.ci/run`` of 2026-12-21 on commit 53acbb7 (``signoff run
signoff/conversionchannel.toml``, 70.0 minutes on 8 cores), unless a line names another run. The OTA and the
integrator are extracted (capacitance only) in every bench that holds them; the other blocks are schematics.
A figure in **bold** misses its limit. The plots are generated by ``doc/figures.py`` (``make figures``) from the
records that the model and channel benches wrote in that run.

Extracted blocks
~~~~~~~~~~~~~~~~

=======================================================  ========  ========  ========  ========  =============
figure (limit)                                           tt        ss_cold   ff_hot    sf_cold   bench
=======================================================  ========  ========  ========  ========  =============
OTA DC gain, least over 0.7 to 1.9 V (at least 70 dB)    78.97     80.11     72.69     79.44     ``ota``
OTA phase margin in p2 (at least 55 deg)                 71.9      74.2      69.7      71.2      ``ota``
integrator settling, 0.5 V to 0.1 % (at most 80 ns)      38.6      44.3      31.5      38.6      ``settle``
=======================================================  ========  ========  ========  ========  =============

The drawn integrator passes DRC in the kit's deck and LVS (``signoff run signoff/integrator.toml`` in the
same CI run). Its settling row stays open there only because the settle bench also needs the bias and column
blocks, which are not drawn.

Schematic blocks
~~~~~~~~~~~~~~~~

=======================================================  ========  ========  ========  ========  =============
figure (limit)                                           tt        ss_cold   ff_hot    sf_cold   bench
=======================================================  ========  ========  ========  ========  =============
bias start-up after the supply reaches 3.0 V (10 us)     0         0         0         0         ``startup``
follower gain at a 1.6 V column (at least 0.8)           0.861     0.859     0.863     0.863     ``column``
vdda less fd for a 1.6 V column (at least 100 mV)        668       301       1026      944       ``column``
load margin over vdsat at a 0.4 V column (25 mV)         42.5      35.6      48.7      47.0      ``column``
=======================================================  ========  ========  ========  ========  =============

Whole channel on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``channel`` bench converts five column levels at each corner, each a whole 108-cycle conversion in ngspice
with the sequencer's RTL in d_cosim, the bench pixel and the shared ramp through 1 kohm. The reset is at 1.4 V
for zero, quarter, half and three-quarter scale, and at 1.6 V for the second half-scale conversion.

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
   * - codes at 0, 1/4, 1/2, 3/4 scale
     - 195, 1048, 1902, 2753
     - 191, 1043, 1896, 2747
     - 196, 1050, 1905, 2757
     - 209, 1062, 1917, 2769
   * - code at 1/2 scale, reset 1.6 V
     - 1901
     - 1895
     - 1904
     - 1916
   * - inner codes off the line through 0 and 3/4 scale (6 LSB)
     - 1.667
     - 1.000
     - 1.667
     - 1.333
   * - common 0.2 V shift at half scale (2 LSB)
     - 1
     - 1
     - 1
     - 1
   * - half less zero scale (1666 to 1748 LSB at tt)
     - 1707
     - 1705
     - 1709
     - 1708
   * - power over a conversion (1.2 mW at tt)
     - 0.839 mW
     - 0.574 mW
     - 1.223 mW
     - 0.836 mW
   * - model codes at the same inputs
     - 194, 1047, 1901, 2754; 1901
     - 193, 1046, 1900, 2753; 1900
     - 195, 1048, 1902, 2755; 1902
     - 195, 1047, 1902, 2754; 1901
   * - model against transistors after a two-point fit (3 LSB)
     - 1.334
     - 0.667
     - 1.333
     - 0.667
   * - delivered difference off target (0.05 mV)
     - **0.26**
     - **0.19**
     - **0.30**
     - **0.14**
   * - CPU seconds a conversion, 20 sharing 8 cores
     - 1107 to 1183
     - 1098 to 1142
     - 1176 to 1202
     - 1163 to 1203

The power is that of vdda and vddd over a conversion. The sequencer runs as RTL, so its own power is not in
the figure. Each conversion measures the pixel levels it actually got, and the delivered difference is still
off its 0.05 mV target by up to 0.3 mV, about 1 LSB, which every code above carries.

.. image:: transfer.png
   :alt: code against the difference at tt, model transfer and transistor points

Model
~~~~~

The model follows the conversion cycle by cycle with figures that the ``model`` bench simulates at the corner
(*Error and noise model*). The noise row is taken at 85 C without mismatch. DNL, missing codes and
monotonicity are taken over the whole transfer, every code, with the reset at 1.4 V and 1.6 V, for 8 mismatch
samples at each corner.

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
   * - input-referred thermal noise at 85 C (150 uV)
     - 104.6
     - 101.3
     - 108.6
     - 105.2
   * - least DNL over 8 samples (at least -0.9 LSB)
     - **-1**
     - -0.32
     - **-1**
     - **-1**
   * - missing codes, most in a sample (0)
     - **30**
     - 0
     - **60**
     - **60**
   * - code falls as the difference grows (0)
     - 0
     - 0
     - 0
     - 0
   * - largest DNL magnitude (stretch, 0.5 LSB)
     - **3.03**
     - **2.26**
     - **4.12**
     - **4.11**
   * - OTA offset over 8 samples (-13 to +30 mV)
     - -3.2 to 3.0
     - -3.1 to 3.1
     - -3.2 to 2.9
     - -3.1 to 3.1
   * - stage-one less stage-two threshold (2.1 mV)
     - **2.06 to 2.23**
     - 1.15 to 1.33
     - **3.14 to 3.79**
     - **3.47 to 3.50**
   * - least zero-difference code over the samples
     - 140
     - 140
     - 140
     - 141
   * - least distance of the 1.0 V code from 4095
     - 438
     - 438
     - 439
     - 437

The noise is an estimate from .noise, because ngspice has no periodic noise analysis. At tt and 85 C it is made
of Cs kT/C 39.2 uV, Cr kT/C 40.5 uV, the OTA in p2 64.6 uV, Ci's reset 9.8 uV, the OTA holding vint at the
ramp crossing 34.3 uV, the comparator 40.5 uV and the column's bias and load 25.9 uV. The stretch row of
90 uV is missed (101 to 109 uV). The follower's flicker noise through CDS, pixel noise outside the row, adds
37 uV.

The missing codes are all of the form 128 k + 1. They appear where the stage-one threshold sits too far above
the stage-two one (the open threshold row) together with the 0.8 mV that Ci's extracted wiring takes from the
reference step (design notes). Monotonicity holds in every sample.

.. image:: noise.png
   :alt: noise by source at 85 C at every corner

.. image:: dnl.png
   :alt: DNL against code for the mismatch samples at ff_hot

.. image:: ota_gain.png
   :alt: OTA gain against output level at every corner

Logic
~~~~~

=======================================================  ==========  =======================================
figure (limit)                                           value       run
=======================================================  ==========  =======================================
failed checks of the self-checking bench (0)             **1**       ``logic`` bench, 47 checks in Icarus
unknown output bits after reset (0)                      0           ``logic`` bench, 2400 clk20 edges
worst setup slack, slow and fast, 5 % derate (0 ns)      15.04       ``flow`` bench, routed
worst hold slack, slow and fast, 5 % derate (0 ns)       0.134       ``flow`` bench, routed
violations after detailed routing (0)                    0           ``flow`` bench
=======================================================  ==========  =======================================

The failed check is F = 128: the sequencer counts one ramp level late, so a residue above the first level
reads F = 127. The sequencer takes 361 cells in the kit's stock OpenROAD flow, timed with the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) libraries.

Layout
~~~~~~

.. image:: integrator_layout.png
   :alt: the integrator and its OTA

The integrator is drawn with its OTA as a cell of its own. The twelve capacitor units stand in one row
(dummy, four Ci, Cs, Cr, four Ci, dummy), so Cs and Cr sit at the centre, and the OTA's input pair is drawn
ABBA with dummies.

What is missed
--------------

The delivered difference, the threshold difference, DNL and missing codes with mismatch, the logic bench's
F = 128 case and the integrator configuration's settling row are open in ``signoff/pending``. The stretch rows
(noise at most 90 uV, DNL within 0.5 LSB) are missed and gate nothing.
