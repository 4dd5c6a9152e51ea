ff_mixer
========

The block is not drawn yet. This page holds the decisions that its schematic, benches and hand
analysis follow. The circuit and its ports are those of the architecture: two modified switching
quads A and B fed in parallel from one RF and one LO port, npn13G2 mirror tails, rppd degeneration
in one interdigitated array, cap_cmim coupling capacitors.

Quad polarity and operating point
---------------------------------

Quad B's collectors are crossed at the IF, so that its IF current is subtracted from quad A's.
Quad B is small and heavily degenerated, so it gives back only 13 % of A's fundamental, while its
IM3 per unit of fundamental is large enough to cancel A's. The choice comes from the study
``studies/quad_polarity.py`` (``doc/studies/quad_polarity.rst``), which searched B over both
polarities, I_B from 5 uA to 3.2 mA, R_EB from 0 to 600 ohm (up to 14 R_EA), Nx_B of 1 and 4, B's
LO share and B's coupling capacitor, and ran the candidates over every locked corner.

In phase no B of the search cancels A, because a lightly degenerated B carries IM3 of A's sign.
The one-quad model finds IM3 of the other sign only at 25 to 50 uA per node or under a weak LO at
1.6 mA per node or more, and the in-phase points built on these (B flipped) reached 15.3 dBm and
4.5 dB of cancellation at best. The in-phase reference of two equal quads (3.5 and 3.5 mA,
150 ohm) missed the return-loss margin at slow_hot and cancels nothing.

.. list-table::
   :header-rows: 1

   * - element
     - chosen
     - the paper
   * - quad A
     - four npn13G2 Nx = 4, R_EA 42 ohm rppd, C_A 20 pF, 5.5 mA
     - R_EA 75 ohm, 3 mA
   * - quad B
     - four npn13G2 Nx = 1, R_EB 330 ohm rppd, C_B 1.5 pF, 0.42 mA, collectors crossed
     - R_EB 120 ohm, 5 mA, in phase
   * - tails
     - npn13G2 outputs of one Nx = 1 reference at 0.21 mA (IREF, constant), Nx 10, 2 and 1 per
       node for A (12.8 units) and Nx 1 for B, 20 pF from the shared base to GND
     - current sources
   * - switch bases
     - V_B 1.13 V, LO 0.166 V peak per side on both quads
     - LO 0.166 V peak per side
   * - supply
     - 1.2 V
     - 2.2 V (the 1.2 V measurement used 3 and 3 mA)

The coupling capacitor of quad B sets the phase of B's IM3 at the tones' difference and sum
frequencies. With 20 pF the two quads' IM3 never lined up closer than about 20 degrees and the
cancellation stayed near 3 dB. 1.5 pF brings them into line. V_B sits at 1.13 V so that every
tail clears its knee at every corner, which the first cuts at 1.0 V did not.

The currents above are the design values. In the runs the tails delivered 2.69 mA per node of
quad A and 0.21 mA per node of quad B, and the supply current of the table includes the
reference. Figures of the chosen point from the study's corner runs (stage ``chosen_corners``,
two tones at -25 and -22 dBm, the lower IIP3 given, IIP3 in available power of each tone):

.. list-table::
   :header-rows: 1

   * - corner
     - gain 2.4 GHz (dB)
     - gain 5.8 GHz (dB)
     - IIP3 (dBm)
     - return loss 2.4 / 5.8 GHz (dB)
     - supply (mA)
   * - tt
     - 12.39
     - 12.39
     - 22.96
     - 28.4 / 31.3
     - 5.74
   * - slow_hot
     - 11.26
     - 11.25
     - 18.23
     - 22.0 / 22.4
     - 5.50
   * - fast_cold
     - 13.58
     - 13.58
     - 19.26
     - 23.6 / 24.8
     - 5.80
   * - hbt_slow_res_fast
     - 12.52
     - 12.51
     - 20.43
     - 28.4 / 31.3
     - 5.60
   * - hbt_fast_res_slow
     - 12.24
     - 12.24
     - 23.35
     - 26.3 / 27.8
     - 5.83

At tt the IIP3 referred to the RF pins is 23.4 dBm against 13.4 dBm for quad A alone (B's RF
path replaced by its impedance), so the cancellation adds 9.9 dB (stage ``cuts``). The null is
narrow: a 10 % change of I_B or of R_EB leaves 4.7 to 6.2 dB of cancellation and 17.7 to
19.2 dBm (stage ``sensitivity``), and 40 mismatch samples at tt gave 12.1 to 24.2 dBm (stage
``mc``), every one above the 0 dBm of the yield row but with a median only 4.1 dB over quad A
alone. The point meets the plan's selection rule, which asks for 6 dB at tt, but not the stricter
test of review case B1. The
figures are those of the schematic without the V_B replica and the LO coupling, which the
mixer's own schematic adds.

The voltage budget is judged on the tails' isothermal knee, the least V_CE at which the current
lies within 1 % of its value at 0.5 V with the kit's self-heating switched off, with at least
80 mV of margin, and on the switches' base-collector limit. Both hold at every corner (102 mV and
361 mV of margin). The same 1 % bound with self-heating measures the thermal slope of the tail's
own dissipation, not its knee. It is met in one row of ten and is printed beside it as unmet
(review case B2).
IREF is constant in this release, because a PTAT law at this current would reach 7 mA at 85 C.
R_E is rppd, whose g_m R_E stays within 0.2 % under the PTAT cell of the next release.

Planted faults
--------------

Doubling R_EA drops IIP3 furthest, to 8.1 dBm at fast_cold in the two-quad runs (8.7 dBm in the
model), which still passes the +5 dBm row. The degeneration fault therefore cannot fail this
design, and it stays in the fault list as a listed miss; the design is not changed to catch it.
Swapping the bias ratio gives -9 to -11 dBm at every corner and fails the row.

Two tone levels
---------------

The tone bench runs at every locked corner at two levels 3 dB apart. The lower IIP3 of the two
is reported, and a difference of more than 1 dB fails the run, because a cancelling mixer can
show a null at one level where fifth-order products offset the third-order residue. The
arithmetic is ``bout.measure.iip3_two_levels``. The mismatch samples are repeated at the lower
level outside CI.

IIP2 and the bias-tee choke
---------------------------

The bench's IF load is 470 ohm in parallel with a 10 uH choke, which shunts the IM2 product at
10 MHz (628 ohm) but barely the fundamentals at 110 and 120 MHz. The IM2 amplitude is scaled by
the magnitude of 1 + R/(j 2 pi f L), 1.249 for these values (1.93 dB), before IIP2 is computed
(``bout.measure.iip2`` with ``load_ohm`` and ``choke_h``).
