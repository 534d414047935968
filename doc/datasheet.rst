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
                              1.5271 V in steps of 1.148 mV                edge; levels 0 to 127 are counted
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

The sequencer drives the ten switch lines of the channel itself, on clk20's rising and falling edges, in
25 ns slots of each 200 ns clk5 cycle. The p1 switches close at 0 ns and open at 75 ns, the p2 switches close
at 100 ns and open at 175 ns, so both switches of a pair (Cr's bottom plate between vrefp and vrefn, Cs's
between the column and vrefp, either top plate between vcm and the summing node) are open together for
25 ns at every change. In stage one the comparator is strobed from 25 to 50 ns into p1, once vint has settled
from p1's edges, and the decision is registered on the clk20 rising edge 50 ns into the cycle; a subtraction
then opens rrefn at 75 ns and closes rrefp for that cycle's p2. The integrator's reset switch opens 75 ns
into cycle 1, after the pedestal's p1. In stage two the strobe is clk20's high half, and the first ramp level
is set on the clk20 falling edge 25 ns after the start of cycle 73's tick; ramp level i is strobed in the
high half after it and counted on the next rising edge.

Results
-------

The interface was redesigned after the clean-clone ``.ci/run`` of 2026-12-21 (commit 53acbb7): the sequencer
now drives every switch line. Figures of the redesigned channel come from ``signoff sim`` runs of commit
d1adf15 on 2026-12-22, named in each section; the OTA and the integrator are extracted (capacitance only) in
every bench that holds them, and the other blocks are schematics. Figures of blocks that the redesign did not
touch come from the CI run of 53acbb7 or from the ``signoff sim`` run of commit 68797a1 that changed the OTA's
load, as named. A figure in **bold** misses its limit. The plots are generated by ``doc/figures.py`` (``make
figures``) from the records that the model and channel benches wrote in the runs named below.

Extracted blocks
~~~~~~~~~~~~~~~~

``signoff sim`` ota and settle of commit 68797a1 (1.1 pF OTA load), integrator and OTA extracted:

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - bench
   * - OTA phase margin in p2 (at least 55 deg)
     - 75.6
     - 77.4
     - 73.7
     - 75.2
     - ``ota``
   * - OTA phase margin in p1, during reset (project rows, at least 60 deg)
     - 64.5, 63.3
     - 66.3, 65.2
     - 62.4, 61.1
     - 64.5, 63.5
     - ``ota``
   * - integrator settling, vint 0.5 V from a 0.39 V step of vcm in p2, to 0.1 % (at most 80 ns)
     - 43.9
     - 52.6
     - 37.5
     - 44.0
     - ``settle``

A 0.5 V step driven through Cs and Cr instead, whose bottom plates must then swing 2 V, settles more slowly
and misses 80 ns at ss_cold (extracted integrator with its real bias, the comparator and 20 fF on vint, in runs
outside the project's benches). A cycle in operation moves vint far less.

The OTA's least DC gain over 0.7 to 1.9 V is 78.97, 80.11, 72.69 and 79.44 dB (at least 70 dB; CI run of
53acbb7; the load capacitance does not move it). The drawn integrator passes DRC in the kit's deck and LVS
(``signoff run signoff/integrator.toml`` in that CI run). Its settling row stays open there only because the
settle bench also needs the bias and column blocks, which are not drawn.

Schematic blocks
~~~~~~~~~~~~~~~~

Bias and column from the CI run of 53acbb7; the interface from ``signoff sim`` levelshift of d1adf15:

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - bench
   * - bias start-up after the supply reaches 3.0 V (10 us)
     - 0
     - 0
     - 0
     - 0
     - ``startup``
   * - follower gain at a 1.6 V column (at least 0.8)
     - 0.861
     - 0.859
     - 0.863
     - 0.863
     - ``column``
   * - vdda less fd for a 1.6 V column (at least 100 mV)
     - 668
     - 301
     - 1026
     - 944
     - ``column``
   * - load margin over vdsat at a 0.4 V column (25 mV)
     - 42.5
     - 35.6
     - 48.7
     - 47.0
     - ``column``
   * - break-before-make, Cr and Cs bottom plates (project rows, 10 ns)
     - 22.92 ns
     - 22.85 ns
     - 23.04 ns
     - 23.49 ns
     - ``levelshift``
   * - break-before-make, Cs and Cr top plates (project rows, 10 ns)
     - 25.22 ns
     - 25.20 ns
     - 25.23 ns
     - 25.26 ns
     - ``levelshift``
   * - longest line-to-gate delay (printed)
     - 2.69 ns
     - 3.06 ns
     - 2.50 ns
     - 2.51 ns
     - ``levelshift``

Whole channel on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``channel`` bench converts five column levels at each corner, each a whole 108-cycle conversion in ngspice
with the sequencer's RTL in d_cosim, the bench pixel and the shared ramp through 1 kohm. The reset is at 1.4 V
for zero, quarter, half and three-quarter scale, and at 1.6 V for the second half-scale conversion.
``signoff sim signoff/conversionchannel.toml channel --corner tt,ss_cold,ff_hot,sf_cold`` with the circuits of
d1adf15 and the bench that releases the pixel at 2 us, integrator extracted:

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
   * - codes at 0, 1/4, 1/2, 3/4 scale
     - 208, 1060, 1915, 2767
     - 203, 1054, 1908, 2760
     - 212, 1064, 1920, 2772
     - 210, 1062, 1917, 2769
   * - code at 1/2 scale, reset 1.6 V
     - 1914
     - 1908
     - 1919
     - 1916
   * - inner codes off the line through 0 and 3/4 scale (6 LSB)
     - 1.000
     - 1.333
     - 1.333
     - 1.000
   * - the same against the delivered differences (printed)
     - 1.102
     - 1.488
     - 1.408
     - 1.070
   * - common 0.2 V shift at half scale (2 LSB)
     - 1
     - 0
     - 1
     - 1
   * - the same against the delivered differences (printed)
     - 0.537
     - 0.121
     - 0.261
     - 0.439
   * - half less zero scale (1666 to 1748 LSB at tt)
     - 1707
     - 1705
     - 1708
     - 1707
   * - power over a conversion (1.2 mW at tt)
     - 0.827 mW
     - 0.567 mW
     - 1.205 mW
     - 0.822 mW
   * - model codes at the same inputs
     - 194, 1046, 1901, 2753; 1900
     - 193, 1045, 1899, 2752; 1899
     - 195, 1048, 1902, 2755; 1901
     - 194, 1047, 1901, 2754; 1901
   * - model against transistors after a two-point fit (3 LSB)
     - 0.000
     - 0.334
     - 1.000
     - 0.667
   * - delivered difference off target (0.05 mV)
     - **0.126**
     - **0.079**
     - **0.173**
     - **0.159**
   * - largest current from vrefp, into vrefn, a column
     - 0.90, 0.80 mA
     - 0.79, 0.69 mA
     - 0.94, 0.89 mA
     - 1.20, 1.04 mA
   * - CPU seconds a conversion, 20 sharing 6 cores beside a 2-core CI run
     - 405 to 417
     - 412 to 426
     - 405 to 419
     - 418 to 427

The power is that of vdda and vddd over a conversion. The sequencer runs as RTL, so its own power is not in
the figure. Each conversion measures the pixel levels it actually got, and the delivered difference is still
off its 0.05 mV target by up to 0.17 mV, about 0.6 LSB, which every code above carries; the inner codes and the
common shift are also printed against the differences the conversions got.

.. image:: transfer.png
   :alt: code against the difference at tt, model transfer and transistor points

Model
~~~~~

The model follows the conversion cycle by cycle with figures that the ``model`` bench simulates at the corner
(*Error and noise model*). The noise row is taken at 85 C without mismatch. DNL, missing codes and
monotonicity are taken over the whole transfer, every code, with the reset at 1.4 V and 1.6 V, for 8 mismatch
samples at each corner. ``signoff sim signoff/conversionchannel.toml model --corner
tt,ss_cold,ff_hot,sf_cold`` of d1adf15, integrator extracted:

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
   * - input-referred thermal noise at 85 C (150 uV)
     - 97.0
     - 93.8
     - 100.8
     - 97.6
   * - least DNL over 8 samples (at least -0.9 LSB)
     - -0.025
     - -0.023
     - -0.027
     - -0.027
   * - missing codes, most in a sample (0)
     - 0
     - 0
     - 0
     - 0
   * - code falls as the difference grows (0)
     - 0
     - 0
     - 0
     - 0
   * - largest DNL magnitude (stretch, 0.5 LSB)
     - **1.97**
     - **2.03**
     - **1.90**
     - **1.97**
   * - OTA offset over 8 samples (-11.4 to +20.3 mV)
     - -3.16 to 2.99
     - -3.13 to 3.06
     - -3.20 to 2.92
     - -3.14 to 3.06
   * - offsets that keep the settled vint in 0.7 to 1.9 V (printed)
     - -11.51 to 20.40
     - -11.47 to 20.45
     - -11.57 to 20.32
     - -11.51 to 20.35
   * - stage-one less stage-two threshold (2.1 mV)
     - -0.07 to -0.04
     - -0.02 to 0.19
     - -0.22 to 0.04
     - -0.29 to -0.26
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

The noise is an estimate from .noise, because ngspice has no periodic noise analysis. The stretch row of
90 uV is missed (94 to 101 uV); the plot below gives the budget by source at every corner. The follower's
flicker noise through CDS, pixel noise outside the row, adds about 37 uV at tt. The largest DNL magnitude
is that of wide codes. The model counts Cs and Cr as their MIM units alone and leaves out the extracted
wiring across them, so its reference step (149.2 mV at vint) is short of the extracted integrator's, and the
extracted channel's widest code is wider than the model's figure (runs on the extracted integrator outside
the project's benches). No code is narrower than 0.97 LSB, and monotonicity holds in every sample.

.. image:: noise.png
   :alt: noise by source at 85 C at every corner

.. image:: dnl.png
   :alt: DNL against code for the mismatch samples at ff_hot

.. image:: ota_gain.png
   :alt: OTA gain against output level at every corner

Logic
~~~~~

``python3 benches/logic.py`` and ``python3 benches/flow.py`` on the RTL of d1adf15, 2026-12-22:

=======================================================  ==========  =======================================
figure (limit)                                           value       run
=======================================================  ==========  =======================================
failed checks of the self-checking bench (0)             0           ``logic`` bench, 59 checks in Icarus
unknown output bits after reset (0)                      0           ``logic`` bench, 2400 clk20 edges
worst setup slack, slow and fast, 5 % derate (0 ns)      13.63       ``flow`` bench, routed
worst hold slack, slow and fast, 5 % derate (0 ns)       0.127       ``flow`` bench, routed
violations after detailed routing (0)                    0           ``flow`` bench
=======================================================  ==========  =======================================

The sequencer is timed with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries in the kit's
stock OpenROAD flow.

Layout
~~~~~~

.. image:: integrator_layout.png
   :alt: the integrator and its OTA

The integrator is drawn with its OTA as a cell of its own. The twelve capacitor units stand in one row
(dummy, four Ci, Cs, Cr, four Ci, dummy), so Cs and Cr sit at the centre, and the OTA's input pair is drawn
ABBA with dummies.

What is missed
--------------

The delivered difference and the integrator configuration's settling row are open in ``signoff/pending``.
The stretch rows (noise at most 90 uV, DNL within 0.5 LSB) are missed and gate nothing.
