Design notes
============

Each entry is a failure met while building the channel, with its cause and the fix. Figures come from the
schematic unless an entry says otherwise.

Bias
----

Unit current 7.1 uA instead of 10 uA at tt
   The beta multiplier's wide device sits 0.11 V above ground, which raises its threshold by 27 mV, and the
   gm/ID tables are taken at zero source-bulk voltage. ``sizing/bias.py`` now adds that body shift, which cut
   the core resistor from 27.3 to 21.9 kohm and gave 9.98 uA. The cascode margin, 0.074 V at the low current,
   came back to 0.154 V with it.

Start-up pull-up drew 1.1 uA
   The always-on pull-up of the start-up circuit was 0.5/40 um. At 0.4/100 um it draws 0.35 to 0.58 uA and
   the generator still starts from 1 us and 1 ms supply ramps.

Column
------

Four unit currents gave 29.4 uA at ss_cold
   The constant-gm bias falls to 0.736 of its typical current at ss_cold. The column load now takes five
   units, 50 uA at tt and 36.6 uA at ss_cold, for 165 uW at typical instead of the 132 uW budgeted.

Load cascode in triode at a 0.4 V column
   The load's current source keeps 80 to 110 mV above its saturation voltage, but its cascode is in triode
   at every corner when the column is at 0.4 V, the bottom of the window. The current changes by 0.3 to
   1.2 % between 1.6 V and 0.4 V and the follower's gain falls from 0.86 to 0.82 at ff_hot. The channel
   bench stops at three-quarter scale (0.65 V), where this does not bind. A lower vbnc would fix it at the
   cost of the cascode margin of the other blocks, and is left open.

Bench pixel could not give the zero-scale signal level
   An NMOS transfer gate driven from vdda stops passing near 2.4 V, below the fd that a 1.4 V column needs.
   The bench pixel now transfers through a PMOS gate (active low), which passes every level of the reset
   window.

Comparator
----------

Wrong decisions with a memory of the previous one
   The first version had one preamplifier stage with a differential MIM and its SR hold directly on the latch
   outputs. A 0.05 mV input repeated the previous decision, and the strobe kicked the preamplifier outputs by
   about 190 mV common mode, which reached inp and inn through Cgd as 0.37 mV of difference because their
   source impedances differ. A second diode-loaded stage with grounded MIMs and equal inverters between the
   latch and a NOR SR hold fixed both. The two changes were made together, so we can't say which cured which.

Wrong decisions at sf_cold
   Trapezoidal integration gave wrong decisions and "timestep too small" at a strobe edge. Gear integration
   with reltol = 1e-4 decides correctly, and every bench and the channel decks use it.

Interface
---------

Non-overlap of 3.5 ns at tt
   The gap's timing capacitor was 30 fF. The sizing script now works it out for 5 ns at tt (45 fF). The least
   gap is 3.8 ns, at sf_cold.

Reference switch rrefn with pedestal and subtract both high
   Written literally, the switch equations close rrefn and rrefp together in that state and short vrefp to
   vrefn. The gate is an AOI22 that leaves rrefn open there. The sequencer never sets both.

Sequencer in ngspice
--------------------

d_cosim hung at the first accepted start
   The Icarus shim of d_cosim spins forever once the module has more than 32 output bits. The wrapper now
   gives 27 outputs and leaves the fine count inside; the bench takes F as the code less 128 D.

d_cosim bit order
   With a descending range the first node of the instance is the vector's most significant bit. The wrapper
   declares ascending ranges so node i is bit i, and buses leave least significant bit first.

Benches
-------

No diode models at sf
   The kit's diode corners exist only for tt, ss and ff. The project's own decks take typical diodes at the
   skewed corners, as the sign-off header does.

Level search stalled 0.03 mV from target
   ngspice printed six significant digits, coarser than the 0.02 mV tolerance. The run folders set
   ``numdgt`` to 10.

Level search did not converge at zero scale
   The column level after the transfer pulse jumped by up to 1 mV for pd steps of a few uV, because fd is a
   floating 1.6 fF node and the default current tolerance (1 pA) allows mV of error on it. The search deck
   now runs with reltol = 1e-5, abstol = 1e-14, vntol = 1e-7, chgtol = 1e-16 and a 2 ns step limit, where the
   level moves smoothly with pd. The reset level also depends on pd, through the transfer gate's leakage, so
   the rail and pd are searched in turn until both are within 0.02 mV.

Conversion operating point failed
   The switch-capacitor nodes float at DC and the operating point stopped with "timestep too small". An
   rshunt of 1e12 ohm gives every node a path to ground (1.6 pA at 1.6 V, about 10 uV on Ci over a
   conversion) and the operating point converges by gmin stepping.

Conversion took 35 minutes of CPU
   With d_cosim in the deck, ngspice cuts trtol to 1, which about tripled the time points, and clk20
   switched the interface in every cycle although only stage two uses it. ``xtrtol = 7`` restores the usual
   truncation tolerance, and a kit AND gate passes clk20 to the interface only while stage2 is high. That also
   saves the interface's switching power in stage one.

Loose tolerances moved the codes by up to 14 LSB
   With the same pixel levels at tt, reltol = 1e-3 gave 167, 1020 and 2722 at zero, quarter and
   three-quarter scale, and reltol = 1e-4 gave 175, 1034 and 2736, so the codes moved by 8 to 14 LSB. Each
   charge transfer carries a truncation error of the order of reltol, and the integrator adds about 30 of
   them. The conversions run at reltol = 1e-4; a run at 1e-5 to show that 1e-4 has converged was not made.

Timestep too small in mid-conversion
   A few conversions stopped with a timestep of 1e-21 s about 9 ns after a clk5 edge, where the phase gates
   switch. The failures moved with the solver and the tolerances and were not tied to one circuit state. The
   bench runs a conversion with KLU first and, only after "timestep too small", again with the default
   solver, and prints the solver each conversion used.

Channel
-------

Common shift missed at ff_hot and sf_cold (first attempt, open)
   The half-scale codes with the reset at 1.4 V and at 1.6 V differ by 6 LSB at ff_hot and 3 LSB at sf_cold,
   against 2 LSB, and by 1 LSB at tt and ss_cold. With the reset at 1.4 V, vint falls to 0.68 V, below the
   0.8 V of the plan, because the OTA's offset charge adds to the reset samples. The OTA's gain is least at
   the bottom of its output range, and at ff_hot the bias's vbnc leaves the output NMOS cascode only about
   50 mV in saturation at 0.7 V, so the two conversions see different leakage. The likely fixes are a lower
   vbnc at ff_hot, or a local cascode bias in the OTA, together with the ota bench's range extended below
   0.7 V. The row stands in the pending list with its figures until then.

vint leaves the planned range
   The plan expected vint between 0.8 V and 1.83 V. The conversions take it from 0.63 V (three-quarter scale
   with the reset at 1.4 V) to 2.09 V (sf_cold), because the OTA's offset charge and the extra final
   decision cycles add to the plan's swing. The ota bench checks the gain from 0.7 V to 2.1 V, so the
   bottom 70 mV of the swing is not covered yet. This goes with the common-shift fix above.
