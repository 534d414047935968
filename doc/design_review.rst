Design review
=============

The architecture was reviewed before any design work by reviewers who had not written it and had only the
specification and the architecture. They worked concrete cases by hand and with small scripts of its charge
equations; nothing was simulated at that stage. A second reading of the fixed architecture added cases R1 to
R4, and a reading of the landed schematic design added R5 to R10, and a reading of the RTL, netlists and benches of
the landed extracted design added R11 to R15. Changes of a block's architecture get a
review of their own from a reviewer given only the specification and the change (C1 onwards); the interface
that answers R10, R12 and R14 had one before it was built (C4 to C9). The table keeps
each failing case, how bad it was, what the design now does, and the run or test that covers it. "Pending"
means the covering part is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 28 8 32 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. The stage-one strobe crossed the logic domain and the latch before its register edge, so the
       decision arrived a cycle late (half scale 22 LSB off the line, codes falling by up to 82 LSB).
     - high
     - The sequencer strobes the comparator from 25 to 50 ns into p1 and registers its decision 50 ns into
       the cycle. Stage two strobes in clk20's high half and registers on the next rising edge, a latency
       the sequencer removes.
     - ``channel`` bench: ``capture_margin_ns`` and the decision delay of every conversion at every corner.
       ``logic`` bench (the sequencer's RTL around the real-valued channel model): the same codes with the
       comparator's stage-one delay at 20 ns and its stage-two delay at 40 ns as at 10 ns.
   * - 2. F has 129 values and D reaches 32, so bit fields placed side by side wrapped (a 1.0 V difference
       with the reset at vrefp read 27).
     - high
     - F counts 0 to 128 in eight bits, D has six bits, and the code is the sum 128 D + F saturated at 0
       and 4095.
     - ``logic`` bench on the sequencer's RTL: F = 0, 1, 127 and 128 under a ramp that parks at vth after
       its last level and under one that holds it, D = 32 and 33 with saturation, and 21 differences from
       1.0 to 1.2 V with the reset at vrefp. The model bench's monotonic row over the whole transfer.
   * - 3. The OTA offset is integrated about 17 times (15 LSB per mV), which clipped the dark code for
       offsets below -4.4 mV.
     - high
     - A pedestal cycle adds one reference charge after the integrator reset, so zero reads about 192 and
       offsets from -13 mV to +30 mV stay on scale.
     - ``channel`` bench: the zero-scale code at every corner. ``model`` bench: ``zero_headroom_lsb`` and
       ``full_headroom_lsb`` with 8 mismatch samples at every corner, beside the dnl and missing_codes rows.
   * - 4. Settling missed 80 ns at ss_cold, because the budget was worked at typical only.
     - high
     - Currents are sized at ss_cold with wcs passives (200 uS and 40 uA of slew there) and the bias uses
       rppd.
     - ``settle`` bench (``settle_ns``) and ``ota`` bench (``pm_deg``) at every corner.
   * - 5. The ramp's first level sat one step below vth, so a small shift of the residue lost the top fine
       code in every segment.
     - high
     - The 128 levels run from vth - 2.1 mV to vth - 147.9 mV, centred in the residue window.
     - ``tests/test_channel_bench.py`` (the ramp's levels and edges). ``model`` bench: dnl and
       missing_codes rows with 8 mismatch samples at every corner (unmet where the stage-one threshold sits
       more than 3.25 mV above the stage-two one, R10).
   * - 6. The bench pixel could not reach the top of the reset window, and its feedthrough put the column
       60 mV off target.
     - medium
     - The pixel resets through a PMOS from a rail and transfers through a PMOS gate, and the channel bench
       searches the rail and transfer levels with short transients.
     - ``channel`` bench: the column levels it reached, printed beside every conversion.
   * - 7. The CPU budget counted too few devices and runs, so the channel bench risked its time-out.
     - medium
     - The sequencer runs as RTL through d_cosim, the channel bench allows 90 minutes and runs its
       conversions as parallel single-thread processes, and the planted fault aims at a short bench.
     - ``channel`` bench: CPU seconds of every conversion; CI's own wall time.
   * - 8. The noise budget left out the OTA's noise in hold, Ci's reset kT/C, cap_bcs and the
       folded-cascode noise factor.
     - medium
     - The budget is taken at ff_hot with those terms (91 uV). The stretch row is not claimed.
     - ``model`` bench: the noise row at 85 C at every corner, an estimate from .noise, with every term
       printed.
   * - 9. Controls could change only while the phase clocks were gated, which made Cs take a 33rd signal
       sample before the final decision.
     - medium
     - The phase clocks run through the conversion and each capacitor has its own enable, set 50 ns into
       its p1.
     - ``channel`` bench: ``inner_error_lsb``. ``logic`` bench: each of the seven controls checked in every
       cycle of a conversion against the cycle plan.
   * - 10. The column and the OTA settle in series in the signal phase, and no bench saw the chain.
     - medium
     - The follower has 350 uS and 30 uA at ss_cold and the chain settles within 0.05 % in p2.
     - ``settle`` bench: ``column_ns`` at every corner; ``channel`` bench: ``shift_error_lsb``.
   * - R1. With the reset at 1.4 V, full scale and +10 mV of OTA offset, each signal cycle adds more than
       one reference charge can remove, and a single final subtraction left the residue 47 mV above vth.
     - high
     - The final decision runs for three cycles, so up to three subtractions bring the residue back into
       its window. The OTA bench prints the gain up to 2.1 V beside the row.
     - ``ota`` bench: ``gain_2v1_db``. ``model`` bench: the whole transfer with the reset at 1.4 V and at
       1.6 V, with the gain table's range checked in every conversion.
   * - R2. A level search within 1 mV could hide or fake 3.4 LSB of common-shift error.
     - medium
     - The search brings the reset level and the reset-to-signal difference within 0.02 mV of target on the
       settled pixel and column.
     - ``channel`` bench: the residual of every search is printed; ``tests/test_measure.py`` (the search).
   * - R3. A start taken in any clk20 cycle left the ramp and the transfer pulse ambiguous by up to three
       clk20 cycles.
     - medium
     - start is accepted only on the clk20 rising edge 50 ns into a clk5 cycle. The ramp and the transfer
       pulse are timed from that edge.
     - ``channel`` bench (start accepted at a known edge). ``logic`` bench: start asserted in each of the
       four clk20 periods of a clk5 cycle gives the same code, and a start while busy is ignored.
   * - R4. A drain-side NMOS row select left the follower in triode at the top of the reset window at
       ss_cold.
     - medium
     - The row select is an sg13_hv PMOS with active-low rsb.
     - ``column`` bench: ``follower_gain`` at a 1.6 V column at every corner.
   * - R5. The conversions did not get the inputs that the level search found: half scale got 504.4 mV
       instead of 500 mV at tt. fd drained in the conversion (through gmin, not rshunt as first thought), the search aimed at single instants
       while fd droops through each phase, fd's charge after fast row edges depended on the time steps,
       and the pixel was released while the bias lines were still recovering from the first clock edges.
     - high
     - The search deck carries rshunt = 1e12, which drains fd at the conversion's rate, and aims at the phase means at the instants where Cs
       is away from the column. Row lines have 100 ns edges, and the pixel is held in reset from the
       operating point and released after 1 us. Every conversion measures what fd delivered against the
       search, prints it beside the column with Cs away and the column sampled by Cs, and fails beyond
       1 mV on the reset level or 0.05 mV on the difference.
     - ``channel`` bench: the delivered inputs of every conversion at every corner, and its exit status.
       ``tests/test_measure.py`` and ``tests/test_channel_bench.py`` (phase means, instants, tolerances).
   * - R6. The codes were not shown to have converged in the simulator: reltol 1e-3 against 1e-4 moved
       them by 8 to 14 LSB.
     - high
     - ``make exact`` runs the five tt conversions with every tolerance and step limit ten times tighter,
       which costs several CPU hours a conversion, and ``make exact SETTING=...`` one group at a time.
       With reltol = 1e-5, and with a 0.1 ns step limit, every code agrees with CI's settings within
       1 LSB, but the step limit moved the delivered difference by up to 0.057 mV. The group of abstol,
       vntol and chgtol has not been run, so CI's settings are not yet shown converged in it.
     - ``make exact SETTING=reltol`` and ``SETTING=step``, recorded in *Simulation of the channel bench*,
       section Convergence.
   * - R7. A conversion cost 1050 to 1150 CPU seconds, and CI took 64 to 77 minutes before the drawn core,
       the mismatch runs, the model and the flow are added.
     - high
     - trtol went from 7 to 14 (17 % less CPU in a 2.8 us window). A larger step limit (3 %) and a stopped
       clk5 in stage two (C1, 3 %) were tried and not adopted. The 400 s aim needs fewer devices switching
       at every clock edge and is open, with the reasons in *Simulation of the channel bench*, section Cost.
     - ``channel`` bench: ``cpu_s`` of every conversion; CI's wall time; *Simulation of the channel bench*, section Cost.
   * - R8. The vint range that the bench printed was a transient figure, and the design notes reasoned from
       its 0.63 V dip.
     - medium
     - The bench prints the settled vint (end of p1 and p2 in stage one, and through the ramp) beside the
       transient extremes, and the settled range is held 50 mV inside the ota bench's 0.7 V to 1.9 V.
     - ``channel`` bench: project rows ``vint_settled_low`` and ``vint_settled_high`` at every corner.
   * - R9. The column load's cascode was in triode with the column at 0.4 V at every corner.
     - medium
     - The load runs at an eighth of the unit current density, with both gates from a local replica fed by
       a copy of the bias core's device.
     - ``column`` bench: project row ``load_saturation`` (at least 25 mV over vdsat) at every corner;
       ``make crossed``.
   * - R10. Stage-one decisions are taken while vint still moves from the switch charge of p1's edge, so
       the stage-one threshold can differ from the stage-two one by more than the ramp's 2.1 mV margin.
     - high
     - The sequencer drives one strobe line for both stages. In stage one it strobes from 25 to 50 ns into
       p1, about 20 ns after vint has settled from p1's edges, and the decision is registered 50 ns into the
       cycle; no flop, mux or clock gate sits on transistors. Stage-one less stage-two threshold over 8
       samples: -0.07 to -0.04 mV at tt, -0.02 to +0.19 at ss_cold, -0.22 to +0.04 at ff_hot and -0.29 to
       -0.26 at sf_cold, after both a subtracting and a non-subtracting final-decision cycle (``signoff
       sim`` model at four corners, integrator extracted, commit d1adf15). The three earlier trials are in
       the design notes, *Stage-one threshold 1.2 to 3.8 mV above stage two*.
     - ``model`` bench (it runs the thresholds deck): project rows ``ota_offset`` and
       ``threshold_difference``, 8 mismatch samples at every corner, and the deck's capture check.
       ``channel`` bench: ``capture_margin_ns`` at every corner.
   * - R11. The fine count started one clk20 edge late, so it counted ramp levels 1 to 127 and then one
       decision against whatever the ramp did after its last level. A residue above level 0 read F = 127,
       and a ramp that holds its last level one period longer added 1 to every code.
     - high
     - The tick edge that enters stage two is edge 0, so the count clears to 1 there and the decisions on
       edges 2 to 129 are those of levels 0 to 127. The ramp after its last level is never counted.
     - ``logic`` bench on the sequencer's RTL: f_0, f_1, f_127 and f_128, each under a ramp that parks
       after its last level and under one that holds it. The present RTL passes all eight; the RTL before
       the fix failed f_128, f_1_hold and f_127_hold.
   * - R12. The reference switches could join two sources: as the pedestal ended, the vrefn switch's gate
       turned on 0.17 ns before the vrefp switch's gate turned off, and about 0.1 to 0.16 pC a column
       passed from vrefp to vrefn in a 1.55 mA peak (2.0 mA at ff_hot). The levelshift bench checked
       non-overlap only at the clk5 edges.
     - medium
     - The sequencer drives each of the ten switch lines itself, and no two lines of a pair (vrefp and
       vrefn on Cr's bottom plate, the column and vrefp on Cs's, vcm and the summing node on either top
       plate) are closed within 25 ns of each other; the channel makes no logic of its own between them.
     - ``levelshift`` bench: project rows ``gap_refs``, ``gap_sample_bottom``, ``gap_sample_top`` and
       ``gap_reference_top`` (at least 10 ns, both edges of each pair) at every corner. ``logic`` bench on
       the sequencer's RTL: ``break_before_make_*`` in every conversion, reset and slow-comparator case.
       ``channel`` bench: ``refp_peak_ma_*`` and ``refn_peak_ma_*`` of every conversion.
   * - R13. The OTA's loop in p1 and during the reset had 53 to 54 degrees of phase margin at ff_hot as
       extracted (51.6 and 50.6 at ff_cold), and vint rang for 25 to 30 ns after each stage-one edge.
     - medium
     - OTA load capacitance 1.1 pF.
     - ``ota`` bench on the extracted OTA: project rows ``pm_p1`` and ``pm_reset`` (at least 60 degrees)
       at every corner, and ``make crossed``; the ``settle`` bench's settling row keeps 20 ns to spare.
   * - R14. The switch-gate lines between the interface and the integrator carried no wire load in the
       channel, so its switch edges were several times faster than the design's.
     - medium
     - ``circuits/channel.spice`` loads each switch-gate line with 20 fF, each 1.2 V line from a
       sequencer output with 10 fF, and the strobe and the decision with 10 fF, from a 240 um column-strip
       floorplan stated beside them.
     - ``channel`` and ``model`` benches (the netlist they run).
   * - R15. The ota_offset row allowed -13 to +30 mV, but the integrator's swing holds a narrower window.
     - medium
     - The row's limits are the offsets at which the model's headroom print keeps the settled vint inside
       the ota bench's checked range (0.7 V to 1.9 V) at the worst corner, rounded inward: -11.4 to
       +20.3 mV, from -11.47 mV at ss_cold and +20.32 mV at ff_hot. The 8 samples at each corner lie within
       -3.2 to +3.1 mV (``signoff sim`` model at four corners, commit d1adf15).
     - ``model`` bench: ``offset_window_low_mv`` and ``offset_window_high_mv`` at every corner, and the
       project row ``ota_offset`` with 8 samples at every corner.
   * - C1. Stopping clk5 in stage two through the kit's clock-gating cell: the gating sits outside every
       timing and logic check (the cell is marked dont_use in the kit's Liberty), so a later change that
       enables a capacitor near the end of stage two would lose a p1 unseen.
     - medium
     - Not adopted. It saved 10 % of the ramp phase's time points but about 3 % of a conversion's CPU
       time.
     - *Simulation of the channel bench*, section Cost.
   * - C2. The stage-one strobe on clk5_late, clk5 registered on clk20's falling edge by the sequencer,
       through an AND and a mux in the logic supply (a trial for R10). Findings: the register edge then
       follows the strobe by 25 ns instead of about 40 and no bench read the decision there (medium); no
       block bench checks the two cells on their own (medium); both stages then depend on clk20's duty
       cycle, the levelshift bench's current figure rises, and the logic bench and the flow must cover the
       new output (low).
     - medium
     - Not adopted, because the channel bench then stopped in some conversions with "timestep too small"
       (design notes). The trial read the stage-one decision 1 ns ahead of its register edge in the
       thresholds bench and found it settled at every corner.
     - *Design notes*, section Stage-one threshold 1.2 to 3.8 mV above stage two.
   * - C3. The stage-one strobe of C2, with clk5_late from a flip-flop in the channel instead of the
       sequencer (a third trial for R10). Findings: the decision has about 23 ns before its register edge
       instead of about 45, and the margin is clk20's low time, so a clk20 high for 34 ns of its 50 would
       leave about 13 ns (medium); the flop is logic outside the SystemVerilog, so the reset test and the
       flow do not see it, and its reset pin is tied off (medium); the levelshift bench now feeds a plain
       clk20-rate strobe clock and no bench timed the strobe against clk5 (medium); the stage-two register
       edge follows the strobe's rise by only about 1.2 ns plus the comparator's delay at ff_hot (low); the
       first stage-two edge gets no fresh strobe (low, not new); the stage-one strobe lands about 2 ns
       after clk20's fall, where the ramp steps in stage two (low). No high fault was found.
     - medium
     - Not adopted. It met the row at every corner, but the first 6 us of a tt conversion cost 521 CPU
       seconds against 282 with the p1 strobe (110,160 Newton iterations against 65,371), because clk20
       now toggles the flop at every edge in stage one and the strobe path switches on its own 25 ns into
       p1. The channel bench would then overrun its time in CI (design notes).
     - *Design notes*, section Stage-one threshold 1.2 to 3.8 mV above stage two.

   * - C4. The redesigned interface splits each 200 ns cycle into 75 ns phases with 25 ns gaps, and the
       settling row allows 80 ns.
     - medium
     - Not adopted: the settling is 37.5 to 52.6 ns extracted (``settle`` bench, 68797a1), at least 20 ns
       inside the 75 ns phase at every corner. An uneven split would leave the column 50 ns in p1.
     - ``settle`` bench, row ``settling`` at every corner; ``make crossed``.
   * - C5. An asynchronous reset in the middle of a conversion could leave both reference lines closed.
     - low
     - Every line opens under rst_n; ir and rrefn close on the first edges after its release.
     - ``logic`` bench: ``reset_in_stage_one``, ``reset_in_stage_two`` and the break-before-make checks
       across them; reset test.
   * - C6. Nothing stops a subtraction from overlapping the pedestal on Cr.
     - low
     - The sequencer subtracts only in deciding cycles (2 to 33 and 38 to 72), after the pedestal's
       cycle 1.
     - ``logic`` bench: ``controls_rrefp``, ``controls_rrefn`` slot by slot, and
       ``break_before_make_rrefp_rrefn``.
   * - C7. The change's cost in time points was claimed, not shown.
     - low
     - The channel bench prints each conversion's MOS devices and ngspice's iteration and time-point
       counts.
     - ``channel`` bench: ``evaluations_*`` of every conversion (*Simulation of the channel bench*,
       section Cost).
   * - C8. The 1.2 V lines from the sequencer to the level shifters and the decision carried no wire
       load.
     - low
     - 10 fF each.
     - ``channel`` bench (the netlist it runs).
   * - C9. A capacitor's top plate does not open before its bottom plate, so the bottom switch's charge is
       sampled (inherited from the old phase generator).
     - low
     - Adopted after the first build read a common shift of 5 LSB at ss_cold. Without a delay stage: a
       top-plate line's PMOS gate follows the cross pair's fast node and its NMOS gate follows the PMOS
       gate, so a top plate opens about 2 ns before the bottom plate of the same phase, and a switch's two
       gates always move one inverter delay apart (design notes, Unbalanced switch gates).
     - ``channel`` bench: ``shift_error_lsb`` and ``model_error_lsb`` at every corner; ``levelshift``
       bench: the top-plate gaps against the bottom-plate gaps.
