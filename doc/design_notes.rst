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
   The load's current source mirrored the bias core at unit density, so its vdsat (0.26 V at ff_hot) and the
   cascode's did not fit under a 0.4 V column. The load now runs at an eighth of the unit density, with both
   gates from a local replica fed by a copy of the core's device through a 2:1 PMOS mirror. At a 0.4 V column
   the source sits 35.6 to 56.6 mV and the cascode 48.7 to 168 mV above vdsat, and the current changes by
   0.19 to 0.30 % between 1.6 V and 0.4 V (``column`` bench, schematic, every corner).

Column settling 6 % slower at ff_hot with the wide cascode
   The column's kick reaches the local cascode gate through the wide cascode's Cgd, and that gate sees about
   100 kohm. A 0.6 pF MIM from it to the source gate brought ``column_ns`` back from 33.9 to 32.5 ns.

The column kicked the OTA's cascode bias
   With the load cascode on the shared vbnc, the settle bench's column fall pulled vbnc down 32 mV just before
   its vcm step. The local cascode gate removed that path, and ``settle_ns`` moved by -2.4 to +0.8 ns.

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

Non-overlap and the AOI above belong to the first interface, which made the phases from clk5 in a phase
generator. The sequencer now drives each switch line itself (below).

Sequencer output inverters wired input for output
   The first cut of the redesigned channel instantiated the kit's sg13g2_inv_1 with its input first. The
   kit's cell takes its pins as Y A VDD VSS, so each 1.2 V line drove the inverter's output. The instances
   now name the output first, with the kit's order stated beside them.

Unbalanced switch gates moved a floating capacitor by 0.5 V
   The first cut of the redesigned level shifter drove a switch's NMOS gate from one node of its cross pair
   and the PMOS gate from the other. As a switch opened, the PMOS gate rose at once and the NMOS gate fell
   only after the weak cross pair flipped, so the NMOS gate's feedthrough alone landed on Cs while both of its
   plates floated in the 25 ns gap between phases. Both plates fell by about 0.53 V, the voltage across Cs
   moved by 6.7 mV, and vint lost 2.1 mV in every reset-phase cycle: the reset-phase step was 22.9 mV where
   the bottom plates' own levels give 24.7 mV, and half scale at tt read 1980 where the first interface read
   1902 (first 4 us and the whole half-scale conversion at tt, schematic, beside the same deck of the first
   interface, which stepped 25.0 mV). With the PMOS gate's inverter driven from the NMOS gate, the plates
   move by 0.05 V, the step is 25.5 mV and half scale reads 1860. But with the plates opening together, the
   bottom switch's charge, which depends on the column's level, still reached Cs: over the five conversions
   at four corners (``signoff sim`` channel, integrator extracted) the common 0.2 V shift read 5 LSB at
   ss_cold against 2, and the model against the transistors 4.3 LSB at ss_cold and 3.3 at ff_hot against 3.
   Opening the top plate 3 ns before the bottom plate, tried first with a 3 ns digital delay on the two
   bottom-plate lines, took 0.56 mV a cycle off the error. The level shifter now does it with no extra
   device: a top-plate line's PMOS gate is driven from the cross pair's high node, which the pull-down drops
   at once as the line falls, and its NMOS gate from the PMOS gate, while a bottom-plate line's NMOS gate
   follows the cross pair's slower low node. The top plate then opens about 2 ns before the bottom plate
   (the levelshift bench's top-plate gaps are 25.2 ns against the bottom plates' 22.9 ns at tt), the
   reset-phase step is 24.2 mV against 24.7 mV from the bottom plates, and the five conversions read a
   common shift of 0 to 1 LSB and a model error of 0.67 to 1.0 LSB at the four corners (same runs).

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
   solver, and prints the solver each conversion used. With the third trial of a late stage-one strobe
   (below), the half_top conversion at tt stopped under KLU at 13.8368 us, 26.8 ns after a clk5 edge, as the
   strobe's level shifter flipped, and it stopped there again when run alone. ngspice gave no node or device
   as the cause. With 1 ns bridge edges it stopped at the same point of an earlier cycle, and with the
   sequencer's outputs 0.2 ns after its clock instead of 1 ns it went through. So a third attempt runs KLU
   with a step limit 10 % shorter.

Conversions got other inputs than the search found
   fd drained in the conversion (through gmin, as was found later) but not in the search deck, the search aimed at single instants while
   fd droops through each phase, fd's charge after 1 ns row edges moved with the time steps, and the pixel was
   released while the bias lines still recovered from the first clock edges. The fixes and their runs are in
   *Simulation of the channel bench*, section Delivered inputs. With the redesigned interface fd sat 0.25 to
   0.38 mV high in the reset phase, because the OTA leaves its rail only when the sequencer closes ir after
   rst_n, and the bias lines that the column shares were still recovering from it at the pixel's release at
   1 us. The pixel is now released at 2 us, and the delivered difference is off by 0.08 to 0.17 mV against
   0.05 mV.

Thresholds bench operating point and stalls
   The thresholds bench's operating point failed for some fd levels until it got rshunt = 1e12 ohm, which
   moves vint by about 1 uV/us. An instant step of the ramp at a clk20 fall stopped two runs, so the ramp
   steps by PWL with 1 ns edges. With the late strobe, runs that stopped took a 4 ns step limit.

ngspice control lines of the new decks
   ``repeat $&trials`` stopped the thresholds deck (ngspice takes no vector as a repeat count), and
   ``if $pair = refs`` in the levelshift deck compared the string as a vector name and failed. The decks
   now repeat a fixed count with an ``if`` inside, index list variables as ``$pairs[$k]`` and join names
   as ``g{$line}b``. The levelshift deck's first gap figures read 1 ns because its running minimum started
   at 1 (a second, not a nanosecond); it starts at 1e9.

Column read in the gap as if sampled by Cs
   After the interface's phases became 75 ns, the channel bench still read the column "sampled by Cs" at
   95 ns and 195 ns into a cycle, the first interface's phase ends, which now fall in the gaps where Cs is
   away. It reads at 74 ns and 174 ns, 1 ns before the lines fall. Only a printed figure moved; the
   delivered inputs are read where Cs is away, at 195 ns (reset phase) and 95 ns (signal phase).

Model and logic
---------------

Model bench operating point failed
   The block deck's operating point failed from the first gain point on, falling back to a transient
   operating point that left the gain servo 0.3 V off its target. Two settings did it: the integrator loops
   held their summing nodes at DC through 1 Tohm, too weak against gmin, and ``method=gear reltol=1e-4``
   (the transient decks' line) made the OTA's operating point fail on its own. The loops now use 1 Gohm, as
   the ota bench does, and the block deck keeps ngspice's defaults, since it runs no transient.

Gain servo ten times slower beside the noise circuits
   With the OTA's gain servo in the same deck as the noise circuits, its 15 operating points took 18 of the
   deck's 20 CPU seconds at tt. In a deck of its own with the bias alone they take 1.9 s, so the gain curve
   and the noise now run as two decks, 6.4 s in all, which saves about 20 CPU minutes over CI's 36 model runs.

Integrated noise of each device larger than the total
   ngspice's integrated noise plot gave the column's load cascode 577 uV while the whole output had 82 uV,
   so its per-device totals can't be added up. The bench writes the noise spectra instead, takes each
   device's thermal density as its total less its flicker generators, integrates in Python, and fails when
   the devices do not add up to the output spectrum within 2 % at every frequency. PSP devices list two
   generators named _flicker, and both are taken.

Top-plate charge first kept on Ci
   The model first added the charge that the top-plate switches leave (1.15 mV per capacitor, the thresholds
   bench's glitch_left at tt) to vint for good in every cycle. That put the zero-difference code at 320,
   where the transistors read 166 to 195. A switch takes its charge back when it closes again in the
   capacitor's next p2, so the model now shows it only to the comparator and the ramp. Cs stays idle after
   the signal phase, so its last charge is kept through the final decisions and the ramp, and the window of
   the residue is then the one that the stage-one threshold sets. The zero code came to 193.

Model sweep overloaded with the reset at 1.4 V
   Sweeping the difference to 1.2 V with the reset at 1.4 V takes the signal to 0.2 V, below vrefn and the
   column's range, where the modulator overloads and the code jumps from 3968 to 4095. The sweep now runs to
   the signal at vrefn, so the over-range up to 1.2 V is covered with the reset at 1.6 V.

Fine count one ramp level late
   The logic bench's F = 128 case read 2687 against 2688. The sequencer counts the decisions against levels
   1 to 127 and then one against the parked ramp, so level 0 is never counted and F = 128 comes only from
   what the ramp does after its last level. Repaired: the tick edge that enters stage two is edge 0, the count
   clears to 1 there, and the decisions on edges 2 to 129 are those of levels 0 to 127. The logic bench reads
   F = 0, 1, 127 and 128 under a parking and a holding ramp, and the model counts levels 0 to 127.

Codes 128 k + 1 narrow or missing in the model with mismatch
   The model bench read a least DNL of -1 LSB (up to 60 missing codes, all of the form 128 k + 1) in some
   samples at tt, ff_hot and sf_cold. The residue window follows the stage-one threshold and the ramp the
   stage-two one, so the window's bottom rises past ramp level 126 once the window is shifted by more than the
   ramp's bottom margin and one level. Two effects add up. The stage-one threshold sits 1.2 to 3.8 mV above
   the stage-two one (R10, open). The extracted wiring between the summing node and vint (17 fF) adds to Ci,
   so the model's reference charge moves vint by 149.2 mV instead of 150 mV and takes 0.8 mV off the bottom
   margin.
   The OTA's offset adds an eighth of itself in the final p2. With the sequencer's stage-one strobe 25 ns
   into p1 the thresholds lie within 0.3 mV of each other, and the 0.8 mV is left to the ramp's margin: the
   least DNL is -0.03 LSB with no missing code in any of the 8 samples at any corner (``signoff sim`` model,
   commit d1adf15).

Comparator fault that stopped the comparator
   The first candidates for the noise fault tied the preamplifier's first or second-stage tail to vbp. Each
   stopped the comparator, so the thresholds run found no flip and the model bench failed without a noise
   figure, which is no catch. With the first-stage tail on vddd the comparator still decides (the
   threshold difference read 2.04 mV at ff_hot) while its input noise rises to 1.7 mV at vint.

Channel
-------

Common shift judged against inputs the pixel did not deliver
   The common shift read 6 LSB at ff_hot and 3 LSB at sf_cold, and the likely cause was taken to be the
   OTA's gain at low vint. The conversions had in fact got different inputs (half_top 1.76 mV more
   difference than half at ff_hot). With the pixel's inputs delivered within 0.3 mV, the shift is 1 LSB at
   every corner and the inner codes lie within 1.0 to 2.7 LSB of the line (``channel`` bench, tt on the
   schematic, the other corners with the integrator extracted). The OTA's gain was never the cause.

vint range
   The low end of vint that the bench printed (0.63 V) was a dip of about 5 ns when Cs's bottom plate steps
   to the column in the first signal-phase p2. The settled vint (end of p1 and p2, and through the ramp)
   stays within 0.79 V to 1.80 V at every corner, inside the ota bench's 0.7 V to 1.9 V with 50 mV to spare,
   and the bench now prints both.

Stage-one threshold 1.2 to 3.8 mV above stage two
   The comparator is strobed by p1, 7 to 10 ns after the clk5 edge, while the top plates' switch charge
   still rings on vint (a 4.5 mV dip that settles about 20 ns after the edge). The preamplifier still carries
   the dip, so stage one flips 1.2 to 3.8 mV above the stage-two threshold over the corners, against the
   ramp's 2.1 mV. Three later strobes were tried, and each met the row at every corner:

   - A late copy of p1 (a 1/3 um PMOS charging a 160 fF MIM, then two inverters) moved the strobe 8.5 to
     12 ns later (-0.98 to +0.06 mV over 8 samples), but 5 of 33 bench runs then stopped with "timestep too
     small" as it rose.
   - The sequencer exported clk5 registered on clk20's falling edge (clk5_late, 25 ns late), and an AND and
     a mux in the logic supply gave the level shifter clk5 and clk5_late in stage one and clk20 in stage two
     (-0.28 to +0.19 mV). 6 of 40 channel conversions stopped with "timestep too small" at clk20 edges in
     stage two.
   - A kit flip-flop in the channel made clk5_late instead, with the same AND and mux (-0.03 to 0.00 mV at
     tt, 0.00 to 0.03 at ss_cold, 0.02 to 0.05 at ff_hot and -0.28 to +0.19 at sf_cold over 8 samples, the
     strobe 26.4 to 27.2 ns after clk5, every decision settled 1 ns ahead of its register edge). The tt
     channel read the same five codes as with the p1 strobe (195, 1048, 1902, 2753 and 1901), with a
     capture margin of 22.2 ns, and one of its conversions stopped once under KLU. But its conversions
     cost 1590 to 1620 CPU seconds with 8 runs sharing the 8 cores, and the first 6 us of the half-scale
     conversion at tt, run side by side with the p1 strobe's, took 521 s against 282 s (19,665 accepted and
     6,311 rejected time points against 14,816 and 3,660).
     clk20 now toggles the flop at every edge of stage one, where it used to stop at an AND gate, and the
     strobe path and the latch switch on their own 25 ns into p1. The clean-clone CI run of it was stopped
     after 48 minutes, when the channel conversions were on course to overrun the bench's 90 minutes.

   The fourth attempt adds no switching edge: the sequencer drives the strobe line itself, 25 to 50 ns into
   p1, as one of the ten lines of the redesigned interface, and the channel holds no clock logic. The
   stage-one less stage-two threshold is -0.29 to +0.19 mV over 8 samples at the four corners, after both
   a subtracting and a non-subtracting final-decision cycle, and the channel's conversions cost less than
   before (``signoff sim`` model and channel, commit d1adf15; *Simulation of the channel bench*, Cost).

Layout
------

OTA power read from a device failed on the extraction
   The ota bench read a device's current by its instance name, and an extracted netlist renumbers devices.
   The bench now reads the OTA's power through a 0 V source in its supply.

Planted OTA fault no longer caught once drawn
   The ota rows simulate the layout, so a slip made only in the schematic passed. The patch now makes the
   same slip in the layout script.

Input-pair dummies refused by LVS
   A dummy with its source and drain on the tail and its gate on vss is a device of its own. The dummies now
   sit on their own diffusion with every terminal on vss.

First DRC pass failed
   Contact gaps of 0.175 um came from rounding each contact to the grid on its own, so the first contact of a
   row is snapped and the rest follow. The well tie's NWell enclosure in thick oxide went to 0.8 um (NW.e1),
   and short Metal2 and Metal3 stubs were lengthened for their minimum area.

Summing node coupled 33 fF to vint
   Their bus tracks were adjacent. vss and vdda now run between them, which gives 17 fF.

Delivered difference still off by about 0.13 mV
   Not yet fixed. On 2026-12-22 the tt zero-scale conversion (schematic, the circuits and bench of commit
   fa75fd7 with both decks also writing their waveforms, run outside CI) was compared with its search deck at
   the 32 instants of each phase where Cs is away. The delivered difference was off by 0.1304 mV. fd's
   departure from the search ran from -0.006 to +0.424 mV in the reset phase and from -0.535 to -0.002 mV in
   the signal phase, with the column's (+0.007 to +0.630 mV and -0.762 to +0.009 mV), whose load bias is moved
   by the Cs kicks and the shared bias lines. fd's departure less 0.69 of the column's (the coupling that a
   1 uA push gave in an earlier trial) stays within -0.0110 to -0.0100 mV in the reset phase and -0.0090 to
   -0.0080 mV in the signal phase, 0.0023 mV apart in the means. So the pixel's charge is on target, and the
   rest is the column's own move reaching the floating fd through the follower's gate. The next attempt is to
   take that share out, with the coupling measured at each conversion's levels by a pushed search run.
