ff_mixer
========

Two modified switching quads A and B are fed in parallel from one RF and one LO port, their
collectors joined at the IF outputs with B's crossed. The schematic is ``xschem/ff_mixer.sch``
(written by ``xschem/ff_mixer_sch.py``), and the layout is drawn from the project's primitives by
``bout/blocks/ff_mixer.py``. ``signoff run signoff/mixer.toml`` signs the block off on the netlist that
signoff extracts from the layout, which holds the wiring capacitance and no wire resistance. The block
contains npn13G2, rppd and cap_cmim only.

.. list-table::
   :header-rows: 1

   * - port
     - function
   * - VCC, GND
     - 1.2 V supply and ground
   * - RFP, RFN
     - RF input, AC-coupled on chip. Near the input 1 dB compression point the IF swing takes the
       switches' V_CE over the npn13G2's 1.6 V rating, so the input must stay well under it.
   * - LOP, LON
     - LO input, AC-coupled on chip, -11.1 dBm available per side from 50 ohm (-8.1 dBm from the
       100 ohm differential source as a whole) for 0.166 V peak per side at the switch bases
   * - IFP, IFN
     - IF outputs at the joined collectors. Each needs a DC feed from VCC that drops almost nothing
       at its 2.7 to 3.0 mA, such as a bias-tee choke beside the 470 ohm load. A 470 ohm load as the
       only DC path would drop more than the supply, and the block does not work.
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
     - one Nx = 1 reference on IREF, thirteen Nx = 1 tails per node of quad A and one per node of
       quad B, 20 pF (four 5 pF cap_cmim) from the mirror base to GND
   * - V_B replica
     - npn13G2 Nx = 1 diode over 1.7 kohm rppd with a dummy at each end, fed from VCC through
       350 ohm rppd, 5 pF to GND; V_B is 1.13 V
   * - LO coupling
     - 2 pF per side, 2 kohm rppd from V_B to each base node, with a dummy at each end
   * - IF filter
     - 0.5 pF from each IF output to GND

Layout
------

.. image:: ff_mixer.png
   :width: 100%

The layout (``bout/blocks/ff_mixer.py``, drawn by ``layout/ff_mixer.py``) is 336 um by 310 um,
104 123 um2 in signoff's area figure against the 0.14 mm2 stretch row. Every active device comes from
a primitive, and the picture above (``make picture``, ``doc/layout_png.py``) shows the drawing layers
of the layout of commit 01850ab.

Every differential path is symmetric about the vertical axis, P on the left and N on the right.
The RF pair enters at the bottom edge and reaches the two C_A blocks after 9 um, because every um of
a shielded run puts about 0.3 fF per line on the pins. Each C_A block is a 2 x 2 array of 5 pF cmim
units on one Metal5 sheet (XAP, XAN) under one TopMetal1 sheet (RFP, RFN). Above the blocks the tail
mirror spans the middle in one guard ring, then come the R_E array, quad B and quad A, each quad in
its own ring, and the IF pair leaves quad A's collector plates for the top edge as a shielded run
with C_I beside it. The LO pair comes in from the left edge to C_L, stacked left of the quads. The V_B
replica, its feed and C_V sit at the lower left, the LO bias pair under C_L, and C_H at the upper
right.

.. list-table::
   :header-rows: 1

   * - part
     - primitive, sizes
     - placement
   * - quad A, quad B
     - ``hbt_quad`` Nx 4 and Nx 1, rows Q1 Q3 Q4 Q2
     - on the axis, B mirrored so that both quads' IFP plate lies on the left; B's crossed
       collectors then need no crossing of wires
   * - R_E array
     - ``resistor_array`` rppd 2 um by 1 um, row AFCBACCAECGA with a dummy at each end
     - on the axis; A and C are R_EA's P and N units, B and E the P chain of R_EB, F and G the N
       chain, each group mirrored in pairs so that P and N share one centroid
   * - tail mirror
     - ``current_mirror`` of 29 Nx 1 units, row NPNPNPNPPNPNPSRTNPNPNNPNPNPNP, P and N buses crossed
     - on the axis; R the reference, S and T the tails of quad B, P and N thirteen tails of quad A
       per node, P, N and R on one centroid and every unit the mirror image of its partner
   * - V_B replica
     - ``current_mirror`` of one diode-connected Nx 1 unit over its 12.85 um rppd and two dummies
     - lower left, in its own ring
   * - LO bias
     - ``resistor_array`` rppd 2 um by 15.16 um, row AB with a dummy at each end
     - under C_L
   * - rings
     - ``guard_ring`` 0.6 um wide, 1 um clear
     - around each quad and each mirror, all on GND
   * - RF, LO, IF pairs
     - ``shielded_route`` on Metal3, 1 um lines and gaps, planes on Metal2 and Metal4
     - RF 9 um, LO 98 um, IF 85 um

Each quad's emitter buses are tapped on Metal4 either side of the axis, quad B's at 1.25 um and
quad A's at 5.6 um. Quad A's lines step out on Metal5 between the two quads' rings to 17.4 um and pass
quad B outside its ring, clear of its emitter and LO buses. All four run down over the array's upper
bands, where each lands on its own band, and end on the tail mirror's output buses. Each output bus
of the mirror lies over its own units only, so quad B's two are one unit long. Quad A's two swap
levels at the reference: P's units left of the axis reach the lower level and those right of it the
upper, N's the other way round, and P crosses over on Metal3 where N jogs on Metal2, so that the two
buses are mirror images but for the crossing. The array's bands are ordered so that no band of quad
A's emitter or C_A nodes lies beside one of quad B's, with R_EA's emitter bands nearest the row, and
an empty band level lies between R_EA's P and N bands on both sides of the row, because each pair
carries the RF in opposite senses. Each unit's Metal1 lane is as wide as its pitch allows (2.75 um)
over its pad and its band and 1 um wide between them, where it passes under other nets' bands; each
lane of R_EA carries a quarter of its side's 2.7 mA. R_EB's
emitter bands stop at their own unit and the tap rather than running the whole row; the P chain's
upper unit sits nearer the axis than the N chain's, which with quad B's P line drawn 1.1 um wide
against 1.5 um balances quad B's P node, whose outer-pair emitter bus in ``hbt_quad`` is the longer.
Where a quad A line lies beyond the end of its band, as with two R_EA units a side, it reaches in to
the band on Metal4.
R_EA's lower bands reach their C_A block on a 4 um Metal5 line, and
R_EB's cross to C_B on Metal5. The LO bases leave both quads at their left end and meet on Metal2
(BP) and Metal3 (BN) outside the rings. Ground is a TopMetal2 rail over the tail mirror's emitter bar,
stitched to it every 6 um so that every tail's emitter sits at one potential, with the GND pin at the
left edge. The rail reaches the RF pair's planes down the channel, the replica's ring, C_V, the LO
bias pair's dummies, C_H and the LO pair's shields, and the quads' rings meet the array's dummy
bands and the tail ring on Metal1.

``make check-centroid`` finds each quad's pairs, the P and N units of R_EA and of R_EB and the tail
mirror's P, N and reference units on one centroid, and every R_E and tail unit, the quads' outer and
inner pairs and the C_A, C_B and C_I caps mirrored about the axis within one grid step. ``make
check-rings`` finds every npn13G2 of the layout inside a closed GND ring, each quad's and mirror's
devices inside the ring that names them, and every RF, LO and IF line shielded.
``make check-rules`` finds no LU.b or wide-line spacing marker.

Three changes of the schematic follow from the primitives. The tails are thirteen Nx 1 units per node
of quad A in place of Nx 10, 2 and 1, because ``current_mirror`` repeats one unit. Signoff's
extraction would split the drawn Nx 10 and Nx 2 devices into parallel Nx 1 devices anyway, so only the
units keep the extracted netlist and the drawing alike. The unit tails give 13 units of current
against the 12.8 of Nx 10, 2 and 1. The V_B replica and the LO bias pair are arrays with a dummy at
each end, tied to GND, which the schematic now holds (RD3 to RD6).

Wiring and the cancellation
---------------------------

The drawn block keeps less of the cancellation than the schematic. ``studies/wiring_share.py``
(``doc/studies/wiring_share.rst``) runs the tone bench on signoff's extraction with groups of wiring
capacitors removed and with each quad alone, at tt and slow_hot. The figures below are at -37 dBm per
tone, where the IM3 stands furthest over the bench's floor.

.. list-table::
   :header-rows: 1

   * - IIP3 (dBm), tt / slow_hot
     - layout of f3eb6c2
     - layout of c807e2e
     - layout of 01850ab
   * - as extracted
     - 12.93 / 12.29
     - 13.80 / 13.03
     - 14.12 / 13.27
   * - every wiring capacitor removed
     - 20.46 / 17.53
     - 20.46 / 17.53
     - 20.46 / 17.53
   * - quad A's emitter nodes' wiring removed
     - 16.11 / 14.61
     - 16.45 / 14.94
     - 16.71 / 15.10
   * - quad A alone
     - 11.46 / 11.17
     - 11.55 / 11.24
     - 11.63 / 11.31
   * - cancellation, both quads against quad A alone (dB)
     - 1.47 / 1.12
     - 2.25 / 1.79
     - 2.49 / 1.96

The schematic gives 20.46 and 17.53 dBm and a cancellation of 7.70 and 5.31 dB, and without its wiring
capacitors the extracted netlist reads the same within 0.01 dB. Quad A alone loses only 1.3 dB to the
wiring, so what the wiring takes is the cancellation, which rests on quad B's IM3 matching quad A's
in phase and size.

The layouts of c807e2e and 01850ab win back 0.87 and 1.19 dB at tt of the 7.52 dB that the wiring
took, not the half that was the aim. Their emitter nodes carry less and matched wiring capacitance
(extracted, fF):

.. list-table::
   :header-rows: 1

   * - nets
     - f3eb6c2, P / N
     - c807e2e, P / N
     - 01850ab, P / N
   * - quad A's emitter nodes (eap, ean), total
     - 91.2 / 105.4
     - 79.4 / 80.3
     - 73.6 / 74.3
   * - quad B's emitter nodes (ebp, ebn), total
     - 70.9 / 59.2
     - 23.1 / 22.1
     - 21.1 / 20.2
   * - eap to ean
     - 26.1
     - 16.9
     - 12.2
   * - quad A's to quad B's, crossed (eap-ebn / ean-ebp)
     - 1.9 / 23.7
     - 2.1 / 2.5
     - 1.6 / 1.6
   * - C_A sheets (xap, xan), total
     - 157.8 / 166.8
     - 164.5 / 166.3
     - 155.3 / 157.7
   * - xap to xan
     - 3.3
     - 7.9
     - 2.5

Quad B's emitter buses, which ran the whole tail row beside quad A's, now lie over their own units.
In c807e2e the C_A bands lay side by side under the R_E row, which doubled the coupling from xap to
xan; 01850ab puts an empty level between them and between R_EA's emitter bands, and narrows the
array's lanes where they pass under other bands.

Quad A's emitter nodes cannot shrink much further in this floorplan: each keeps the collector stubs of
its thirteen tail units and their bus along the 195 um row, and the single reference unit, which
must sit on the units' centroid, ties them to that row. Nor would a drawing with much less wiring on
them win back half of the loss, which needs 16.7 dBm at tt: the study's rows that keep every wiring
capacitor of eap and ean at one half and one third of its value read 15.25 and 15.68 dBm at tt (14.11
and 14.42 dBm at slow_hot) on the layout of 01850ab. Re-centring quad B on the drawn block, rather
than on the schematic, is the next step.

Parasitic symmetry
------------------

``make check-symmetry`` holds the wiring capacitance of the mixer's differential pairs to the limits
of the intent (``README.md``, own checks). On the layout of 01850ab every pair's totals agree (quad B's
emitter nodes closest to their limit, 21.08 and 20.21 fF against 1.00 fF allowed) and the
differential couplings between the two quads' emitter pairs and to the other quad's C sheets are
-1.09, +0.56 and +0.21 fF against the 2 fF limit. Four findings stand as listed misses, each printed
by every run with its figure, and each fails the check if it grows:

.. list-table::
   :header-rows: 1

   * - finding
     - figure (fF)
     - limit (fF)
     - cause
   * - bases, P and N totals
     - 54.23 / 52.54
     - 1.63 apart
     - BP carries 2.0 fF more coupling to the emitter nodes than BN
   * - quad A's emitters to the bases, same sense
     - 2.92 / 0.88
     - 0.50 apart
     - in ``hbt_quad`` LOP runs on Metal2 under the row beside the outer pair's emitter bus, the P node,
       and LON on Metal1 below it; quad A's P line also crosses quad B's LO feeds
   * - quad A's emitters to the bases, crossed
     - 2.34 / 1.12
     - 0.50 apart
     - the LO enters from the left edge, so only quad A's P line crosses quad B's LON feed
   * - quad B's emitters to the bases, same sense
     - 1.31 / 0.25
     - 0.50 apart
     - quad B's outer-pair emitter bus beside its LOP bus in ``hbt_quad``

All four come from the quads' base buses and the LO's entry at the left edge. They stay until the
quad draws its bases alike on both sides of its emitter buses and the LO reaches the quads on the axis.

Path resistance
---------------

Signoff's extraction carries no wire resistance, so none of the figures above sees it. The own
extractor (``bout.extract.rc``) now reads the mixer: its cap_cmim by their plates, and its devices by
the intent's map from the layout's names to the schematic's. ``make check-paths`` runs on its network
of the layout with quad A's taps at its buses' centres (``build/extract/ff_mixer.json``, with the vias
inside each device pin joined to the pin) with the paths of the intent (ohm, P / N):

.. list-table::
   :header-rows: 1

   * - group
     - paths
     - P
     - N
     - spread
   * - RF pin to its C_A and C_B plates
     - RFP to CA1, RFN to CA5; RFP to CB1, RFN to CB2
     - 4.44; 4.53
     - 4.46; 4.56
     - 0.58 %; 0.56 %
   * - C_A plate through R_EA (41.15) to quad A's emitters
     - CA1 to QA1 and QA2; CA5 to QA3 and QA4
     - 53.28, 53.28
     - 53.55, 53.26
     - 0.53 %
   * - C_B plate through R_EB (329.22) to quad B's emitters
     - CB1 to QB1 and QB2; CB2 to QB3 and QB4
     - 348.05, 347.94
     - 352.41, 352.78
     - 1.39 %, listed miss
   * - LO pin to its C_L plate
     - LOP to CL1, LON to CL2
     - 12.46
     - 12.46
     - 0.00 %
   * - C_L to quad A's bases, outer and inner pair
     - CL1 to QA1 and QA4; CL2 to QA2 and QA3
     - 4.82, 7.36
     - 11.82, 8.25
     - 145 %, 12.0 %, listed misses
   * - C_L to quad B's bases, outer and inner pair
     - CL1 to QB1 and QB4; CL2 to QB2 and QB3
     - 9.82, 8.35
     - 7.94, 9.86
     - 23.7 %, 18.2 %, listed misses
   * - collectors to the IF pins, quad A outer and inner pair
     - QA1 and QA3 to IFP; QA2 and QA4 to IFN
     - 10.15, 9.81
     - 10.21, 9.88
     - 0.66 %, 0.68 %
   * - A's outermost and innermost tails to the quad
     - TA1 and TA13 to QA1; TA26 and TA14 to QA3
     - 21.09, 30.60
     - 21.39, 26.49
     - 1.4 %, 15.5 %, listed misses
   * - B's tails to the quad
     - TB1 to QB1; TB2 to QB3
     - 13.73
     - 12.93
     - 6.2 %, listed miss
   * - A's outermost tail emitters to the reference's
     - TA1, TA26 to QR
     - 2.70
     - 2.71
     - 0.34 %

Quad B's collectors reach the IF pins within 0.44 %. Eight groups spread over the 1 % limit and stand as
listed misses with their figures in the intent, each failing the check if it grows. R_EB's group
comes from the quad's row, which maps each emitter node onto itself (P the outer pair, N the inner),
the base groups from the LO's entry at the left edge, and the tail groups lie in a current source's
collector lead, where the resistance sets only the headroom.

R_EA's group met the limit once quad A's emitter buses were tapped at their centres. On the layout of
01850ab each bus went up to Metal4 in one stack under its line, 5.6 um left or right of the axis, so
the N node, the inner pair's short bus, reached its devices through 6.56 % more resistance than P.
Each bus now goes up in a stack at its own centre, where hbt_quad gives the two devices of a pair the
same resistance, and runs along the bus on Metal4 to its line. The N bus, 0.63 um wide, takes one row
of Via3, so its stack is 11 um long against P's 3 um; stack lengths of 4 / 11, 5 / 9 and 6 / 11 um
gave 0.73, 1.22 and 0.99 % (own extractor, ``make check-paths``). The tails of quad A moved with the
taps: the outermost pair from 16.8 to 1.4 %, the innermost from 3.0 to 15.5 %, both in a collector
lead. The Metal4 along the buses adds 0.5 and 0.7 fF to eap and ean in signoff's extraction (74.1 and
75.0 fF) and 0.03 and 0.02 fF to the two listed misses of quad A's emitters against the bases in
``make check-symmetry``, whose figures were raised to 2.09 and 1.25 fF with this change.

Two findings matter for the design. The wiring between a C_A plate and quad A's emitters adds 12.1 to
12.4 ohm to R_EA's 41.15 ohm, 30 %, and 19 to 24 ohm to R_EB's 329 ohm, 6 to 7 %; the
cancellation was sized on the schematic's R_EA and R_EB alone. And the outermost tail units' emitters
sit 2.7 ohm of ground wiring from the reference's; what that moves their current by depends on the
currents in the ground rail, which has not been computed. These are figures of the own extractor.
Its resistance of straight wires with via stacks agrees within 0.01 % with a finite-difference solve
(``doc/studies/wire_resistance_fd.rst``), but a right-angle bend reads 1.39 squares against the
solve's 0.56, so a path with bends reads a little high.

Own R/C netlist
---------------

The own extractor's netlist of the block (``build/extract/ff_mixer.spice``, reduced) carries the
wiring's resistance beside its capacitance, which signoff's extraction lacks. Every binding row was
run on it at every locked corner and on the 40 samples, with ``signoff run --only spec`` on a copy
of ``signoff/mixer.toml`` that differs only by ``extracted = "build/extract/ff_mixer.spice"`` (kept
under ``build/``, never committed), on the tree of b50d349. signoff's pex check accepts the netlist
(907 fF of wiring in a first run). Every row is met:

.. list-table::
   :header-rows: 1

   * - row (limit)
     - own netlist, least to greatest
     - signoff's extraction (Results)
   * - supply (mA) (at most 7)
     - 5.77 to 6.12
     - 5.68 to 5.99
   * - gain 2.4 GHz (dB) (at least 8)
     - 9.11 to 10.97
     - 11.26 to 13.59
   * - flatness (dB) (at most 3)
     - 0.003 to 0.036
     - 0.002 to 0.028
   * - IIP3 (dBm) (at least 5)
     - 14.54 to 16.45
     - 13.24 to 14.78
   * - return loss 2.4 GHz (dB) (at least 10)
     - 13.93 to 17.57
     - 17.38 to 18.63
   * - return loss 5.8 GHz (dB) (at least 10)
     - 11.72 to 14.01
     - 12.54 to 13.57
   * - yield over 40 samples (at least 0.8)
     - 1.0
     - 1.0
   * - level spread (dB) (at most 1)
     - 0.004 to 0.018
     - 0.024 to 0.060
   * - IREF pin (V) (at most 1.0)
     - 0.77 to 0.87
     - 0.77 to 0.87
   * - tail V_CE (V) (at least 0.19)
     - 0.271 to 0.325
     - 0.273 to 0.328
   * - switch V_BC (V) (at most 0.6)
     - 0.088 to 0.133
     - 0.077 to 0.122
   * - device V_CE, LO alone (V) (at most 1.4)
     - 0.92 to 0.98
     - 0.90 to 0.96

The stretch rows on the own netlist: the samples' IIP3 is 12.91 dBm at least (seed 17), 15.32 dBm on
average and 10.61 dBm at the mean less three sigma; IIP2 is 39.19 dBm at least, under 40 dBm in two
samples; the DSB noise figure is 15.66 dB.

The resistance costs gain and return loss. At tt the gain reads 10.03 dB on the own netlist against
12.40 dB on signoff's extraction of the same layout. With the own netlist's wiring resistors scaled
to 1e-4 of their value, one group of nets at a time (``signoff sim ... gain --corner tt``, outside
CI), the gain reads 12.40 dB with every resistor so scaled, 11.80 dB with those of R_EA's nets (eap,
ean, xap, xan), 10.61 dB with the RF pins' and 10.00 to 10.04 dB with the LO path's, the IF pins' or
GND, VCC and IREF. So quad A's wiring of about 12 ohm in series with R_EA's 41.15 ohm takes 1.8 dB and
the RF pins' 4.4 ohm take 0.6 dB; the gain row at slow_hot keeps 1.1 dB of margin. IIP3 reads 1 to 2
dB higher than on signoff's extraction, from the added degeneration and from less capacitance.

Signoff stays on its own extraction for now, for two reasons. The own netlist costs more than the
two-core budget holds: in the run above (four cores, while a ``.ci/run`` held two others) its ngspice
runs took 104.3 CPU-minutes against about 45 on signoff's netlist, 90 CPU-seconds per tone level at a
corner and 98 on a sample against the budget's 55, and 947 CPU-seconds of noise; 30 ns of the tone
bench take 9.8 s against 5.5 s (README, Extraction). And the own extractor puts 9.8 fF on each RF pin
against 53.2 fF in signoff's extraction, 29 fF of which go to GND: it takes the C_A top plate's
TopMetal1 out over the bottom plate, and with it the fringe of the plate's edges, which the kit's
model leaves to the extraction (``capacitors_mod.lib``: "top/bottom plate parasitic capacitance is
included by parasiticC extraction"). Until the plate's edges are extracted, the own netlist is not
the conservative one for the RF input.

Results
-------

``signoff run signoff/mixer.toml`` meets every binding row and every project row on the extracted
netlist at every corner. The figures come from the mixer's signoff run in the two-core ``.ci/run`` of
commit b50d349. The schematic's figures beside them come from ``signoff sim signoff/mixer.toml tone
gain match dc noise --schematic`` on commit 4ff04e1, whose schematic and benches are those of b50d349.

.. list-table::
   :header-rows: 1

   * - row (limit)
     - extracted, least to greatest over the corners
     - schematic
     - worst moved by
   * - supply (mA) (at most 7)
     - 5.68 to 5.99
     - 5.68 to 5.99
     - 0.00
   * - gain 2.4 GHz (dB) (at least 8)
     - 11.26 to 13.59
     - 11.33 to 13.65
     - -0.07
   * - flatness (dB) (at most 3)
     - 0.002 to 0.028
     - 0.003 to 0.032
     - -0.004
   * - IIP3 (dBm) (at least 5)
     - 13.24 to 14.78
     - 14.48 to 18.30, each a bound
     - -1.2 against the bound
   * - return loss 2.4 GHz (dB) (at least 10)
     - 17.38 to 18.63
     - 23.33 to 29.39
     - -6.0
   * - return loss 5.8 GHz (dB) (at least 10)
     - 12.54 to 13.57
     - 23.92 to 34.43
     - -11.4
   * - yield over 40 samples (at least 0.8)
     - 1.0
     - 1.0
     -
   * - level spread (dB) (at most 1)
     - 0.024 to 0.060
     - 0.00, both levels bounds
     - +0.06
   * - IREF pin (V) (at most 1.0)
     - 0.77 to 0.87
     - 0.77 to 0.87
     - 0.00
   * - tail V_CE (V) (at least 0.19)
     - 0.273 to 0.328
     - 0.274 to 0.328
     - 0.00
   * - switch V_BC (V) (at most 0.6)
     - 0.077 to 0.122
     - 0.078 to 0.123
     - 0.00
   * - device V_CE, LO alone (V) (at most 1.4)
     - 0.90 to 0.96
     - 0.89 to 0.95
     - +0.01

The stretch rows of the same run: the 40 samples' IIP3 is 11.12 dBm at least (seed 34), 13.65 dBm on
average and 9.41 dBm at the mean less three sigma (15.51, 17.94 and 13.65 dBm on the schematic, most
of its samples bounds); IIP2 is 36.47 dBm at least (seed 29), under the 40 dBm stretch row in three
samples, as on the schematic (39.33 dBm at least, three under 40); the DSB noise figure is 15.61 dB
at tt (14.88 dB on the schematic); and the layout's bounding box is 104 123 um2 against the 0.14 mm2
row. The IIP3 stretch and IIP2 rows are printed as missed where they miss and gate nothing.

Against the layout of f6932b6, whose figures this table held before, the rework of c807e2e and
01850ab moved the extracted IIP3 from 12.11 to 13.61 dBm up to 13.26 to 14.80 dBm, and the worst
return loss at 5.8 GHz from 12.03 to 12.54 dB. The centre taps of 701d57a change the resistance,
which signoff's extraction does not hold, and moved its figures by 0.02 dB at most.

On the schematic every corner's IIP3 is a bound, because the schematic's null puts the IM3 at
-37 and -40 dBm within 20 dB of the bench's floor at reltol = 1e-5 (15 dB over it at tt, and 7 dB under it at
fast_cold); the measured values lay 17.4 to 22.9 dBm with the former bench, whose floor did not see the
solver's error. Of the mismatch samples 32 of 40 are bounds on the schematic and none on the extracted
netlist.

The wiring moves the DC rows by 10 mV at most and the gain by under 0.1 dB. It costs return loss,
because the RF input carries about 170 fF per side to GND, the C_A sheet being a short at RF
(1.4 ohm at 5.8 GHz): 29 to 30 fF on each RF pin, 124 fF on the C_A block's Metal5 sheet and 17 to
21 fF on C_B's, in the extracted netlist of 01850ab. The worst return loss at 5.8 GHz falls from 23.9
to 12.5 dB, 2.5 dB over the row. In c807e2e, whose C_A bands lay side by side under the R_E row with
7.9 fF between xap and xan, it was 11.9 dB in the signoff run of 8087df9; the empty band level and the
narrow lanes of 01850ab brought that coupling to 2.5 fF. A first drawing with the RF pair run 118 um up the channel between the C_A blocks put 59 fF
on each pin and gave 10.9 dB, so the pair now ends after 9 um.

The wiring also costs the cancellation, which Wiring and the cancellation measures on the extracted
netlist: 2.49 dB at tt against 7.70 dB on the schematic.

Mismatch
--------

The yield row runs the tone bench at -40 dBm per tone on 40 fixed-seed mismatch samples at tt
and 1.2 V (ngspice seeds 1 to 40). Three stretch rows of ``signoff/mixer.toml`` print the IIP3
distribution of the same runs.

.. list-table::
   :header-rows: 1

   * - 40 samples at tt
     - extracted (b50d349)
     - schematic (4ff04e1)
     - schematic with Nx 10, 2 and 1 tails (5c6f502)
   * - least IIP3 (dBm)
     - 11.12 (seed 34)
     - 15.51 (seed 14), a bound
     - 12.90 (seed 30)
   * - mean IIP3 (dBm)
     - 13.65
     - 17.94
     - 18.86
   * - mean less three sigma (dBm)
     - 9.41
     - 13.65
     - 11.43
   * - yield (IIP3 of 0 dBm or more)
     - 1.0
     - 1.0
     - 1.0
   * - least IIP2 (dBm), stretch row at least 40
     - 36.47, three samples under 40
     - 39.33, three under 40
     - 36.3, five under 40

``studies/monte_carlo.py`` ran the schematic's seeds again (``doc/studies/monte_carlo.rst``), before
the tails became units, and added each sample's ratios. The kit's 10 % area sigma on every npn13G2
moved I_B/I_A by up to 34 % on one side, because quad B's tail is a single Nx = 1 device against a
single Nx = 1 reference, while R_EB/R_EA moved by 2.2 % at most. Thirteen units per node now average
quad A's share, while quad B's tail and the reference are still single units.

The same study found that a sample's figure can read low. Mismatch unbalances the quads, so the
LO reaches the IF output at up to 13 dB over the IF fundamental, and the 2.5 ps step's error on
that component falls on the product bins, where the odd-bin floor of that bench did not show it.
The long form (1.25 ps, reltol 1e-5) on all 40 schematic samples at -40 dBm read -0.2 to +6.3 dB from
that bench, with the same worst sample, so the low end that the yield row judges read alike. A 5 ps
step, tried to halve the samples' CPU time, read up to 16.8 dB low on the schematic and 0.8 and 3.3 dB
low on two extracted samples (seeds 30 and 1), so the samples keep 2.5 ps. The study ran with the
bench's former 200 ns window and reltol of 1e-4 and has not been rerun on the extracted netlist. The
bench's present floor, the bins of fifth order and above, does see such an error, and on the
extracted netlist of 7f02188 the long form reads seed 10, that run's least sample, within 0.02 dB of IM3 of the bench
(``doc/studies/tone_long_form.rst``).

Noise
-----

The noise bench (``doc/mixer_noise.rst``) gives a DSB noise figure of 15.61 dB at tt on the extracted
netlist of b50d349 (two-core ``.ci/run``) and 14.88 dB on the schematic, under the 18 dB stretch row. ``studies/noise_contributors.py``
(``doc/studies/noise_contributors.rst``, on the schematic with Nx 10, 2 and 1 tails) put 74 % of the
IF output noise on the tail devices, 18 % on quad A, 9 % on R_E and about 3 % each on the loads, the
source and quad B.

Corner crossings and supply
---------------------------

The specification allows the corners to cross. ``studies/crossings.py`` runs the four benches once
at slow and cold (wcs, -40 C), fast and hot (bcs, 85 C), and with the transistors and the resistors
on opposite sides at -40 C and at 85 C, all at 1.2 V, on the schematic and on signoff's extraction of
the drawn block (``doc/studies/crossings.rst``, run on the layout of 701d57a with the tone bench as
it stands). No row misses at any crossing on either netlist. On the extracted netlist the least
margins are the IIP3 at hbt_slow_res_fast at 85 C (12.52 dBm), the tails' V_CE at slow and cold
(0.252 V against 0.19 V, as on the schematic), the gain at slow and cold (11.89 dB) and the return
loss at 5.8 GHz at hbt_fast_res_slow at 85 C (12.91 dB). On the schematic the least IIP3 is 13.47
dBm at hbt_fast_res_slow at -40 C; the study does not mark which schematic figures are bounds, and
most are, as at the locked corners (Results).

The V_B replica is fed from VCC, so V_B follows the supply and the tails lose headroom when it
sags. The same study ran slow and cold again on the schematic at 1.14 V and 1.08 V. Gain, IIP3,
match and supply current move by less than 0.1 dB or 0.1 mA and IIP3 stays between 15.8 and 17.5
dBm, but the tails' least V_CE falls to 0.202 V and 0.151 V. At this crossing, the worst for the tails' headroom,
the block therefore holds every row down to 5 % under 1.2 V, and at 10 % under it the tails reach
their knee although the RF figures still hold. The other corners were not run at a low supply.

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

The IIP3 faults of ``signoff/mixer.toml`` patch ``xschem/ff_mixer_sch.py`` and
``bout/blocks/ff_mixer.py`` alike, and their build redraws the schematic, its netlist and the layout,
so that signoff extracts the planted layout and runs the named row at every corner on it. A patch
of the schematic alone is no longer seen once the block has a layout: a first run with the old
schematic-only ``bias_ratio_swapped`` read 12.9 to 14.3 dBm, the unplanted layout's IIP3. The three
layout faults patch the generator alone.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - must fail
     - result on the extracted layout
   * - ``degeneration_doubled``
     - R_EA of two units per side in place of four
     - IIP3
     - 9.00 to 10.27 dBm, not caught (listed miss; 8.64 to 9.84 dBm on the schematic with the
       former tone bench)
   * - ``degeneration_doubled_gain``
     - the same patch
     - gain
     - 6.05 to 7.99 dB, caught at every corner
   * - ``bias_ratio_swapped``
     - the tails of quads A and B trade collectors
     - IIP3
     - -9.94 to -8.87 dBm, caught at every corner
   * - ``collector_emitter_short``
     - a Metal1 strap from quad A's IFP plate onto the emitter of QA/Q1
     - lvs
     - caught
   * - ``guard_ring_removed``
     - quad A's ring deleted before it is placed
     - ``make check-rings``
     - caught ("ff_mixer: QA/Q1 is not enclosed by a closed ring on GND")
   * - ``rppd_contact_spacing``
     - a contact 0.15 um from the SalBlock of R_EA's first unit
     - drc
     - caught by Sal.e

The figures come from the planted runs of the two-core ``.ci/run`` of commit b50d349, whose IIP3
runs take the lower tone level alone; those of 01850ab read the same to 0.01 dB. The signoff run of commit 8087df9 (layout of c807e2e) failed
two of these: the bias-swap patch no longer applied to the generator, and with two R_EA units a side
the R_E row ended inside quad A's emitter lines, which then missed their bands, so the planted
layout left R_EA's units floating and the gain bench found no operating point at two corners. In
01850ab the lines reach in to a short row (a test draws the block with two and four units a side
and finds R_EA on quad A's emitter nodes), the patch is remade, and signoff extracts both planted
layouts clean against their schematics. Doubling R_EA lowers
IIP3 by about 3 dB on the extracted layout (12 dB on the schematic) and
leaves it over the +5 dBm row, so the degeneration fault cannot fail this design on IIP3. Doubling
R_EB instead leaves 11.14 to 12.16 dBm (``doc/studies/degeneration_faults.rst``, signoff's extraction
of 701d57a with each R_E unit repeated in series, both levels), and the same study's R_EA doubled
reads 9.09 dBm at fast_cold against the planted run's 9.00. The fault stands in
``signoff/pending`` and the design is not changed to catch it. The same patch costs about 5 dB of gain
and fails the gain row (review case B4).

Tone bench
----------

The tone bench (``benches/mixer_tone.sp``, run by ``benches/mixer_tone_run.py`` and measured by
``benches/mixer_tone.py``) runs two tones at -37 and -40 dBm per tone at each corner. The lower
IIP3 of the two levels is reported, and the project row ``iip3_level_spread`` fails a spread over
1 dB, because a cancelling mixer can show a null at one level where fifth-order products offset
the third-order residue. The chosen point shows exactly that. At -22 and -25 dBm, where the study
ran, and at -31 and -34 dBm its two levels differed by up to 3.1 dB at one corner, so the levels
were lowered as far as the hand-analysis rule (IM3 30 dB over the floor) allows. A mismatch sample
runs the lower level alone, because it only feeds the yield and IIP2 rows, and so does a run under
one of the IIP3 faults, whose build asks for it (``make tone-one-level`` writes
``build/bench/tone_levels``), because the spread is judged on the unplanted block. The lower level
alone reads at least the lower of the two, so a fault run at one level is caught no more easily.

Each level is one run from the operating point. The chokes start at the pins' mean current with the
LO on: a first run with the LO alone (10 ps step, 60 ns) measures each pin's current at the
operating point and its mean over the last 46 LO periods, and the difference is fed beside each
choke from an ideal source until 0.5 ns. The level then runs with a 2.5 ps step to 240 ns, and its
window is the 100 ns from 130 ns, one whole period of every product on the 10 MHz grid. What is
left of the chokes' decay (10 uH on 470 ohm, about 22 to 25 ns with the block's output) is taken
out of the window before the transform (``bout.measure.remove_decay``). The record runs 10 ns past
the window, and its difference from the record 100 ns earlier holds the decay alone, because
everything else repeats. The two halves of that difference give its time constant, and their mean
its size.

The floor of the bound rule is the largest of the 10 MHz bins at 50 to 90 and 140 to 190 MHz, where
only products of fifth order and above fall. At these levels those bins hold the run's own error,
whether it is settling or the solver's, and an IM3 less than 20 dB over them is reported as the
bound. The 200 MHz bin is left out, because a sixth-order product of the tones with twice the LO
falls there and a mismatch sample carries it 5 to 20 dB over the other bins. The former odd-bin
floor of a 200 ns window did not see the solver's error: that error repeats with the window, so it
falls on the 10 MHz grid, and with reltol = 1e-4 it lay 10 dB under the IM3 at tt and -40 dBm,
while the odd bins lay 148 dB under the fundamental.

``studies/tone_window.py`` (``doc/studies/tone_window.rst``) chose these settings. It ran the bench's
circuit from the operating point to 440 ns on signoff's extracted netlist of 7fb6cff at three
corners and on ten mismatch samples, and cut a window from each record at every start:

- With reltol = 1e-4 the solver's error at tt sits about 150 dB under 1 V on the 10 MHz grid.
  At -40 dBm it is 10 dB under the IM3 and moves it by 0.7 dB (IIP3 by 0.4 dB) against
  reltol = 1e-5, and at -45 and -50 dBm it moves IM3 by 0.8 and 6.0 dB against reltol = 1e-6, with the
  floor at or over the IM3. The deck sets reltol = 1e-5, which puts the floor 23 dB lower (33 dB under
  the IM3 at tt and -40 dBm) for about 20 % more CPU per time point.
- With the decay taken out, every record's IM3 lies within 0.21 dB of its reference (the window from
  340 ns) from 130 ns on, and within 0.83 dB from 120 ns. Read as it stands, a window needed
  220 ns for 0.3 dB at reltol = 1e-4. At 130 ns the IM3 lies 33 dB over the floor at tt and -40 dBm,
  13 dB more than the bound rule asks, and 21 dB over it on seed 31, whose null puts its IM3 near
  the solver's error at any start.
- The floor sees a run that has not settled: read from 60 ns, the IM3 of seed 31 lies 6.1 dB over
  its reference and 3 dB under the floor, so the run reports a bound. The same holds for tt at
  -45 dBm with reltol = 1e-4. Both are test inputs (``tests/cases/tone``, written by the study), and
  ``tests/test_mixer_benches.py`` holds them and the bench's own -40 dBm run at tt to the bound rule.
- A longer first run, the tones in the first run, the tones raised over 20 or 40 ns and a second
  first run that corrects the chokes by their decay each settled the window as it stands by at most
  40 ns earlier. The decay that is left comes from the block as well as the chokes, so none of them
  replaced the decay's removal.
- KLU solves the matrix. It reads the same IIP3 as ngspice's default solver (13.119 dBm on seed 30
  both ways) in about 8 % less time.

The long form (``studies/tone_long_form.py``, ``doc/studies/tone_long_form.rst``) runs the bench's
deck with a 1.25 ps step and reltol = 1e-6 on signoff's extracted netlist at tt, fast_cold and seed
10, at -37 dBm and 10 dB lower. At -37 dBm the bench's IM3 lies within 0.03 dB of the long form's at
all three, and the long form's IIP3 at -47 dBm lies 0.07 to 0.20 dB over its IIP3 at -37 dBm, so the
two levels read third-order products (12.95 and 13.15 dBm at tt).

CPU count
---------

One ``.ci/run`` of commit 1d627b8 on a clean clone with an empty HOME, held to two cores
(``taskset -c 0,1``) on a machine otherwise idle, ended green in 37.3 minutes, against the 60 minutes
that CI must keep on two cores and the 50 that leave room for the own R/C netlist. ``make test``
starts the mixer's signoff run once the layout is drawn, beside the chain of drawing, pytest (916
tests, 9.6 minutes), the own checks and the primitives' signoff run (2.9 CPU-minutes). The mixer's
run used 59.7 CPU-minutes in 36.8 minutes. The same commit's ``.ci/run`` on all eight cores of this
machine ended green in 14.3 minutes. The CPU of each ngspice process in the two-core run, summed by
kind of run by ``studies/cpu_count.py``:

.. list-table::
   :header-rows: 1

   * - work in CI
     - runs
     - CPU each (s)
     - CPU total (min)
   * - tone, LO-alone run and two levels, corners
     - 5
     - 98
     - 8.2
   * - tone, LO-alone run and the lower level, mismatch samples
     - 40
     - 51
     - 34.3
   * - tone, LO-alone run and the lower level, under the two IIP3 faults
     - 10
     - 48
     - 8.0
   * - gain, match and dc at the corners
     - 15
     - 9
     - 2.2
   * - gain under the degeneration fault
     - 5
     - 18
     - 1.5
   * - noise at tt
     - 1
     - 209
     - 3.5
   * - all ngspice runs
     - 76
     -
     - 57.6

A tone level takes 51 CPU-seconds, under the 55 of the plan's budget. The same CI of commit ee4be41,
on the layout before its rework, took 29.9 minutes, its ngspice runs 45.0 CPU-minutes and a level 40
CPU-seconds, and pytest 5.6 minutes; the CI of b50d349, held to two cores while other ngspice runs
shared the machine, took 42.4 minutes and 57 CPU-seconds a level. The own R/C netlist (Own R/C
netlist) takes 90 to 98 CPU-seconds a level, which the budget does not hold.

The CI of commit 7f02188 took 49.6 minutes on the machine of the earlier runs, with 57 to 65
CPU-seconds a level. It differed from ee4be41 only in the gain and dc benches' window, which now
opens after 40 ns rather than 80 ns (the gain moved by under 0.005 dB and the dc voltages by 3.3 mV
at most), so most of that difference was the machine's. The tone bench's window and levels are those of Tone bench.

``studies/tone_profile.py`` (``doc/studies/tone_profile.rst``) times one level at tt on signoff's
extraction with one group of elements removed or replaced, each netlist three times on one core
otherwise idle, the two-core CI above running on two other cores. Device evaluation takes 53 % of the
run, factoring 16 % and solving 5 %. The six dummy rppd units cost 11.6 % of the run and every rppd as
a plain resistor would save 28.6 %; the npn13G2's self-heating costs 18 %, and the 252 wiring
capacitors 4 %. No drawing change was made for time: the dummies guard the resistor ratios, and the
self-heating sets the tail compliance that the voltage budget reads.

IIP2 and the bias-tee choke
---------------------------

The bench's IF load is 470 ohm in parallel with a 10 uH choke, which shunts the IM2 product at
10 MHz (628 ohm) but barely the fundamentals at 110 and 120 MHz. The IM2 amplitude is scaled by
the magnitude of 1 + R/(j 2 pi f L), 1.249 for these values (1.93 dB), before IIP2 is computed
(``bout.measure.iip2`` with ``load_ohm`` and ``choke_h``).
