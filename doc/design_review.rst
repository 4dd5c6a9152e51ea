Design review
=============

This table follows the findings of the plan's design review. Each row names the case that failed
in the first plan, how the plan was changed, and the test or run of this project that covers the
fix. A row marked open names the step of the plan that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - R1
     - The base bias V_B sat above the supply at fast_cold (0.89 V of V_BE plus 0.35 V of tail
       headroom is 1.24 V), because IREF fed the V_B node.
     - high
     - IREF feeds the tail mirror's reference at about one V_BE. V_B comes from a replica fed from
       VCC through a resistor. The voltage budget takes the tail's compliance and the switch's
       base-collector limit from the models at every corner, with the IF swing.
     - Partly. The mirror test structures measure the compliance at every corner (0.20 to
       0.22 V for the degenerated 1:1 at 0.5 mA, 0.35 to 0.40 V for the 1:4 at 2 mA, where the
       kit's self-heating sets the slope) and hold the IREF pin under 1.0 V (0.78 to 0.88 V).
       The budget table of ``doc/studies/quad_polarity.rst`` (``bout.analysis.budget``) gives,
       for the chosen sizes at V_B = 1.13 V, at least 102 mV of tail V_CE over the isothermal knee
       and 361 mV under V_BC,max at every corner. The 1 % bound with self-heating holds in one row
       of ten and is reported unmet. The dc rows for the mixer come with its benches.
   * - R2
     - The supply-current figure missed the core current, which enters through the IF bias tees,
       or counted IREF twice.
     - high
     - One 1.2 V source feeds VCC, both bias tees and IREF, and ``dc.idd_ma`` is its current
       alone, averaged over whole LO periods.
     - ``dc.idd_ma`` of ``signoff/mixer.toml`` is the current of the bench's one 1.2 V source,
       which feeds VCC, both bias tees and IREF. ``tests/test_mixer_benches.py`` holds it at tt
       (5.94 mA) to a hand sum within 5 %: 5.62 mA of tails (27.5 units of 0.21 mA with a beta of
       997), 0.21 mA of reference and 0.20 mA of replica, 6.03 mA in all.
   * - R3
     - The rule that the floor lie 20 dB under IM3 voided runs where cancellation works best
       (IM3 88 dB under the fundamental at +14 dBm IIP3 and -30 dBm per tone).
     - high
     - The tone level is set so that the predicted IM3 lies 30 dB above the floor. Where IM3 is
       within 20 dB of the floor, a lower bound is reported. Only an off-bin tone or a window that
       is not whole voids a run.
     - ``tests/test_measure.py`` holds synthetic spectra with the IM3 product 19.5 dB and
       20.5 dB above the floor, reported as the bound and as measured, and
       ``tests/test_mixer_benches.py`` does the same through the tone bench. The mixer's tone bench
       takes its floor from the 10 MHz bins where only products of fifth order and above fall,
       which show the solver's error that the odd bins of a 200 ns window missed
       (``doc/studies/tone_window.rst``): tt at -45 dBm with reltol 1e-4 and a mismatch sample
       read before it settles report bounds in ``tests/cases/tone``. The bench's reltol is 1e-5,
       where the floor lies 33 dB under the IM3 at tt, and the long form
       (``doc/studies/tone_long_form.rst``, half the step and a tenth of the reltol, two levels
       10 dB apart, on the extracted netlist) agrees with it within 1 dB of IM3.
   * - R4
     - The extracted netlist dropped the wire and via resistance that adds 10 to 30 ohm to a
       75 ohm R_E, because signoff's pex keeps capacitance only and Magic's resistance extraction
       fails on cells with no MOS.
     - high
     - Extract with ``parasitics = "rc"`` where Magic serves, otherwise sign off on the own
       extractor's netlist, and hold the A and B paths equal within 1 % with a path check.
     - Partly. ``parasitics = "rc"`` failed on both quad test structures ("Magic wrote no
       resistor"), so every test structure is now signed off on the own extraction
       (``bout.extract.rc``, ``extracted = "build/extract/{cell}.spice"``), which holds the wire
       and via resistance from ``klayout.pex.RNetExtractor`` and the ITF capacitance model. The
       plain wires ``ts_wire_m1_l100`` and ``ts_wire_m3_l300`` hold it to the hand calculation
       (11.000 and 18.821 ohm against 11.000 and 18.825 ohm, 12.02 and 29.26 fF against 12.02 and
       29.27 fF) and to Magic (11.46 and 27.81 fF), in their rows and in ``tests/test_extract.py``.
       ``make check-paths`` holds matched paths within 1 % and prints the wiring share of R_E
       (2.3 % and 2.4 % on ``ts_degenerated_pair_re100``). The finding itself showed on the
       primitives: single vias at each resistor end gave 30 % of wiring on R_E, and the quad's A
       bus 0.52 and 1.34 mV of offset (Nx = 1 and 4), both mended in the layout. On the mixer
       ``make check-paths`` runs in CI (quad A's R_EA paths within 0.53 %, eight groups listed as
       misses), and every binding row was run on its own reduced R/C netlist of b50d349 and met;
       the gain there is 9.11 dB at worst against 11.26 dB on signoff's extraction, the wiring in
       series with R_EA taking 1.8 dB at tt. The mixer itself is still signed off on signoff's
       extraction (``doc/ff_mixer.rst``, Own R/C netlist).
   * - R5
     - A 100 uH choke with 470 ohm (213 ns) outlasted the 200 ns FFT window, so the settling of
       the IF DC split leaked into every bin.
     - medium
     - The choke is 10 uH (21 ns) and every transient starts from the operating point.
     - Every two-tone run prints its floor. The mixer's tone bench starts the chokes at the pins'
       mean current with the LO on, opens its 100 ns window after 130 ns and takes what is left of
       the chokes' decay out of it, which holds every studied corner and mismatch sample within
       0.21 dB of the IM3 read after 340 ns (``doc/studies/tone_window.rst``).
   * - R6
     - The CPU budget did not close: 55 tone runs at 3 CPU-minutes exceed the 60 minute limit of
       CI on two cores before any other bench.
     - high
     - Counts sized to about 64 CPU-minutes, one tone level per run in CI, 200 ns windows and
       40 CPU-seconds per extracted tone run as the target. Runs are shortened before counts.
     - ``make signoff`` prints the CPU time of each signoff run, and CI prints it. Every
       ``.spiceinit`` the project writes ends in ``set num_threads=1`` (``bout.spice``), which
       ``tests/test_spice.py`` reads back from a run. Every mixer bench prints the CPU of its
       ngspice process (``cpu_s``), and ``studies/cpu_count.py`` sums them by kind of run. The
       two-core ``.ci/run`` of commit 1d627b8 on a clean clone with an empty HOME (``taskset -c
       0,1``) ended green in 37.3 minutes; its ngspice runs took 57.6 CPU-minutes, a tone level 51
       CPU-seconds on signoff's extraction (ee4be41: 29.9 minutes, 40 CPU-seconds). On the own
       R/C netlist a level takes 90 to 98 CPU-seconds, over the budget (``doc/ff_mixer.rst``, CPU
       count and Own R/C netlist).
   * - R7
     - The planted IIP3 faults might not fail the row. Doubling R_EA can move quad A toward its
       own null, and with equal currents the bias swap changes nothing.
     - medium
     - The hand analysis computes IIP3 for each fault at every corner, the degeneration fault
       doubles the resistor that hurts most, and a fault the design cannot fail stays listed as a
       miss.
     - Partly. The hand analysis computes each fault at every corner (``bout.analysis.mixer``,
       stage ``model_faults`` of ``studies/quad_polarity.py``), and the study runs each on the
       two-quad netlist. Doubling R_EA drops IIP3 furthest, to 8.1 dBm at fast_cold, so the
       degeneration fault cannot fail the chosen design and stays a listed miss. The swapped bias
       ratio gives -9 to -11 dBm at every corner. The faults check of ``signoff run
       signoff/mixer.toml`` comes with the mixer's benches.

Second review
-------------

These cases were found later by reading the plan. Each held for the plan, and the mixer rules
that follow from them are written in ``doc/ff_mixer.rst``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - S1
     - Two quads whose fundamentals add cannot cancel their IM3. With the tail fixing the slow
       current and a 5 pF capacitor blocking the tones' difference current, the third-order term
       of one quad goes as -(1 + 2 g_m R_E) and keeps its sign for every R_E. Simulation showed
       the same without the block. One modified quad kept its IM3 phase between -137 and -177
       degrees in all 60 runs of ``doc/studies/quad_im3_sign.rst`` (25 to 300 ohm, 0.75 to 3 mA,
       0.1 to 0.35 V of LO, 5 pF and 1 uF).
     - high
     - Quad B's collectors are crossed. The ratios are chosen with both quads, the coupling
       capacitors and the sources in one model, and the gain is checked again.
     - Partly. The closed forms of both cases are in ``bout.analysis.pair.ce_im3_factor`` and
       ``ce_im3_coefficient`` with tests. The two-quad study ``doc/studies/quad_polarity.rst``
       chose B crossed, which cancels 9.9 dB at tt on the schematic netlist. The mixer's
       schematic that carries it is open, ``mixer:review:quad_b_crossed``. The 1 uF rows of
       ``doc/studies/quad_im3_sign.rst`` are not in steady state: the capacitor keeps its
       voltage from before the LO for the whole 220 ns run, so they describe a larger tail
       current (``bout.analysis.quad_model`` with ``held=True`` matches them).
   * - S2
     - IIP3 read at one tone level can pass on a null that exists only at that level. A true
       IIP3 of 0 dBm with a fifth-order part 80 % as large and opposite reads +7 dBm at -20 dBm
       per tone and about +2 dBm at -23 dBm.
     - high
     - Every corner is run at two levels 3 dB apart, the lower IIP3 is reported and a spread
       over 1 dB fails.
     - ``bout.measure.iip3_two_levels`` and its tests, which include this example and two
       bounds given in both orders. The
       degenerated pair's bench uses it, with a spread row at every corner. The mixer's tone
       bench runs two levels 3 dB apart at every corner and its project row
       ``iip3_level_spread`` fails a spread over 1 dB. The chosen point showed the case: 3.1 dB
       of spread at -31 and -34 dBm, so the levels were lowered to -37 and -40 dBm. The 40
       mismatch samples, which run at -40 dBm alone, ran again at -43 dBm
       (``doc/studies/monte_carlo.rst``). Ten spread over 1 dB at the bench's 2.5 ps step, and on
       the three widest the long form agreed within 0.8 dB, so the spread there is step error
       brought by the LO at the IF. The other seven ran in the long form at -40 dBm only.
   * - S3
     - The bench choke makes IIP2 read 1.9 dB high. At 10 MHz the 10 uH choke (628 ohm) shunts
       the 470 ohm load, so IM2 reads low while the fundamentals at 110 and 120 MHz barely
       change. A sample with a true 38.5 dBm reads 40.4 dBm and passes the 40 dBm row.
     - medium
     - The IM2 amplitude is scaled by the magnitude of 1 + R/(j 2 pi f L) before IIP2.
     - ``bout.measure.iip2`` and its tests, including the 38.5 dBm sample and the two
       fundamentals in both orders. The mixer's tone bench computes IIP2 that way
       (``benches/mixer_tone.py``).

Review of the quad-polarity change
----------------------------------

These are the cases of the review held on the changed plan, in which quad B's polarity is chosen
by a study. Each names the run or test of this project that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - A1
     - The selection rule built the crossed variant with its gain row unmet, although the
       in-phase cut met every row, and it leaned on the faults, which must never make a design
       weaker.
     - high
     - Points qualify by the binding rows, their margins and the yield, and by the cancellation
       test, which is the architecture. Where no cancelling point qualifies, both are reported
       side by side.
     - ``judge`` and ``rank`` in ``studies/quad_polarity.py`` with ``tests/test_quad_polarity.py``
       (a case just past each margin, both orders). The selection table of
       ``doc/studies/quad_polarity.rst`` runs seven points at every corner. The chosen crossed
       point qualifies with 2.3 dB of excess over the margins. The in-phase equal cut misses the
       return-loss margin at slow_hot by 0.98 dB and cancels 0.8 dB.
   * - A2
     - A bypass on the shared mirror base adds a slow pole. A 0.6 nF bypass at the 10 MHz
       difference has a 159 ns time constant and would stretch every tone run.
     - high
     - The hold is sized from two-quad runs at 10 MHz spacing, and its time constant enters the
       settling rule.
     - The tail-hold runs of the study, with the tones 10 MHz apart. Without a bypass the chosen
       point falls from 23 to 15.3 dBm, and 5 pF (3.2 kohm at 10 MHz) already restores it, so the
       base must be held at the RF and its harmonics, not at the difference frequency. The chosen 20 pF on the 124 ohm of the 0.21 mA
       reference is a 2.5 ns pole, so the 220 ns settling and the 420 ns run stand, and every
       corner run of the chosen point shows IM3 31 to 44 dB over the odd-bin floor.
   * - A3
     - The crossed variant trades gain for match as (1 - rho)/(1 + rho), and the search range
       R_EB <= R_EA excluded the first cut itself.
     - medium
     - Return loss at both frequencies joins the rule with 1 dB of margin, the study states rho,
       and R_EB is searched up to 10 R_EA.
     - The selection table gives rho for every crossed point (0.126 for the chosen one) and the
       return loss at every corner (22.0 dB at least for the chosen one). The map searched R_EB up
       to 420 ohm (10 R_EA) and the refinement to 600 ohm.
   * - A4
     - The 6 dB cancellation test was biased: cutting quad B's RF path raised the input
       impedance and gave quad A alone 1.6 dB more pin voltage.
     - medium
     - IIP3 is referred to the RF pins, and the cut path is replaced by its own impedance.
     - ``cut_row`` of the study replaces the other quad's path by a resistor with a capacitor or
       inductor equal to its impedance at 2.41 GHz, and compares IIP3 at the pins (stage
       ``cuts``).
   * - A5
     - IIP2 read through the 10 uH choke is 1.9 dB high.
     - low
     - Covered by case S3.
     - ``bout.measure.iip2`` with the choke correction and ``tests/test_measure.py``.


Review of the chosen operating point
------------------------------------

The point chosen by the quad-polarity study was read by one reviewer who had no part in it, from
the locked specification, the plan and a one-page summary of the choice (sizes, corner figures,
cancellation, sensitivity, Monte Carlo, faults, tail hold, budget), and worked by arithmetic. Nine
findings came back. The table gives each with what was done about it. None eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - finding and failing case
     - severity
     - proposed fix
     - state
   * - B1
     - The cancellation is not robust. A 10 % change of I_B or R_EB leaves 4.7 to 6.2 dB, the
       Monte Carlo median (17.5 dBm) is 4.1 dB over quad A alone and the worst sample 1.3 dB
       under it. A 9.9 dB gain in IIP3 is a 0.10 residual of IM3, which 8.5 degrees of added
       phase between the quads undoes.
     - high
     - Require 6 dB also at 10 % changes, at the Monte Carlo median, over 3 dB of LO and on the
       extracted netlist, search for a wider null, and otherwise take the plan's route for no
       qualifying point.
     - Open. The point meets the plan's rule (6 dB at tt), and every binding row holds under
       the changes and in all 40 samples. The stricter test is not met, and no search for a
       wider null has been run. The figures stand in ``doc/studies/quad_polarity.rst``.
   * - B2
     - The tails' 1 % bound with self-heating fails in 9 of 10 rows, so the plan's fallback
       applies as written, although resistive tails would move their current by -20 to +17 %
       over temperature.
     - medium
     - Keep the mirror tails, but define V_tail,min without self-heating with 0.08 V of margin
       at every corner, and add a row for the thermal slope.
     - Taken in ``doc/ff_mixer.rst``: the budget is judged on the isothermal knee (at least
       102 mV of margin), and the bound with self-heating is printed beside it as unmet.
   * - B3
     - The V_B replica fed from VCC moves V_B by 0.81 of any supply change, so a 5 % dip takes the
       tail V_CE at -40 C to its knee. The ss, -40 C crossing is not run.
     - medium
     - Run ss at -40 C with the real replica and state a VCC tolerance.
     - Taken. ``studies/crossings.py`` ran ss at -40 C on the mixer's schematic with the replica,
       at 1.2 V and 5 and 10 % under it (``doc/studies/crossings.rst``). The tails keep 0.252,
       0.202 and 0.151 V of V_CE, so the stated tolerance is 5 % under 1.2 V; at 10 % under it the
       tail headroom row misses while gain and IIP3 move by less than 0.1 dB.
   * - B4
     - Doubling R_EA lowers the gain by about 6.3 dB, below 8 dB at every corner, so the
       degeneration fault can fail the gain row although it cannot fail IIP3.
     - medium
     - Point the fault at the gain row as well.
     - Taken. ``signoff/mixer.toml`` holds the fault ``degeneration_doubled_gain`` on the gain
       row beside ``degeneration_doubled`` on the IIP3 row, both from one schematic patch
       (``signoff/faults/degeneration_doubled.patch``). The IIP3 entry stays as a listed miss in
       ``signoff/pending``.
   * - B5
     - The long form of the tone bench, with levels 10 dB apart, puts IM3 at -35 dBm only 13 dB
       over the odd-bin floor, so it reports a bound.
     - medium
     - Show a floor at least 17 dB lower in the long form first.
     - Taken. The long form's floor is the bench's, the bins of fifth order and above, and at its
       lower level the IM3 is measured, not bounded (``doc/studies/tone_long_form.rst``, on the
       extracted netlist).
   * - B6
     - The 20 pF bypass is oversized: 5 pF gave 23.2 dBm against 23.0 dBm.
     - low
     - Use 5 pF.
     - Open. ``studies/bypass.py`` ran the tone bench with 5 pF at every locked corner
       (``doc/studies/bypass.rst``): IIP3 moves by -0.26 to +0.57 dB against 20 pF, and the two
       levels agree within 0.08 dB. The noise bench has not run with 5 pF, and the tails carry
       74 % of the output noise, so 20 pF stays until it has.
   * - B7
     - The stated tail currents (5.5 and 0.42 mA) are not what was simulated (5.74 mA of supply
       at tt, 2.69 mA per node of quad A), and the cancellation is quoted at the pins while the
       corner table gives available power.
     - low
     - State the simulated currents and one basis.
     - Taken: ``doc/ff_mixer.rst`` gives the simulated supply per corner and names the basis of
       each IIP3.
   * - B8
     - A PTAT law in the next release reaches about 7 mA at 85 C.
     - low
     - Plan a partial-PTAT law or a lower I_A.
     - Open for the PTAT bandgap cell.
   * - B9
     - The LO bias network and the V_B decoupling add time constants, and the tails' thermal
       time constant after the LO start is not stated.
     - low
     - Size them under 22 ns or start from a saved LO-on state.
     - Taken in the schematic: the LO bias (2 kohm with 2 pF) is 4 ns, the V_B decoupling (5 pF
       on about 290 ohm) 1.5 ns, and the kit's thermal network of an npn13G2 (rth times cth) about
       5 ns at Nx = 1 and 4. The slowest pole is the chokes', which the block's output stretches to
       22 to 25 ns, and the tone bench takes what is left of it out of its window
       (``doc/ff_mixer.rst``).

Review of the drawn block
-------------------------

These cases were found on signoff's extraction of the drawn mixer.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - finding and failing case
     - severity
     - fix
     - covered by
   * - L1
     - The wiring takes the cancellation. On the layout of f3eb6c2 the tone bench reads 12.93 dBm at
       tt and -37 dBm per tone, 20.46 dBm with every wiring capacitor removed, and 11.46 dBm with
       quad A alone: 1.47 dB of cancellation against 7.70 dB on the schematic. Quad A's emitter
       nodes carry the largest share, and their wiring was neither small nor balanced (91.2 and
       105.4 fF), with 23.7 fF from quad A's N node to quad B's P node against 1.9 fF crossed the
       other way.
     - high
     - Parasitic symmetry as an own check (``make check-symmetry``) on signoff's extraction, and a
       layout whose tail buses cross at the axis and lie over their own units, whose quad A lines
       pass outside quad B, and whose R_E bands keep quad A's nodes from quad B's. Re-centring
       quad B on the drawn block follows in a later step.
     - Open. ``studies/wiring_share.py`` (``doc/studies/wiring_share.rst``) on the layout of
       01850ab: 14.12 dBm at tt and 13.27 dBm at slow_hot, 2.49 and 1.96 dB of cancellation against
       1.47 and 1.12 dB on f3eb6c2 (2.25 and 1.79 dB on c807e2e); the schematic keeps 7.70 and
       5.31 dB. Quad A's emitter nodes carry 73.6 and 74.3 fF, not the half of the old figures that
       was the aim, because each node keeps the collector stubs of its thirteen tail units and their
       bus along the 195 um tail row, which its single reference unit ties to one row; and the
       study's rows with that wiring kept at one half and one third read 15.25 and 15.68 dBm at tt,
       short of the 16.7 dBm that half the loss would give, so the rest falls to re-centring quad B
       on the drawn block. ``make check-symmetry`` passes with four listed misses, all from the
       quads' base buses and the LO's entry from the left (``doc/ff_mixer.rst``, Parasitic
       symmetry).
   * - L2
     - The wiring's resistance is in series with R_E, and signoff's extraction holds none of it. The
       own extractor's network of the layout of 01850ab put 12.0 to 15.5 ohm of wiring between a C_A
       plate and quad A's emitters, 29 to 38 % of R_EA's 41.15 ohm, with quad A's N node 6.56 % over
       its P node, and 19 to 24 ohm on R_EB's 329 ohm paths (1.39 % apart). With quad A's buses
       tapped at their centres, R_EA's paths carry 12.1 to 12.4 ohm of wiring, within 0.53 %. On the
       own R/C netlist of b50d349 every binding row is met at every corner and on the 40 samples, but
       the gain is 9.11 dB at slow_hot against 11.26 dB on signoff's extraction: at tt R_EA's wiring
       takes 1.8 dB and the RF pins' 0.6 dB.
     - high
     - ``make check-paths`` on the mixer, whose R_EB, base and tail groups over 1 % stand as listed
       misses with their figures; quad A's emitter buses tapped at their centres; every row run on the
       own netlist (``signoff run --only spec`` on a copy of the configuration). Signing off on the own
       netlist waits for the C_A plates' edge fringe and for a cheaper run, and the wiring is not yet
       folded into the hand analysis's R_E.
     - Open. ``doc/ff_mixer.rst``, Path resistance and Own R/C netlist.

