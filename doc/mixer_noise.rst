Noise bench
===========

The noise bench (``benches/mixer_noise.py``) gives the double-sideband noise figure of ff_mixer at
2.4 GHz for the stretch row ``noise.nf_dsb_db`` (at most 18 dB at tt). It is a signoff command
bench. It runs the bench circuit of the tone bench (470 ohm loads with 10 uH chokes and 0.2 pF per
IF output, IREF 0.21 mA, LO 2.3 GHz from 50 ohm per side at alo = 0.1765, RF from 50 ohm per side)
in a transient with gaussian noise sources, because ngspice 45 has no device noise in a transient.

Method
------

The bench runs an operating point of the plain netlist, then writes an instrumented copy of the
netlist in ``$SIGNOFF_DIR`` and runs one transient with every noise source and two RF tones. Each
noise term is driven by its own ``trrandom`` gaussian source with a step of 20 ps. Every element of
the cell must be one of the kinds below. Any other element, a missing ``Nx``, ``w`` or ``l``, or a
device without an operating point stops the run.

.. list-table::
   :header-rows: 1

   * - element
     - noise
   * - rppd
     - 4kT/R in parallel, with R the r3_cmc instance's ``r_dc`` at the operating point
   * - R (extracted wiring)
     - 4kT/R in parallel
   * - C, cap_cmim
     - none
   * - npn13G2, collector
     - 2q|i_C(t)| in parallel from collector to emitter, with i_C(t) read from a 0 V source in
       series with the collector, so that the shot noise of a switching device follows its
       current over the LO period
   * - npn13G2, base
     - 2q|i_C(t)|/beta from base to emitter, with beta = I_C/I_B at the operating point
   * - npn13G2, rbx + rbi
     - 4kT(rbx + 1/gx) in series with the base, with rbx from the kit's model card and gx (the
       rbi conductance, which includes the base charge q_b) from the operating point
   * - npn13G2, re
     - 4kT re in series with the emitter, from the kit's model card
   * - bench
     - the RF source resistors at T0 = 290 K, the loads and the LO ports' 50 ohm at the run's
       temperature

The shot sources are placed between the device terminals, not between the internal nodes. To keep
the device's feedback through its emitter resistance, the emitter series source also carries
re (i_nc + i_nb) and the base series source -(rbx + 1/gx) i_nb, the drops that the internal
sources make across the device's resistances. Without the emitter term the collector shot noise of
a quad A device reads 2.7 dB high (1 + g_m re).

rbx and re are read from ``sg13g2_hbt_mod.lib`` for the instance's Nx and the corner's
``vbic_rbx`` and ``vbic_re`` factors, and scaled with the model's xrb and xre to the run's
temperature. The base shot noise takes the collector current over beta, because the base terminal
current of a quad A device carries 20 to 30 times its DC base current as charging current of the
junction capacitances at the LO.

A gaussian ``trrandom`` source of rms A per sample and step T has the one-sided density
2 A^2 T (``bout/measure/noise.py``). It holds each sample, so its density falls as sinc^2(f T), by
0.28 dB at 3 x LO + IF (7 GHz) and by 0.07 dB at the LO. ``trnoise`` is not used, because its white
part is seeded from the process number in ngspice 45 and does not repeat under any seed.

The noise figure is

   F = N_out / (4kT_0 R_S (G_USB^2 + G_LSB^2))

with N_out the mean density of the differential IF output over 50 to 150 MHz, R_S = 100 ohm
differential, and the voltage gains from the source's open-circuit voltage to the IF output at
2.405 GHz (105 MHz IF) and 2.205 GHz (95 MHz IF). The gains come from two tones of 2 mV
open-circuit peak in the noise run itself, 50 dB over the noise in their bins. The tone bins and
the bins of their third-order products (85 and 115 MHz) are left out of the band. The source's
noise at the sidebands of the LO's harmonics (6.9 GHz and up) counts as added noise.

The run settles for 220 ns, ten time constants of the chokes, before an 800 ns window, and the
sources start 20 ns before the window. They post no breakpoints before they start, so the settling
costs about a quarter as much per nanosecond as the window. The window holds 77 bins of 1.25 MHz,
which puts one standard deviation of the mean density at 0.47 dB.

Seed
----

ngspice 45 keeps the first ``.option seed`` that it reads and warns of any later one ("Multiple
'option seed'"). Signoff's header sets its own seed (1 at a corner), so the bench writes
``.option seed=11`` (``SEED``) ahead of the header's include, and the draw is the same whatever
seed the header sets. The warning stays in ``noise.log`` and is expected. Because the same seed
would also replace a mismatch sample's, the bench refuses to run when ``SIGNOFF_SEED`` is set. The
order is checked in ``tests/test_noise.py`` (``test_first_seed_wins``), and
``test_two_runs_give_the_same_figure`` runs a 200 ns window of the bench twice from headers with
seeds 1 and 5 and requires every printed figure to agree.

Printed figures
---------------

.. list-table::
   :header-rows: 1

   * - name
     - meaning
   * - ``nf_dsb_db``
     - DSB noise figure, in dB
   * - ``nf_ok``
     - 1 when ``nf_dsb_db`` is at most 18 dB
   * - ``out_density_nv``
     - IF output density over the band, in nV/sqrt(Hz)
   * - ``source_share_nv``
     - the source's share of it through both sidebands, in nV/sqrt(Hz)
   * - ``gain_usb_db``, ``gain_lsb_db``
     - voltage gain at 2.405 and 2.205 GHz, in dB
   * - ``band_bins``, ``spread_db``
     - bins in the band, and one standard deviation of their mean, in dB
   * - ``analysis_s``
     - ngspice's analysis time over the operating point and the noise run, in s

ngspice's "Total analysis time" accumulates over the analyses of one session, so the last figure
of each session's log is taken and the two sessions are added. The bench exits non-zero on any
ngspice error, a missing input, an unread netlist line or a failed measurement.

Results at tt
-------------

``python3 benches/mixer_noise.py`` was run with ``SIGNOFF_NETLIST=netlists/ff_mixer.spice``,
``SIGNOFF_HEADER`` a tt header in signoff's form (``.option seed=1``, 27 C, 1.2 V) and
``SIGNOFF_DIR`` an empty folder, under ``taskset -c 2,3``. It exited 0 with the figures below.

.. list-table::
   :header-rows: 1

   * - figure
     - value
   * - DSB noise figure (at most 18 dB)
     - 15.00 dB
   * - IF output density
     - 22.02 nV/sqrt(Hz)
   * - source's share of it
     - 3.92 nV/sqrt(Hz)
   * - gain at 2.405 GHz / 2.205 GHz
     - 6.81 / 6.80 dB
   * - bins / spread
     - 77 / 0.47 dB
   * - ngspice analysis time
     - 109 s (112 s of CPU for the whole command)

Contributors
------------

``python3 studies/noise_contributors.py --jobs 2`` runs the same deck outside CI once per group with
only that group's sources present, once with every source and once with none, each over the full
window in its own folder under ``build/studies/noise_contributors/``. It writes
``doc/studies/noise_contributors.rst``. At tt on the schematic its full run gave the bench's
figures to the digit, and the groups gave the shares below (one standard deviation of a share is
11 % of its value).

.. list-table::
   :header-rows: 1

   * - group
     - instances
     - share of the full run
   * - tails
     - the tail devices and the mirror's reference (XT*, XQR)
     - 74 %
   * - quad_a
     - quad A (XQA*)
     - 18 %
   * - r_e
     - R_EA and R_EB (XRA*, XRB*)
     - 8.8 %
   * - loads
     - the bench's 470 ohm per side
     - 2.9 %
   * - source
     - the RF source's 50 ohm per side
     - 2.9 %
   * - quad_b
     - quad B (XQB*)
     - 2.6 %
   * - lo_bias
     - the V_B replica, the 2 kohm base feeds and the LO ports' 50 ohm
     - 0.0003 %
   * - other
     - any other element, such as extracted wiring resistance (none in the schematic)
     -

The groups sum to 109.5 % of the full run (+0.39 dB). One standard deviation of that ratio is
0.57 dB, so the sum agrees with the full run, as it must for independent groups. The run without
sources lies 75 dB under the full run.

Not modelled
------------

Not modelled are flicker noise (rppd and VBIC, both more than 30 dB under the white noise at
50 MHz), the noise of rcx, rci, rs and rbp, the 55 mohm series resistance of cap_cmim, avalanche
multiplication noise, excess phase and the correlation between base and collector shot noise, the
modulation of rbi by the base charge over the LO period (gx is taken at the operating point), and
the devices' self-heating in the noise temperature. The bench's IREF source and supply are
noiseless.

One-point comparison
--------------------

``tests/test_noise.py::test_one_point_against_noise_analysis`` biases one npn13G2 of Nx = 4 at
2.64 mA with an R_EA of four rppd units, a 50 ohm base resistor and a 200 ohm load
(``tests/cases/noise/one_point.spice``), and compares the output density of a 2 us transient
(201 bins, 50 to 150 MHz) with ``.noise`` over the same band. ``.noise`` gave 28.24e-18 V^2/Hz.
The transient lies 0.16 dB under it, and the device's sources alone lie 0.23 dB under the
device's ``.noise`` terms (ic, ib, rb, rbi, re). The bound is 1.5 dB, so a source off by a
factor of 2 fails it. In ngspice 45 the VBIC's rbp term appears between the emitter nodes and
makes 5.8 % of the ``.noise`` total. The bench leaves it out.
