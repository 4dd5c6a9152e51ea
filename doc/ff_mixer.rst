ff_mixer
========

The mixer is drawn as a schematic (``xschem/ff_mixer.sch``, written by ``xschem/ff_mixer_sch.py``)
and judged by ``signoff run signoff/mixer.toml`` on its netlist, ``netlists/ff_mixer.spice``, until
the layout exists. Two modified switching quads A and B are fed in parallel from one RF and one
LO port, their collectors joined at the IF outputs with B's crossed. The block contains npn13G2,
rppd and cap_cmim only.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - VCC, GND
     - 1.2 V supply and ground
   * - RFP, RFN
     - RF input, AC-coupled on chip
   * - LOP, LON
     - LO input, AC-coupled on chip, -8.1 dBm available from 50 ohm per side for 0.166 V peak
       per side at the switch bases
   * - IFP, IFN
     - IF outputs at the joined collectors, which need a DC path to VCC outside the block (2.7 to
       3.0 mA each)
   * - IREF
     - 0.21 mA into the tail mirror's reference, at 0.77 to 0.87 V over the corners

.. list-table::
   :header-rows: 1

   * - group
     - devices
   * - RF coupling
     - C_A 20 pF per side as four 5 pF cap_cmim, C_B 1.5 pF per side
   * - R_E array
     - rppd units of w = 2 um and l = 1 um (164.6 ohm): R_EA four in parallel (41.2 ohm),
       R_EB two in series (329 ohm), one dummy at each row end
   * - quad A
     - four npn13G2 Nx = 4
   * - quad B
     - four npn13G2 Nx = 1, collectors crossed at the IF
   * - tail mirror
     - one Nx = 1 reference on IREF, A's tails Nx 10, 2 and 1 per node, B's Nx 1 per node,
       20 pF (four 5 pF cap_cmim) from the mirror base to GND
   * - V_B replica
     - npn13G2 Nx = 1 diode over 1.7 kohm rppd, fed from VCC through 350 ohm rppd, 5 pF to GND;
       V_B is 1.13 V
   * - LO coupling
     - 2 pF per side, 2 kohm rppd from V_B to each base node
   * - IF filter
     - 0.5 pF from each IF output to GND

Results on the schematic
------------------------

``signoff run signoff/mixer.toml`` on the schematic netlist gave these figures, with the margin
to each binding row in brackets. The Monte Carlo yield at tt is 1.0 (40 of 40 samples at 0 dBm or
more). Every row stands open in ``signoff/pending`` until the layout exists, because signoff holds
a row open while its cell has no layout. The stretch IIP2 row reads 36.3 to 69.9 dBm over the 40
samples, five of them under 40 dBm, and the stretch noise row reads 15.0 dB.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - tt
     - slow_hot
     - fast_cold
     - hbt_slow_res_fast
     - hbt_fast_res_slow
   * - supply (mA) (at most 7)
     - 5.94 (+1.06)
     - 5.70 (+1.30)
     - 5.99 (+1.01)
     - 5.81 (+1.19)
     - 6.02 (+0.98)
   * - gain 2.4 GHz (dB) (at least 8)
     - 12.47 (+4.47)
     - 11.34 (+3.34)
     - 13.66 (+5.66)
     - 12.57 (+4.57)
     - 12.35 (+4.35)
   * - flatness (dB) (at most 3)
     - 0.02 (+2.98)
     - 0.03 (+2.97)
     - 0.01 (+2.99)
     - 0.03 (+2.97)
     - 0.01 (+2.99)
   * - IIP3 (dBm) (at least 5)
     - 21.17 (+16.17)
     - 17.93 (+12.93)
     - 26.08 (+21.08)
     - 20.19 (+15.19)
     - 21.42 (+16.42)
   * - return loss 2.4 GHz (dB) (at least 10)
     - 29.44 (+19.44)
     - 23.39 (+13.39)
     - 23.30 (+13.30)
     - 28.54 (+18.54)
     - 28.05 (+18.05)
   * - return loss 5.8 GHz (dB) (at least 10)
     - 34.67 (+24.67)
     - 24.01 (+14.01)
     - 24.47 (+14.47)
     - 32.27 (+22.27)
     - 31.03 (+21.03)

The project's own rows hold at every corner: the two tone levels agree within 0.09 dB, the IREF
pin sits at 0.77 to 0.87 V, the tails keep at least 0.273 V of V_CE, and the switches' V_BC and
V_CE stay under 0.124 V and 0.944 V.

Mismatch
--------

The yield row runs the tone bench at -40 dBm per tone on 40 fixed-seed mismatch samples at tt
and 1.2 V (ngspice seeds 1 to 40). Three stretch rows of ``signoff/mixer.toml`` print the IIP3
distribution of the same runs. In ``signoff run signoff/mixer.toml`` on the schematic every
sample reads at least 12.90 dBm (seed 30), the mean is 18.86 dBm and the mean less three sigma
11.43 dBm, so sigma is 2.47 dB. No sample lies under +5 dBm, and the yield is 1.0.

``studies/monte_carlo.py`` ran the same seeds again (``doc/studies/monte_carlo.rst``), which
reproduces signoff's figures, and added each sample's ratios. The kit's 10 % area sigma on every
npn13G2 moves I_B/I_A by up to 34 % on one side, because quad B's tail is a single Nx = 1 device
against a single Nx = 1 reference, while R_EB/R_EA moves by 2.2 % at most. Four of the six
lowest samples have the current ratio moved by more than 25 % on one side.

The same study found that a sample's figure can read low. Mismatch unbalances the quads, so the
LO reaches the IF output at up to 13 dB over the IF fundamental, and the 2.5 ps step's error on
that component falls on the product bins, where the odd-bin floor does not show it. The long form
(1.25 ps, reltol 1e-5) on all 40 samples at -40 dBm reads -0.2 to +6.3 dB from the bench, with a
mean of 19.54 dBm, a sigma of 3.23 dB and the same worst sample (seed 30, 13.07 dBm), so the low
end that the yield row judges reads alike. On the three samples whose two levels disagreed most
at 2.5 ps (up to 4.5 dB), the long form's two levels agreed within 0.8 dB. A 5 ps step, tried to
halve the samples' CPU time, read up to 16.8 dB low, so the samples keep 2.5 ps. IIP2 reads the
same in both forms (36.3 dBm at worst).

Noise
-----

The noise bench (``doc/mixer_noise.rst``) gives a DSB noise figure of 15.0 dB at tt in
``signoff run signoff/mixer.toml``, under the 18 dB stretch row. ``studies/noise_contributors.py``
(``doc/studies/noise_contributors.rst``) puts 74 % of the IF output noise on the tail devices,
18 % on quad A, 9 % on R_E and about 3 % each on the loads, the source and quad B.

Corner crossings and supply
---------------------------

The specification allows the corners to cross. ``studies/crossings.py`` ran the four benches once
on the schematic netlist at slow and cold (wcs, -40 C), fast and hot (bcs, 85 C), and with the
transistors and the resistors on opposite sides at -40 C and at 85 C, all at 1.2 V
(``doc/studies/crossings.rst``). No row misses at any crossing. The least margins are the tails'
V_CE at slow and cold (0.252 V against 0.19 V), the IIP3 at hbt_slow_res_fast at 85 C
(17.4 dBm) and the gain at slow and cold (11.9 dB).

The V_B replica is fed from VCC, so V_B follows the supply and the tails lose headroom when it
sags. The same study ran slow and cold again at 1.14 V and 1.08 V. Gain, IIP3, match and supply
current move by less than 0.1 dB or 0.1 mA, but the tails' least V_CE falls to 0.202 V and 0.151 V.
At this crossing, the worst for the tails' headroom, the block therefore holds every row down to
5 % under 1.2 V, and at 10 % under it the tails reach their knee although the RF figures still
hold. The other corners were not run at a low supply.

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

The schematic faults of ``signoff/mixer.toml`` are patches of ``xschem/ff_mixer_sch.py``, whose
build redraws the schematic and its netlist. Signoff then runs the named row at every corner on
the planted copy.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - row
     - result
   * - ``degeneration_doubled``
     - two of the four R_EA units on each side tied to GND
     - IIP3
     - 8.64 to 9.84 dBm, not caught (listed miss)
   * - ``degeneration_doubled_gain``
     - the same patch
     - gain
     - 6.09 to 8.02 dB, caught at four corners
   * - ``bias_ratio_swapped``
     - the tails of quads A and B trade collectors
     - IIP3
     - -10.09 to -9.05 dBm, caught at every corner

The figures come from the planted runs of ``signoff run signoff/mixer.toml`` on the schematic.
Doubling R_EA lowers IIP3 by about 12 dB but leaves it over the +5 dBm
row, so the degeneration fault cannot fail this design on IIP3. It stands in ``signoff/pending``
and the design is not changed to catch it. The same patch costs about 6 dB of gain and fails the
gain row (review case B4). The layout halves of both faults wait for the layout.

Tone bench
----------

The tone bench (``benches/mixer_tone.sp``, run by ``benches/mixer_tone_run.py`` and measured by
``benches/mixer_tone.py``) runs two tones at -37 and -40 dBm per tone at each corner. The lower
IIP3 of the two levels is reported, and the project row ``iip3_level_spread`` fails a spread over
1 dB, because a cancelling mixer can show a null at one level where fifth-order products offset
the third-order residue. The chosen point shows exactly that. At -22 and -25 dBm, where the study
ran, and at -31 and -34 dBm its two levels differed by up to 3.1 dB at one corner, so the levels
were lowered as far as the hand-analysis rule (IM3 30 dB over the odd-bin floor) allows. A
mismatch sample runs the lower level alone, because it only feeds the yield and IIP2 rows.

Three numerical settings are fixed by the long form (``doc/studies/tone_long_form.rst``), which
runs the bench's deck with a 1.25 ps step and reltol = 1e-5 at tt and fast_cold. It puts IIP3 at
21.18 dBm at both -37 and -47 dBm at tt and at 26.09 dBm at fast_cold, and the bench's 2.5 ps
reads IM3 within 0.17 dB of it at both corners:

- With ngspice's default reltol and a 5 ps step, IM3 at tt lay 1.9 dB from the long form's. The
  deck sets reltol = 1e-4.
- At fast_cold, where the null is deepest, a 5 ps step left IM3 10 dB over the long form's, and the
  two levels 4.7 dB apart. With 2.5 ps they agree within 1 dB, so the step is 2.5 ps.
- After ten time constants of the chokes (220 ns), the decay of the IF step that the LO start
  leaves in a mismatch sample lay 20 dB over the IM3 at the lower level, and three samples read
  as bounds under 0 dBm. The window opens after twenty time constants (440 ns), where the odd-bin
  floor lies 140 to 165 dB under the fundamental. 330 ns left it 25 dB under the IM3.
- In a mismatch sample the LO reaches the IF output, and 2.5 ps reads IIP3 up to 6.3 dB low
  against the long form, with no sign in the odd-bin floor (see Mismatch). The samples keep
  2.5 ps, because the long form would more than double their CPU time and the worst sample reads
  within 0.2 dB of it.

Each tone run is therefore 640 ns, over the plan's 420 ns, and the count below replaces the
plan's with the figures of one ``.ci/run`` of commit 5c6f502 on a clean clone, held to two cores
(``taskset -c 0,1``). It took 47.2 minutes. ``make test`` starts the mixer's signoff run at once,
beside the chain of drawing, pytest, the own checks and the primitives' signoff run, because the
mixer has no layout yet. The times per run are ngspice's analysis times, which include waiting
for a core while the chain runs beside, so their sum exceeds signoff's CPU count.

.. list-table::
   :header-rows: 1

   * - work in CI
     - runs
     - time each
     - total
   * - tone at two levels, corners
     - 5
     - 177 to 250 s
     - 18.3 min
   * - tone at one level, mismatch samples
     - 40
     - 58 to 85 s
     - 40.3 min
   * - gain, 2.4 and 5.8 GHz
     - 5
     - 38 to 69 s
     - 4.3 min
   * - dc and match
     - 10
     - 14 to 18 s (dc), under 0.2 s (match)
     - 1.3 min
   * - noise at tt
     - 1
     - 91 s
     - 1.5 min
   * - tone under the two IIP3 faults
     - 10
     - 111 to 155 s
     - 22.0 min
   * - gain under the degeneration fault
     - 5
     - 29 to 37 s
     - 2.6 min
   * - the mixer's signoff run
     -
     -
     - 80 min of user CPU, 46.8 min of wall time
   * - the chain beside it (pytest 6.3 min of wall time beside the mixer, own checks, the
       primitives' signoff run with 3.3 min of user CPU)
     -
     -
     - about 13 min of wall time

IIP2 and the bias-tee choke
---------------------------

The bench's IF load is 470 ohm in parallel with a 10 uH choke, which shunts the IM2 product at
10 MHz (628 ohm) but barely the fundamentals at 110 and 120 MHz. The IM2 amplitude is scaled by
the magnitude of 1 + R/(j 2 pi f L), 1.249 for these values (1.93 dB), before IIP2 is computed
(``bout.measure.iip2`` with ``load_ohm`` and ``choke_h``).
