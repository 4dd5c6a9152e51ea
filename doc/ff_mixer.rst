ff_mixer
========

The block is not drawn yet. This page holds the rules that its schematic, benches and hand
analysis must follow, where a study or a review case has already settled them. The circuit and
its ports are those of the architecture (two modified switching quads A and B fed in parallel from
one RF and one LO port, npn13G2 tails, rppd or rsil degeneration in one interdigitated array).

Quad polarity
-------------

Quad B's collectors are crossed at the IF, so that its IF current is subtracted from quad A's.
The IM3 of one modified quad keeps one sign over every R_E, bias and coupling capacitor that was
tried (``doc/studies/quad_im3_sign.rst``, 60 runs from 25 to 300 ohm, 0.75 to 3 mA per emitter
node, 0.1 to 0.35 V of LO per side, 5 pF and 1 uF). Two quads whose fundamentals add therefore
add their IM3 too. With B crossed, the IM3 of the two quads cancels where their IM3 amplitudes are
equal, while their fundamentals subtract only in part, because the quad with the lower R_E and
current carries more IM3 for its fundamental. The ratios R_EB/R_EA and I_B/I_A are chosen with
both quads, the coupling capacitors and the 50 ohm sources in one model, and the conversion gain
is checked again with that choice. The 5 pF coupling capacitor blocks the tones' difference
current (3.2 kohm at 10 MHz). In the study ``studies/quad_im3_sign.py``, 30 pairs of runs at
equal R_E and bias put the IIP3 of one quad with 5 pF between 0.1 dB above and 10.3 dB below
that with 1 uF. Without the two pairs at 3 mA whose IIP3 is only a bound, the loss is 0.5 to
10.3 dB. It is greatest at 25 ohm at every bias, so the capacitor belongs to the model as well.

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
