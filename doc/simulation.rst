Simulation of the channel bench
================================

Each conversion of the ``channel`` bench is one ngspice run of the whole channel on transistors, with the
sequencer's RTL in d_cosim, the bench pixel, the 2 pF column line and the shared ramp. A level search with
short runs of the pixel, the column and the bias block comes first and finds the reset rail and the transfer
level that put the column on its targets. This page records what the bench's figures depend on in the
simulator, and the runs that showed it. Every figure is from the schematic unless a line says otherwise.

Delivered inputs
----------------

The converter sees the column, but the pixel's own output is fd, the follower's gate. A conversion therefore
measures fd at the instants where Cs is away from the column (end of p2 in the reset phase, end of p1 in the
signal phase), takes the mean over each phase, and compares it with the same mean in the search deck. The
search's column level, moved by fd's departure at unit gain, is the delivered input, and it must lie within
1 mV of the reset target and within 0.05 mV of the target difference, or the bench fails. The follower's gain
is 0.86, so unit gain overstates the departure. The bench also prints the column with Cs away and the column
sampled by Cs. The first differs from the delivered input by the column block's own error and the second by
the chain's settling error.

Four causes kept the conversions off their targets before this was in place.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cause
     - Fix and evidence
   * - fd droops about 0.6 mV/us through the whole conversion, and the search deck had no such drain.
     - The search deck carries ``rshunt = 1e12``, which gives it the same droop. The conversion's drain was
       first put down to its own rshunt, but it comes from gmin: an idle conversion deck drooped 0.60 mV/us
       with rshunt 1e12, 1e14 or none, and 0.0065 mV/us with rshunt 1e14 and gmin 1e-15 (tt, schematic,
       2026-12-22, 5 us runs outside CI). The search deck drooped 0.58 mV/us with rshunt 1e12 and not at all
       without it. Half scale at tt read 504.42 mV against 500 mV with the column
       drooping by 3.7 mV in the reset phase and 2.7 mV in the signal phase (``make convert`` at the
       previous bench).
   * - The search aimed at one instant of each phase while fd droops through it.
     - The search aims at the phase means at the 32 instants of each phase where Cs is away.
   * - fd's charge after the reset and transfer edges moved with the time steps.
     - Row lines have 100 ns edges. In the search deck at tt, with the same levels, moving from reltol
       1e-5 and a 2 ns step limit to reltol 1e-4 and 1 ns changed the difference by 1.27 mV with 1 ns
       edges, 0.92 mV with 20 ns edges and 0.03 mV with 100 ns edges. Against reltol 1e-6 and 0.2 ns, the
       search deck's own settings are within 0.02 mV with 100 ns edges.
   * - The pixel was released 350 ns into the run, while the bias lines still recovered from the channel's
       first clock edges (vbn 15 mV high at 100 ns).
     - All five tt conversions then got fd 6.8 mV higher than the search in the reset phase. The pixel is
       now held in reset from the operating point on and released at 1 us, and the conversion starts at
       1.4 us. A 3.8 us run of the conversion deck then followed the search deck within 0.1 mV from the
       release to the first Cs kick.
   * - After the first Cs kicks, the column with Cs away sits 0.2 to 0.8 mV above the search deck's,
       decaying over microseconds while fd stays put.
     - This is the column block's own recovery (its load's local bias sees about 100 kohm) and the channel's
       error, not the bench's, so the delivered input is taken at fd and the column is printed beside it.

With the redesigned interface, fd sat 0.25 to 0.38 mV higher in the conversion's reset phase than in the
search deck, while the signal phase agreed within 0.07 mV, so the delivered difference was off by 0.25 to
0.48 mV (``signoff sim`` channel at four corners, commit d1adf15). It did not come from the settings (``make
exact SETTING=floating`` moved it by at most 0.013 mV, section Convergence), nor from Cs meeting the column:
the tt half-scale search deck with an ideal 0.4 pF Cs switched between the column and vrefp on the
conversion's plan (300 ohm switches, top plate at vcm) moved fd's reset-phase mean by +0.027 mV (2026-12-22,
the search deck of ``python3 benches/channel.py --corner tt --only half`` with the switches added by hand,
not kept). The first 8.3 us of that conversion, with switch lines held open by hand, gave the cause: with
only ir and rrefn switching, fd still sat 0.29 mV high, and with every line held open it agreed with the
search deck within 0.03 mV. The operating point has every line open, so the OTA sits at a rail until the
sequencer closes ir about 110 ns into the run, and the bias lines that the column shares then recover for
about 1.5 us (vbnc 1.25 mV high at 0.9 us, within 0.03 mV at 1.5 us), through the pixel's release at 1 us.
The pixel is now released at 2 us and the conversion starts at 2.4 us: the delivered difference is off by
0.08 to 0.17 mV (section Convergence, last table), still above the row's 0.05 mV. The extra microsecond costs about 1 % of a
conversion's MOS evaluations.

Convergence
-----------

The conversions run with gear integration, reltol = 1e-4, abstol = 1e-14, vntol = 1e-7, trtol = 14 and a
1 ns step limit, and the search deck with reltol = 1e-5, chgtol = 1e-16 and a 2 ns step limit. ``make exact``
runs the five tt conversions with every tolerance and step limit ten times tighter (reltol = 1e-5,
abstol = 1e-15, vntol = 1e-8, chgtol = 1e-15, trtol = 7, a 0.1 ns step limit). CI's settings stand only
if every code agrees with it within 1 LSB.

The whole comparison has not been made, because ``make exact`` as defined above is too slow. It was
run at tt on a trial version of the channel (the later stage-one strobe described in the design notes), and
after about 26 CPU minutes each, niced beside other runs, none of its five conversions had reached the start of
the conversion at 1.46 us. Over the first 1.45 us alone, with about 30 runs sharing the 8 cores, the
conversion settings took 60 CPU seconds, the same with a 0.1 ns step limit 146 s, and reltol = 1e-5 with
abstol = 1e-15 and vntol = 1e-8 more than 280 s with or without chgtol = 1e-15 (stopped unfinished). So the
tight tolerances, not the step limit, make a conversion cost hours, and the earlier estimate of an hour a
conversion was wrong. The next step is to tighten one setting at a time (the step limit, reltol alone,
abstol and vntol) in separate runs of the five conversions. With the previous bench, reltol = 1e-5 alone moved
the tt codes by 1 LSB against 1e-4, and by 5 LSB at zero scale, where fd's charge moved with it (R6). The bench
now checks fd directly.

``make exact SETTING=...`` tightens one group at a time: ``reltol`` (1e-5), ``step`` (a 0.1 ns step limit and
trtol = 7) and ``floating`` (abstol = 1e-15, vntol = 1e-8, chgtol = 1e-15). The runs below are at tt on the
schematic, against ``make channel CORNER=tt`` with the same levels, all made on 2026-12-21 with up to 15
conversions sharing the 8 cores.

.. list-table::
   :header-rows: 1

   * - settings
     - codes at zero, 1/4, 1/2, 3/4 scale; 1/2 with the reset at 1.6 V
     - delivered difference less its target, mV
     - CPU seconds a conversion
   * - CI's (``make channel CORNER=tt``)
     - 166, 1020, 1870, 2720; 1869
     - 0.2379, 0.2462, 0.1819, 0.2002, 0.1038
     - 1010 to 1040
   * - reltol = 1e-5 (``make exact SETTING=reltol``)
     - 166, 1020, 1870, 2719; 1868
     - 0.2380, 0.2463, 0.1810, 0.1999, 0.1047
     - 1970 to 2040
   * - a 0.1 ns step limit and trtol = 7 (``make exact SETTING=step``)
     - 166, 1021, 1870, 2720; 1869
     - 0.2438, 0.2462, 0.1955, 0.2571, 0.0878
     - 2514 to 2562; zero and half_top 3125 and 3044 with a KLU run that stopped at 2.21 and 3.81 us
       ("timestep too small", trouble with the rail source's branch), then the default solver

Every code with reltol = 1e-5 agrees with CI's within 1 LSB, and the delivered inputs within 1 uV. With the
0.1 ns step limit every code agrees within 1 LSB too, but the delivered difference moved by up to 0.057 mV
(three_quarter) and fd's reset level by 0.06 mV, so fd's charge is not converged in the step limit to the
0.05 mV that the delivered_difference row asks.

The ``floating`` group was run on the present design (commit d1adf15, 2026-12-22, schematic, tt), where a
conversion costs about a third of the first interface's, beside ``make channel CORNER=tt`` on the same
levels, with up to 16 ngspice runs sharing the 8 cores:

.. list-table::
   :header-rows: 1

   * - settings
     - codes at zero, 1/4, 1/2, 3/4 scale; 1/2 with the reset at 1.6 V
     - delivered difference less its target, mV
     - CPU seconds a conversion
   * - CI's (``make channel CORNER=tt``)
     - 224, 1075, 1927, 2781; 1926
     - 0.4502, 0.4242, 0.3620, 0.3750, 0.2174
     - 266 to 280
   * - abstol = 1e-15, vntol = 1e-8, chgtol = 1e-15 (``make exact SETTING=floating``)
     - 224, 1076, 1927, 2781; 1926
     - 0.4500, 0.4240, 0.3616, 0.3620, 0.2176
     - 610 to 682

Every code agrees within 1 LSB, and the delivered differences within 0.013 mV (three-quarter scale; the
others within 0.001 mV), so CI's settings are converged in abstol, vntol and chgtol. The reltol and step
groups above were run on the first interface and have not been repeated on the present one.

fd's drain is a setting of its own. In the conversion deck it comes from gmin (1e-12 S) and in the search deck
from rshunt = 1e12 (section Delivered inputs), and the two give the same droop, about 0.6 mV/us. A pair of
runs with both drains ten times smaller (gmin 1e-13 in the conversion, rshunt 1e13 in both) has not been
made, so the delivered inputs are not yet shown converged in that drain. A conversion with rshunt 1e14 in
both decks but gmin left at 1e-12, run on 2026-12-22, left the drains unequal and read a reset level 2.37 mV
low, which shows how much the match matters.

The levelshift bench runs with reltol = 1e-4 and a 0.05 ns print step. Its deck at tt (commit d1adf15) run
again with reltol = 1e-5 and a 0.005 ns step limit on 2026-12-22 gave break-before-make gaps of 22.926 ns
(bottom plates) and 25.221 ns (top plates) against 22.919 ns and 25.217 ns, and a longest delay of 2.691 ns
against 2.694 ns, so its figures are converged well inside their 10 ns rows. The other corners were not
repeated.

The delivered inputs and codes of the present bench (circuits of commit d1adf15, the pixel released at 2 us),
from ``python3 benches/channel.py --corner tt --only half --only zero`` (schematic) and ``signoff sim
signoff/conversionchannel.toml channel --corner tt,ss_cold,ff_hot,sf_cold`` (integrator extracted), both on
2026-12-22, are:

.. list-table::
   :header-rows: 1

   * - corner
     - codes at zero, 1/4, 1/2, 3/4 scale; 1/2 with the reset at 1.6 V
     - largest delivered error of the difference
     - CPU seconds a conversion
   * - tt, schematic (zero and half only)
     - 223, -, 1926, -; -
     - 0.13 mV
     - 292 to 303
   * - tt, extracted
     - 208, 1060, 1915, 2767; 1914
     - 0.13 mV
     - 405 to 417
   * - ss_cold, extracted
     - 203, 1054, 1908, 2760; 1908
     - 0.08 mV
     - 412 to 426
   * - ff_hot, extracted
     - 212, 1064, 1920, 2772; 1919
     - 0.17 mV
     - 405 to 419
   * - sf_cold, extracted
     - 210, 1062, 1917, 2769; 1916
     - 0.16 mV
     - 418 to 427

The extracted conversions ran twenty at a time on 6 cores beside a clean-clone CI run held to the other 2.
Against the delivered differences instead of the targets, the inner codes lie within 1.07 to 1.49 LSB of the
line and the common shift is 0.12 to 0.54 LSB at the four corners (extracted), against 1.0 to 1.33 LSB and 0
to 1 LSB judged against the targets. With the pixel released at 1 us (commit d1adf15 itself) the same runs
read 209, 1061, 1916, 2768; 1915 at tt and a delivered error of 0.25 to 0.48 mV.

Cost
----

A conversion cost about 1150 CPU seconds (81,964 time points) at tt before this work, and the aim is 400.
Where the points go was read from the half-scale waveform: of 67,664 points, 27,369 lie in the 10 ns after
the 216 clk5 edges, 14,132 in the 10 ns after the 192 clk20 edges of the ramp phase, and 26,163 elsewhere,
where the steps are long and take one Newton iteration. A point costs about 16 ms for some 290 devices.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Result
     - Taken
   * - Step limit 10 ns instead of 1 ns, and the default abstol and vntol
     - 16 % fewer points but 3 % less CPU (1148 s and 1112 s against 1150 s, half scale at tt), because
       the points saved were the cheap ones. fd's level moved by 1.3 mV with 1 ns row edges.
     - no
   * - trtol 14 instead of 7
     - 17 % less CPU over the first 2.8 us of a conversion (114 s against 136 s)
     - yes, pending the comparison above
   * - clk5 stopped in stage two by the kit's clock-gating cell
     - 10 % fewer points in the ramp phase and 3 % fewer in a conversion, the same code. The review of the
       change (C1) found it outside every timing check.
     - no
   * - reltol 1e-3 instead of 1e-4
     - 48 % less CPU in the first 4 us (61 s against 117 s), but the zero-scale conversion at tt stopped
       with "timestep too small" at 12.7 us with either solver, as p2 rose. A 5 ns or 10 ns step limit
       made it stop at 1.7 us, and 10 pF or 100 pF on each reference line at 5.2 us and 1.2 us.
     - no
   * - reltol 3e-4
     - 18 % less CPU in the first 4 us (96 s), and the zero-scale conversion ran past 12.7 us. Not run
       over whole conversions at every corner.
     - no
   * - Trapezoidal integration
     - 31 % less CPU in the first 4 us at reltol 1e-4 (81 s); with reltol 1e-3 it stopped at 0.11 us.
       Not run over whole conversions.
     - no
   * - The default abstol and vntol, or the default solver in place of KLU
     - 13 % more CPU (132 s), and 9 % less (106 s)
     - no

Where the time goes was read from ngspice's own accounting over the first 4 us of a tt conversion
(``rusage all``, schematic, levels near half scale): 84 % of the CPU time is spent loading the devices, 7 %
factoring and 3 % solving, with 45,083 Newton iterations for 10,031 accepted and 2,556 rejected time points, so
every device is evaluated about 4.5 times a point. The circuit has 1,885 equations. The load time per iteration
is 1.8 ms in the quiet first 1.45 us and 2.2 ms over the whole 4 us, so a device costs nearly as much when it
stands still as when it switches, and the cost goes with the number of devices times the number of iterations
(we did not check how ngspice treats the kit's PSP devices when their voltages stand still). The first 1.45 us (operating point,
pixel release) take 33 s of the 117.


Cost in MOS evaluations
~~~~~~~~~~~~~~~~~~~~~~~

CPU seconds depend on the machine and on what shares it, so a conversion's cost is now counted as ngspice
counts it: the MOS devices in the deck (``inventory``) times the transient iterations (``rusage all``), which
the channel bench prints for every conversion as ``mos_*``, ``iterations_*`` and ``evaluations_*``, beside
the time points and rejected points.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 12 12

   * - Half scale at tt, schematic, ``python3 benches/channel.py --corner tt --only half``
     - MOS devices
     - iterations
     - time points (rejected)
     - MOS evaluations
     - CPU s
   * - First interface (phase generator, strobe select), commit e051e8c, run alone on 2026-12-22
     - 251
     - 330,978
     - 89,714 (20,046)
     - 83,075,478
     - 818
   * - Sequencer-driven switch lines, one strobe line, wire loads, with each switch's PMOS gate driven from
       its NMOS gate and both plates opening together (a trial), 2026-12-22
     - 187
     - 279,230
     - 80,619 (16,616)
     - 52,216,010
     - 251
   * - The same with top plates opening before bottom plates (this design, commit d1adf15), half scale of
       ``make channel CORNER=tt`` on 2026-12-22
     - 187
     - 303,444
     - 87,447 (19,177)
     - 56,744,028
     - 270
   * - The same with the pixel released 1 us later (the present bench), 2026-12-22
     - 187
     - 306,222
     - 88,672 (19,165)
     - 57,263,514
     - 303

The present design costs 68.3 % of the first interface's MOS evaluations with the same bench, and 68.9 % with
the pixel released 1 us later, against an aim of at most 70 %.
Most of it is the 64 devices fewer that every iteration evaluates; the iterations fell by 8 %. The trial
cost 62.9 %, but the bottom switch's charge still reached Cs (design notes, Unbalanced switch gates), and
the order that fixed it added 9 % to the iterations. In the first design, about 42 % of the time points lay
within 10 ns of the two clk5 edges of a cycle and 23 % near the other six clk20 edges, where the phase
generator and the strobe select switched whether or not a phase changed. The CPU seconds were read off the
same runs and are shown for scale only: the first ran alone, the others beside other runs on the same 8
cores. With the integrator extracted, as CI runs it, the deck holds 242 MOS devices and the tt half-scale
conversion took 299,022 iterations and 72,363,324 MOS evaluations (``signoff sim`` channel at four corners,
commit d1adf15); the first interface's extracted deck held about 306 MOS devices.

Before the interface was redesigned, the best figure was about 1100 CPU seconds a conversion at tt with 20
sharing 8 cores, and 400 seconds was out of reach with that circuit, because the comparator, the phase
generator and the switch drivers switched at every clock edge. The redesign above is the architecture change
that this called for; with it a conversion took 342 to 357 CPU seconds with 20 sharing 8 cores (``signoff
sim`` channel at four corners, integrator extracted, commit d1adf15).
