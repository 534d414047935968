Error and noise model
=====================

The model (``conversionchannel/model.py``) follows one conversion cycle by cycle, as the sequencer runs it, and
turns a column reset level and a reset-minus-signal difference into D, F and the code. It takes its figures
from block simulations at the same corner and mismatch sample, made by the ``model`` bench
(``benches/model.py``), and the ``channel`` bench compares it with the transistors. Everything it says about
noise is an estimate from .noise, because ngspice has no periodic noise analysis.

Charge equations
----------------

In each p2 the enabled capacitors' top plates move from vcm to the summing node, and their bottom plates from
their p1 level to their p2 level. With ``vx(vint) = vcm + Vos - g(vint)``, where ``g`` is the integral of
``1/A`` from vcm to vint over the OTA's gain curve, charge conservation at the summing node gives::

    Ci (vint2 - vint1) = Cs_on (vs1 - vs2) + Cr_on (vr1 - vr2)
                         + (Ci + Cp) (vx(vint2) - vx(vint1)) + (Cs_on + Cr_on) (vx(vint2) - vcm)

which the model solves by Newton's method and checks to 1e-12 V. The last term is the finite-gain leak, a
fraction ``Con / (A Ci + Ci + Cp + Con)`` of vint less vcm each cycle, and the OTA's offset, which enters both
phases with one sign (about 17.5 Vos at vint over a conversion, 15 codes per mV). The integrator reset leaves
vint at ``vx(vint)``.

The top-plate switches leave charge on the summing node as they open and take it back as they close in the
capacitor's next p2. The comparator and the ramp see it, Ci keeps none of it. Cs is idle after the signal
phase, so its last charge stays through the final decisions and the ramp.

A stage-one decision is 1 when vint as held in p1 less the parked ramp exceeds the stage-one threshold. F
counts the ramp levels 0 to 127 that lie more than the stage-two threshold below the residue. The residue
window is set by the stage-one threshold and the ramp by the stage-two one, so their difference shifts the
window against the ramp. Past 3.25 mV (the ramp's 2.1 mV margin and one 1.148 mV level), the codes 128 k + 1
vanish. The sequencer counts levels 0 to 127 as the model does (design notes, *Fine count one ramp level
late*). With the sequencer-driven interface, whose top plates open about 2 ns before their bottom plates,
the transistors read 10 to 17 codes above the model at every scale and corner (``signoff sim`` channel,
circuits of commit d1adf15), the same at zero and three-quarter scale, so the two-point fit of the agreement
row takes it out as an offset (0 to 1 LSB left). The charge that a top-plate switch leaves as it opens
ahead of its bottom plate is not modelled beyond the top-plate charge above.

Parameters
----------

=======================  ==================================================================================
parameter                where it comes from
=======================  ==================================================================================
Ci, Cs, Cr               the MIM units of the integrator as netlisted (extracted where drawn), their
                         capacitance read from ngspice in the thresholds run, so with the sample's mismatch;
                         the extracted wiring between the summing node and vint is added to Ci
Cp                       the extracted wiring from the summing node to every other net (0 on the schematic)
gain curve               the OTA's DC gain at 0.7 V to 2.1 V in steps of 0.1 V, by the ota bench's servo
OTA offset               the summing node less vcm at the end of p2, thresholds run
thresholds               stage one (held vint less the parked ramp) and stage two (vint less the ramp) where
                         the decision flips, thresholds run
top-plate charge         vint held in p1 less vint at the end of p2, after a final-decision cycle
noise                    .noise of the OTA in p2 (at the summing node), the OTA holding vint into the
                         comparator and the comparator's preamplifier (at its second-stage output, referred
                         back by its gain), and the column (at the column line)
follower flicker         the follower's flicker density times f at the column, 100 Hz to 10 kHz
=======================  ==================================================================================

Every mismatch-dependent figure (offsets, thresholds, capacitors) comes from the one thresholds run of the
sample. The gain curve and the noise come from a separate deck with the same seed. ngspice draws mismatch in
the order of the deck's devices, so that deck's draw is not the same one. Over 8 samples at 85 C the least
gain moved by up to 15 % at ss_cold (5936 to 6928) and the noise total by under 0.5 %.

Noise
-----

Each term is input-referred at the column, counted from the cycle plan:

- kT/C of Cs and Cr, two events for each enabled capacitor in each cycle (Cr is enabled in 68 cycles, so its
  term is slightly above ``kT/(8 Cs)``);
- the OTA's noise at the summing node at the end of each p2, which moves vint by ``(Cs_on + Cr_on)/Ci`` times
  it;
- Ci's reset kT/C once, the OTA holding vint at the ramp crossing, and the comparator, all at vint;
- the column's own noise (bias and load, the pixel's follower and row select excluded), sampled once per Cs
  cycle.

vint-referred terms are divided by the gain ``32 Cs/Ci`` from the column to vint. Thermal noise of a device
is its total density less its flicker generators, integrated from 100 Hz to 10 GHz. The follower's flicker
through CDS, ``2 Nf (ln(wc T0) + gamma)`` with ``wc`` the column's bandwidth and ``T0`` 36 cycles, is pixel noise
and printed outside the row. ngspice's integrated noise of each device does not add up to the total
(design notes), so the bench integrates the spectra itself and fails when the devices do not add up to the
output spectrum within 2 %.

Convergence. At tt, schematic (the block deck of ``benches/model.py --corner tt`` with its band changed by hand,
run before the gain curve moved to a deck of its own, which moved the column term by 3 %), 40 points a decade from 10 Hz to 100 GHz against 10 a decade from 100 Hz to 10 GHz moved the OTA's
p2 noise from 122.3 to 125.7 uV, the hold and comparator terms by 0.4 %, the column by 0.1 % and the flicker
coefficient by 4e-9 relative, so the total input noise moves by under 1 uV of 97.5 uV.

Transfer and linearity
----------------------

``linearity`` finds every code's transition by bisection to below 0.001 LSB, checks on a grid of 1/16 LSB
that the code never falls, and takes DNL from adjacent code steps against the average width between the first
and last full code. The sweep runs from a zero difference to the signal at vrefn, with the reset at 1.4 V and
at 1.6 V, so the over-range up to 1.2 V is covered with the reset at vrefp, where the code saturates at 4095.
The bench prints the least zero-difference code and the least distance of the 1.0 V code from 4095 beside the
rows.

An ideal converter reads 192 at a zero difference and 3604 at 1.0 V with the reset at 1.4 V. Its regular codes
have a DNL of -0.02 and each coarse segment ends in a code 2.6 LSB wide, with no code missing.
