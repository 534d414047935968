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
   * - ``rshunt = 1e12`` drains fd at about V/R through the whole conversion, and the search deck had none.
     - Both decks carry the same rshunt. Half scale at tt read 504.42 mV against 500 mV with the column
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

Convergence
-----------

@@CONVERGENCE

Cost
----

@@COST
