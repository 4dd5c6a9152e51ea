# BOUT

BOUT (Bipolar Open Unit Tiles) is a Python library of layout primitives for bipolar RF blocks in
IHP SG13G2. Each primitive is a function of its sizes that places the kit's SG13_dev PCells
(npn13G2, rppd, rsil, cmim) with `klayout.db` and returns its cell, its ports and its intent (the
devices a guard ring must enclose, the nets a shield must flank). Every primitive is drawn at two
sizes at least as a test structure, with its own xschem schematic, and signed off for DRC, LVS and
extraction together with characterisation benches on the extracted netlist. The library is to be
proved by one block, `ff_mixer`, a feedforward-linearised double-balanced npn13G2 downconversion
mixer at 1.2 V, built from the primitives alone.

## Set-up and use

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (as `$PDK_ROOT/ihp-sg13g2`), KLayout,
xschem, ngspice, Magic, netgen and the sign-off command `signoff` on the PATH, and Python 3.11 with
the packages of `pyproject.toml` (`python3 -m pip install numpy scipy klayout pytest`).
Two commands do all the rest on a fresh machine:

    make          # draws every cell, writes the netlists and runs signoff on every configuration
    make test     # pytest, the own checks and signoff, the mixer's signoff run beside the rest

`.ci/run` installs what it uses and calls `make test`.

`signoff` is a tool this project needs and does not contain. It judges DRC, LVS, extraction, the
specification rows over corners and mismatch, and the locked files. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `bout/` | the package: `kit.py` (kit paths, layer map, grid, ITF stack), `pcells.py`, `draw.py`, `primitives/`, `blocks/`, `checks/`, `extract/`, `analysis/`, `measure/`, `testcells.py` |
| `layout/` | one `klayout -zz` script per test structure and per block, writing `build/gds/CELL.gds` and the ports and intent in `build/gds/CELL.json` |
| `xschem/` | schematics; `make netlists` writes `netlists/` from them |
| `netlists/` | SPICE written by xschem, compared with a fresh netlisting by signoff's rebuilt check |
| `benches/` | ngspice decks, `netlist_rc.py`, which reads resistance and capacitance off an extracted netlist, and `ngspice_cpu.py`, which prints a run's CPU time; the kit's `.spiceinit` is copied beside the decks at run time, with `set num_threads=1` added |
| `rules/` | own KLayout scripts measuring LU.b and the wide-line spacing rules (`make check-rules`, see `rules/README.md`) |
| `studies/` | scripts run outside CI, each writing a short report under `doc/studies/` |
| `signoff/` | `primitives.toml`, the locked limits, `pending`, and `faults/` (the patches of the planted faults) |
| `tests/` | pytest; `tests/cases/` holds own inputs and `tests/fixtures/` files from elsewhere |
| `doc/` | `design_review.rst`, short reports, and `layout_png.py`, which draws a layout's picture such as `ff_mixer.png` |

## Primitives

| primitive | test structures | figures |
|---|---|---|
| `hbt_quad` | `ts_hbt_quad_nx1`, `ts_hbt_quad_nx4` | V_BE offset between the A and B halves at the corners and over 40 mismatch samples |
| `resistor_array` | `ts_resistor_array_4` (rppd, ABBA), `ts_resistor_array_8` (rsil, ABBAABBA) | ratio error of the halves over 40 mismatch samples, value against the PCell's nominal at the corners |
| `degenerated_pair` | `ts_degenerated_pair_re100`, `ts_degenerated_pair_re200` (R_E of 98.5 and 199 ohm) | transconductance and two-tone IIP3 at the corners, against `bout.analysis.pair` |
| `current_mirror` | `ts_current_mirror_1to1` (degenerated), `ts_current_mirror_1to4` | ratio error at the corners and over 40 mismatch samples, output resistance, compliance, IREF pin voltage |
| `guard_ring` | `ts_guard_ring_w0p6`, `ts_guard_ring_w1p2` (one npn13G2 inside) | V_BE of the enclosed device, unchanged by the ring width |
| `shielded_route` | `ts_shielded_route_m3_l50`, `ts_shielded_route_m3_l200_bend`, `ts_bare_route_m3_l50` (no shield) | isolation from an aggressor line, differential and common mode, at 2.4 and 5.8 GHz, shielded and bare; capacitance to the shield per um |
| plain wires | `ts_wire_m1_l100` (Metal1, 100 um by 1 um), `ts_wire_m3_l300` (Metal3, 300 um by 2 um, vias at both ends) | resistance and capacitance of the own extraction against the hand calculation |

The quad places four npn13G2 in one row as A B B A, so that both pairs share one centroid. The
pair A devices (Q1, Q2) have emitter EA and the pair B devices (Q3, Q4) emitter EB. The collectors
are cross-coupled as in a switching quad (IFP takes Q1 and Q3, IFN takes Q2 and Q4) and the bases
form the two LO phases (LOP on Q1 and Q4, LON on Q2 and Q3). Every emitter is taken up to Metal3
alike, and one strap from its centre runs to its pair's bus, the A bus under the emitters and the
B bus over them. The B bus is narrower than the A bus (2 um) in the ratio of the two buses' runs
from their centres, so that each port sees the same resistance to each of its devices (1.66 ohm
against 1.65 ohm for Nx = 1, 1.22 ohm against 1.21 ohm for Nx = 4, in the own extraction).

| port | metal | net |
|---|---|---|
| IFP, IFN | Metal1 | collectors |
| LOP | Metal2 | bases of Q1, Q4 |
| LON | Metal1 | bases of Q2, Q3 |
| EB | Metal3 | emitters of Q3, Q4, on the bus over the row |
| EA | Metal3 | emitters of Q1, Q2, on the bus under the row |
| SUB | Metal1 | the guard ring of the test structure |

The resistor array places its units in one row in the order of a pattern (one capital letter per
unit), with a dummy at each end. Units of one letter are joined in parallel, and each letter has a
Metal2 band (2 um tall) above and below the row that runs the full row, so that a strap from above
can land anywhere. Each unit end rises on a Metal1 lane as wide as the pitch allows to its own
band and meets it through one via level, because a single via of 9 ohm at each end would add a
fifth to a 42 ohm R_E. The dummies are tied to a named net through the outermost bands. The
degenerated pair places Q1 and its mirror image Q2 over one such array (ABBA), with R_E of Q1 on
the A units, R_E of Q2 on the B units and both tails joined on the axis. Each emitter reaches its
band on a Metal3 strap as wide as the emitter.

| port | metal | net |
|---|---|---|
| C1, C2 | Metal1 | collectors |
| B1, B2 | Metal1 | bases, brought out to either side |
| TAIL | Metal3 | the common end of the four units |
| SUB | Metal1 | the guard ring and the dummies |

The current mirror repeats one npn13G2 unit (never `m=`) in a row that shares one centroid for the
reference (R) and the outputs (O), such as ORRO for 1:1 and OOROO for 1:4. The reference is
diode-connected by a Metal1 bar beside its emitter fingers, every base joins one bus (IREF), and
the output collectors join a Metal2 bus (OUT). A row may also be given unit by unit with several
outputs, each letter on the bus of its net (the mixer's tails: P, N, S and T on EAP, EAN, EBP and
EBN around one reference), and a row of R alone is a diode on its base bus (the mixer's V_B replica). With degeneration, each device has its own resistor
unit directly under it, and otherwise the emitters meet on a Metal3 bar as tall as the devices.
There is no base-current compensation, because a beta helper would put
the IREF pin two V_BE (about 1.7 V) above GND, over the 1.2 V supply. The guard ring is a closed
rectangle of Activ, pSD, contacts and Metal1 at a given width and clearance, and its lower side
carries the port. The ring alone ties the substrate in `ts_guard_ring_*`.

The shielded route runs a differential pair (RFP on the left of travel, RFN on the right) on one
of Metal2 to Metal4 along a path of straight segments with 90 degree bends. A grounded side
shield runs on the same metal outside each signal, and planes on the metals below and above cover
the whole width, stitched to both side shields by via arrays at a set pitch (5 um by default). The
signals carry on 2 um beyond the shielded stretch at both ends, where their ports are. The intent
lists, for each signal, its segments and the sides, planes and reach of its shield, for the
rings-and-shields check. The test structures use 1 um lines and spaces throughout, so the planes
are 7 um wide, and add an aggressor line (AGG) 1 um outside the right shield, at the same place in
the bare one. Each signal and the aggressor end in a 50.6 ohm rsil unit (1 um by 6 um). The rsil unit
is used because its 1 um width fits the pair's 2 um pitch, where an rppd unit of 50 ohm would be
over 8 um wide. The pair's units and the side shields, carried on down, meet on a Metal1 bar that
carries the GND label, and the aggressor's unit returns on a bar of its own (AGND). A bench that
grounds both bars there keeps the aggressor's current out of the pair's ground, which in the
first drawing, with one bar for all three units, put the common-mode coupling 43 dB above the
capacitive one.

| port | metal | net |
|---|---|---|
| RFP, RFN | Metal3 | the pair, at its near end |
| AGG | Metal3 | the aggressor, at its near end |
| AGND | Metal1 | the aggressor's termination |
| GND | Metal1 | the shields, planes, the pair's terminations and the guard ring |

The isolation and capacitance limits come from hand calculations on the kit's ITF stack in
`bout.analysis.route`, which `python3 -m bout.analysis.route` prints. The capacitance to the shield
is the plate to both planes, Cohn's fringe of a thick strip between two planes, and the side
shield, 0.271 fF/um in the hand calculation against 0.288 fF/um in the own extraction of the 200 um
route, whose leads and terminations add about 3 %. The isolation takes the lines as round wires
over the substrate (method of images) over the open length only, which is the whole route when bare
and the 2 um near-end lead when shielded. The extraction takes AGG's coupling into RFN and, past
RFN, into RFP wherever the pair runs open, and none past the side shield between the planes. The
shield gains 26.6 dB of differential isolation at 2.4 GHz against 28.6 dB in the hand calculation
(typical corner, `signoff run signoff/primitives.toml` with the coupling past one line of issue
17). Before that coupling was taken, AGG coupled into RFN alone and the gain was 26.4 dB (the
closing note of issue 9).

Every test structure but the guard ring's own places its primitive inside a guard ring (0.6 um
wide, 1 um clear of the primitive, 6 um for the plain wires so that they couple to the substrate
alone), which is its only substrate tie and carries the SUB or GND port. Ports on that net drop
straight down to the ring's lower side.

The plain wires run from their IN label to the top pad of a rsil unit of their own width to GND.
The Metal1 wire lies directly on the pad. The Metal3 wire comes off a Metal1 pin through 4 by 4
arrays of Via1 and Via2 and lands on the pad through rows of four.

## Mixer

`ff_mixer` is drawn in `xschem/ff_mixer.sch` (written by `xschem/ff_mixer_sch.py`) and netlisted
into `netlists/ff_mixer.spice` by `make netlists`. Its layout is drawn by `bout/blocks/ff_mixer.py`
(`layout/ff_mixer.py`, `make build/gds/ff_mixer.gds`) from the primitives alone: `hbt_quad` for
quads A (Nx 4) and B (Nx 1), one `resistor_array` for R_EA and R_EB, `current_mirror` for the tail
mirror (a row of 29 Nx 1 units on several output buses) and the V_B replica (a lone degenerated
reference), a `resistor_array` for the LO bias pair, `guard_ring` around each quad and each mirror,
and `shielded_route` for the RF, LO and IF pairs. The capacitors and the replica's feed resistor are
the kit's cmim and rppd PCells placed as devices. `signoff/mixer.toml` signs the block off on the
netlist that signoff extracts from this layout, at every locked corner and on 40 mismatch samples.
The decisions, the figures beside the schematic's, the picture (`doc/ff_mixer.png`, redrawn by
`make picture`) and the CPU count are in `doc/ff_mixer.rst`.

| port | edge | metal |
|---|---|---|
| RFP, RFN | bottom, either side of the axis | Metal3 |
| IFP, IFN | top, either side of the axis | Metal3 |
| LOP, LON | left | Metal3 |
| VCC | left | Metal2 |
| GND | left | TopMetal2 |
| IREF | right | TopMetal1 |

A size that the primitives cannot draw (`BOUT_SIZES="re_a_units=0" make build/gds/ff_mixer.gds`)
ends the drawing with one line naming the size, and no file is written.

| bench | deck | figures |
|---|---|---|
| tone | command `benches/mixer_tone_run.py` on `benches/mixer_tone.sp`, measured by `benches/mixer_tone.py` | a run with the LO alone that sets the chokes' starting current, then IIP3 at two levels 3 dB apart (the lower), each from a 100 ns window after 130 ns with the chokes' decay taken out, their spread, the yield flag, IIP2 with the choke correction, the floor of the bins where only products of fifth order and above fall |
| gain | `benches/mixer_gain.sp`, post `benches/mixer_gain.py` | conversion gain at 2.4 and 5.8 GHz at the RF pins, flatness |
| match | `benches/mixer_match.sp` | return loss at 2.4 and 5.8 GHz against 100 ohm, input impedance |
| dc | `benches/mixer_dc.sp` | supply current with the LO on, IREF pin and V_B, tail headroom, switch V_BC and V_CE over an LO period |
| noise | command `benches/mixer_noise.py` | DSB noise figure at 2.4 GHz at tt from random sources sized against `.noise` (`doc/mixer_noise.rst`) |

The tone bench also runs on the 40 samples, where the yield row and three stretch rows read the
IIP3 distribution (worst, mean, mean less three sigma). A sample runs the lower level alone, and so
does a run under an IIP3 fault, whose build calls `make tone-one-level`. Every bench prints `cpu_s`,
the user and system CPU of its ngspice process: the decks end with `benches/ngspice_cpu.py`, which
reads it from `/proc` because ngspice 45's `rusage` gives no CPU time here, and the commands take
it from `bout.spice.batch`. `studies/cpu_count.py` sums a signoff run's figures by kind of run.

## Own checks

Each check reads a GDS and the intent written beside it, prints one line per finding with its
place in um, and exits non-zero on any finding and on a missing, empty or unreadable layout or
intent. One broken file is reported and the files after it are still checked.

`make check-centroid` measures every layout with matched or mirrored devices: the matched groups
of an intent must share one centroid, and mirrored devices must lie symmetric about their axis,
within one 5 nm grid step. A device's body is its emitter windows, its resistor body or its MIM
plate. A named instance that holds named devices (a primitive placed in a block) prefixes their
names, as in `QA/Q1`. The guard-ring and route structures hold nothing to match and are left out by
name, and an intent with nothing to match fails. On `ff_mixer` it judges both quads, the P and N
units of R_EA and of R_EB, the tail mirror's P, N and reference units, and the mirror image about the
axis of every R_E and tail unit, each quad's outer and inner pairs, and the C_A, C_B and C_I caps.

`make check-rings` (`bout.checks.rings`) runs on every layout. It traces the nets from their
labels with KLayout's connectivity (Activ, Cont, Metal1 to TopMetal2 and their vias) and reports
each device that a ring's `encloses` list names and that ring does not enclose, each other device
of the intent's `guard_ring` list that no closed ring on the tie net encloses, each npn13G2 of the
layout (found by its PCell cell or its emitter window, named or not) that lies in no closed ring,
each ring of the intent whose band Activ, pSD or Metal1 leaves open or whose contacts lie more than
0.8 um apart along a side's inner edge (a corner square's contacts count for both sides that meet
there, and a band widened outward needs no more of them), and each shielded net that lacks its side shield or its plane above or below over
any stretch. A device must lie in the hole of the ring's Activ, and pSD and Metal1 must close
round it, where Metal1 may reach into the device box from the ring to tie a terminal. On the
inside of a bend, the last width/2 + reach of a segment before the corner is left to the next
segment's shield. An intent that names a device the layout lacks, or names nothing to check,
fails.

`make check-paths` (`bout.checks.paths`) sums the resistance of every path that an intent names
on the own extraction's network (`build/extract/CELL.json`), wiring and resistor units together,
by nodal analysis. Paths of one group must agree within 1 %, and each path's wiring is printed as a
share of its resistor units, which the hand analysis folds into R_E. It runs on both quads, both
degenerated pairs, both plain wires and the mixer. The mixer's paths (its intent's `paths`) run from
each RF pin to its coupling capacitors' plates, from each C sheet through R_EA or R_EB to each quad
device's emitter, from tail units to the emitters, from each LO pin to C_L and from C_L to the switch
bases, and from the collectors to the IF pins; a capacitor opens a path, so no path runs through one.
A group that the intent lists in `path_misses`, with its spread and reason, is printed as a listed miss
and does not fail while its spread stays at or under that figure; a listed miss whose group keeps the
limit fails, so the list stays true. The mixer's nine listed misses are in `doc/ff_mixer.rst`.

| cell | path | total (ohm) | wiring (ohm) |
|---|---|---|---|
| `ts_degenerated_pair_re100` | TAIL to Q1.E, Q2.E | 100.75, 100.85 | 2.24 (2.3 %), 2.35 (2.4 %) |
| `ts_degenerated_pair_re200` | TAIL to Q1.E, Q2.E | 201.20, 201.30 | 2.24 (1.1 %), 2.35 (1.2 %) |
| `ts_hbt_quad_nx4` | EA to Q1.E and Q2.E, EB to Q3.E and Q4.E | 1.224, 1.206 | all wiring |

`make check-rules` runs the own LU.b and wide-line spacing decks on every layout (`rules/README.md`).

`make check-symmetry` (`bout.checks.symmetry`) reads signoff's extraction of the mixer
(`build/extracted/ff_mixer.spice`, from `signoff extract signoff/mixer.toml ff_mixer`) and the pairs
and limits of the intent's `parasitic_symmetry`. For every differential pair (RF, both C sheets, both
quads' emitter nodes, the switch bases, LO and IF) the P and N totals of wiring capacitance must
agree within 3 % or 1 fF, whichever is larger; between any two pairs the same-sense couplings must
agree with each other, and the crossed ones with each other, within 5 % or 0.5 fF; and
C_PP + C_NN - C_PN - C_NP must stay within 2 fF between the two quads' emitter pairs and from each
quad's emitter pair to the other quad's C sheets. A finding that the intent lists as a miss, with its
figure and reason, is printed and does not fail while it stays at or under that figure; a listed miss
that no longer occurs fails, so the list stays true. The mixer's four listed misses are in
`doc/ff_mixer.rst`.

## Extraction

Every test structure is signed off on the own extraction, `build/extract/CELL.spice`, which
`make extract` writes with `bout.extract.rc` and signoff takes through the `extracted` key. The
netlist keeps the schematic's ports in order and its devices, splits each net into its resistor
network (nodes `NET__DEVICE_TERMINAL` at the device pins and `NET__nK` inside) and hangs each
capacitor on the node nearest to where it arises. `build/extract/CELL.json` holds the same network
for the path check.

The nets come from KLayout's connectivity over Metal1 to TopMetal2 and their vias, named by the
labels and by the schematic's nets at the device pins (an npn13G2 by its C, B and E pins, a
resistor by whichever end touches a known net, a cap_cmim by its TopMetal1 and Metal5 plates).
Devices are matched to the schematic by name; where a block's layout names its devices by group
(`QA/Q1`), its intent's `schematic_names` maps them onto the schematic's (`QA1`), as
`bout/blocks/ff_mixer.py` writes it. A cap_cmim's top plate takes no wiring capacitance over its
bottom plate, which is the device's own. The resistance is KLayout's own
`klayout.pex.RNetExtractor`, square counting, with each metal at the ITF's RPSQ and each via at
its RPV per cut, between the labels (points) and the device pins (polygons). Square counting
takes a device pin at the centre of its box, so every via and inner node inside a pin is joined to
the pin before KLayout's network is simplified, and the pin is one terminal over its whole box.
Nodes joined by no resistance are merged, so a label inside a device pin leaves no resistor. The
corner square of a bend still reads 1.39 squares against 0.56 from a finite-difference solve
(`doc/studies/wire_resistance_fd.rst`), a listed miss of `tests/test_wire_resistance.py`. The capacitance is
`bout.extract.capacitance`, a 2.5-D model on the ITF stack: plate to the nearest metal below or the
substrate, the Sakurai-Tamaru fringe of each edge (Cohn's fringe where metal lies both under and
over the edge), and lateral coupling between facing shapes of two nets within 5 um. With nothing
between them, the coupling is the larger of the sidewall plate and the two-wire coupling over the
nearest plane. Past exactly one line of a third net, as from AGG past RFN to RFP, it is the
coupling of the outer two of three round wires, which takes the middle line's shielding into
account. Nothing is taken past a line with metal both under and over it, where the planes take
the side flux, nor past two or more shapes. Both rules are checked against a finite-difference
solve in `doc/studies/line_coupling_fd.rst`. The extraction fails on a
conducting layer that the ITF lacks, a layer the kit's map lacks, a missing or garbled ITF, a net
with no label and no device pin, and a device that the schematic does not name.

The mixer's network is written reduced (`--reduce`, which the Makefile passes for `ff_mixer`). Inner
nodes of up to eight resistors are eliminated, fewest first, each by the star-mesh transform, which
keeps the resistance between the nodes that remain. An eliminated node's capacitors go whole to the
neighbour it is joined to most strongly, so no capacitance is lost. On the mixer this leaves 240
nodes of 2320, 649 resistors of 4223 and 593 capacitors of 1516, and every path of `make
check-paths` reads the same to 0.1 mohm as on the full network (a test holds them within 1 % and
every pair of nets' capacitance within 1e-9). Among limits of 2 to 24 resistors, eight gave the
fewest resistors and the shortest tone run. 30 ns of the tone bench at tt take 9.8 s of analysis on
the reduced network against 5.5 s on signoff's extraction (one ngspice thread each, each on its own
core of this machine); a network reduced to its ports alone took 18.7 s, and merging the nodes
joined by under 2 ohm would have matched signoff's time but takes ohms out of R_EA's 12 ohm of
wiring.

| wire | R hand (ohm) | R extracted (ohm) | C hand (fF) | C extracted (fF) | C Magic (fF) |
|---|---|---|---|---|---|
| `ts_wire_m1_l100` | 11.000 | 11.000 | 12.02 | 12.02 | 11.46 |
| `ts_wire_m3_l300` | 18.825 | 18.821 | 29.27 | 29.26 | 27.81 |

Magic's figures come from `signoff extract` on a configuration without the `extracted` key, which
keeps capacitance only.

## Faults

`signoff/primitives.toml` lists three planted faults, each a patch under `signoff/faults/` that
signoff applies to a copy of the project before it rebuilds the layouts.

| fault | patch | caught by |
|---|---|---|
| `guard_ring_removed` | `ts_hbt_quad_nx4` written without its guard ring | `make check-rings` |
| `collector_emitter_short` | Q1's collector strapped to its emitter on Metal2 in `hbt_quad` | lvs |
| `rppd_contact_spacing` | a contact 0.15 um from the SalBlock of the first rppd unit of every `resistor_array` | drc (the kit's Sal.e, 0.20 um) |

`signoff/mixer.toml` lists the mixer's faults. The IIP3 faults patch the schematic script and the
layout generator alike, and their build redraws both, so that signoff extracts the planted layout
(`doc/ff_mixer.rst`), and has the tone bench run the lower level alone.

| fault | patch | must fail |
|---|---|---|
| `degeneration_doubled` | R_EA of two rppd units per side in place of four, in schematic and layout | the IIP3 row |
| `degeneration_doubled_gain` | the same patch | the gain row |
| `bias_ratio_swapped` | the tails of quads A and B trade collectors, in schematic and layout | the IIP3 row |
| `collector_emitter_short` | a Metal1 strap from quad A's IFP plate onto the emitter of QA/Q1 | lvs |
| `guard_ring_removed` | quad A's ring deleted before it is placed | `make check-rings` |
| `rppd_contact_spacing` | a contact 0.15 um from the SalBlock of R_EA's first unit | drc |

Each drawing runs with its own TMPDIR, in the Makefile and in `bout.pcells.run_klayout`, because
the kit's PCell library writes its preprocessed modules under fixed names in TMPDIR and deletes
them, so that two drawings started together (as the faults check does) can lose each other's file.

## Studies

`studies/` holds scripts that run outside CI and write a short report under `doc/studies/`. Each
report says that it is generated and by what.

| script | report | question |
|---|---|---|
| `studies/quad_im3_sign.py` | `doc/studies/quad_im3_sign.rst` | does one modified quad change the sign of its IM3 with R_E, bias or coupling capacitor |
| `studies/line_coupling_fd.py` | `doc/studies/line_coupling_fd.rst` | how far Metal3 lines couple over the substrate, past a line between them and between planes, by a 2-D finite-difference solve against the own extractor, the method of images and the sidewall plate |
| `studies/wire_resistance_fd.py` | `doc/studies/wire_resistance_fd.rst` | does the own extractor read plain wires with bends and via stacks right, by a 2-D finite-difference solve of the stacked sheets against the extractor and the hand rule (cases in `tests/cases/wires/`) |
| `studies/tone_long_form.py` | `doc/studies/tone_long_form.rst` | do the tone bench's step and reltol hold against half the step and a tenth of the reltol on the extracted netlist, at tt, fast_cold and one mismatch sample |
| `studies/tone_window.py` | `doc/studies/tone_window.rst` | how soon the tone bench's window can open, with and without the chokes' decay taken out, and what its floor sees of the solver's error and of a run that has not settled |
| `studies/wiring_share.py` | `doc/studies/wiring_share.rst` | how much of the cancellation the layout's wiring capacitance takes, group by group, with each quad alone, on signoff's extraction of each layout it was run on and on the schematic |
| `studies/tone_profile.py` | `doc/studies/tone_profile.rst` | where the CPU time of one tone level goes on the extracted netlist |
| `studies/degeneration_faults.py` | `doc/studies/degeneration_faults.rst` | what IIP3 the extracted block keeps with R_EA or R_EB doubled, at every locked corner |
| `studies/cpu_count.py` | printed | the CPU time of a signoff run's ngspice runs by kind, for `doc/ff_mixer.rst` |
| `studies/quad_polarity.py` | `doc/studies/quad_polarity.rst` | which polarity and sizes of quad B cancel quad A's IM3 in the two-quad mixer, over the corners, with the voltage budget, faults, Monte Carlo and tail hold |
| `studies/crossings.py` | `doc/studies/crossings.rst` | does the mixer hold its rows at the corner crossings and with the supply 5 and 10 % low |
| `studies/monte_carlo.py` | `doc/studies/monte_carlo.rst` | the mismatch samples 3 dB lower, with a coarser and a finer step, and each sample's current and resistor ratios |
| `studies/noise_contributors.py` | `doc/studies/noise_contributors.rst` | which groups of devices make the mixer's output noise |
| `studies/bypass.py` | `doc/studies/bypass.rst` | does a 5 pF tail bypass hold the IIP3 of the drawn 20 pF at every locked corner |

The quad-polarity study keeps each stage's runs in `build/studies/quad_polarity/STAGE.json` and
runs a stage only when its file is missing. `make study-quad-polarity` runs every stage in order
and then writes the report. A stage is one `python3 studies/quad_polarity.py STAGE --jobs N`, and
`report` writes the report from what the stages hold. All stages together take about 1000 ngspice
runs (about 6 CPU-hours on this machine). The two-quad netlist and its bench are `studies/twoquad.py`.

The hand analysis in `bout/analysis` holds the pair's closed forms (`pair.py`), the quad's closed
gain (`quad.py`), a harmonic-balance model of one or two quads sharing the RF pin (`quad_model.py`,
held to the one-quad ngspice bench in `tests/test_quad_model.py`), the voltage budget, tone level,
R_E material and IREF law (`budget.py`), and the two-quad faults over the corners (`mixer.py`).

## Opening a test structure

Draw it and open it with the kit's technology, so that the PCells and layer colours load:

    make build/gds/ts_hbt_quad_nx4.gds
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -e -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt build/gds/ts_hbt_quad_nx4.gds

Each device instance carries its schematic name in GDS property 1, which KLayout shows in the
instance properties.
