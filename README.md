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
    make test     # pytest and the own checks, then signoff

`.ci/run` installs what it uses and calls `make test`.

`signoff` is a tool this project needs and does not contain. It judges DRC, LVS, extraction, the
specification rows over corners and mismatch, and the locked files. Its last line is the verdict,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending` with its reason, which CI prints.

## Layout of the repository

| folder | contents |
|---|---|
| `bout/` | the package: `kit.py` (kit paths, layer map, grid, ITF stack), `pcells.py`, `draw.py`, `primitives/`, `checks/`, `analysis/`, `measure/`, `testcells.py` |
| `layout/` | one `klayout -zz` script per test structure, writing `build/gds/CELL.gds` and the ports and intent in `build/gds/CELL.json` |
| `xschem/` | schematics; `make netlists` writes `netlists/` from them |
| `netlists/` | SPICE written by xschem, compared with a fresh netlisting by signoff's rebuilt check |
| `benches/` | ngspice decks; the kit's `.spiceinit` is copied beside them at run time, with `set num_threads=1` added |
| `rules/` | own KLayout scripts measuring LU.b and the wide-line spacing rules (`make check-rules`, see `rules/README.md`) |
| `studies/` | scripts run outside CI, each writing a short report under `doc/studies/` |
| `signoff/` | `primitives.toml`, the locked limits, `pending`, and `faults/` (the patches of the planted faults) |
| `tests/` | pytest; `tests/cases/` holds own inputs and `tests/fixtures/` files from elsewhere |
| `doc/` | `design_review.rst` and short reports |

## Primitives

| primitive | test structures | figures |
|---|---|---|
| `hbt_quad` | `ts_hbt_quad_nx1`, `ts_hbt_quad_nx4` | V_BE offset between the A and B halves at the corners and over 40 mismatch samples |
| `resistor_array` | `ts_resistor_array_4` (rppd, ABBA), `ts_resistor_array_8` (rsil, ABBAABBA) | ratio error of the halves over 40 mismatch samples, value against the PCell's nominal at the corners |
| `degenerated_pair` | `ts_degenerated_pair_re100`, `ts_degenerated_pair_re200` (R_E of 98.5 and 199 ohm) | transconductance and two-tone IIP3 at the corners, against `bout.analysis.pair` |
| `current_mirror` | `ts_current_mirror_1to1` (degenerated), `ts_current_mirror_1to4` | ratio error at the corners and over 40 mismatch samples, output resistance, compliance, IREF pin voltage |
| `guard_ring` | `ts_guard_ring_w0p6`, `ts_guard_ring_w1p2` (one npn13G2 inside) | V_BE of the enclosed device, unchanged by the ring width |
| `shielded_route` | `ts_shielded_route_m3_l50`, `ts_shielded_route_m3_l200_bend`, `ts_bare_route_m3_l50` (no shield) | isolation from an aggressor line, differential and common mode, at 2.4 and 5.8 GHz, shielded and bare; capacitance to the shield per um |

The quad places four npn13G2 in one row as A B B A, so that both pairs share one centroid. The
pair A devices (Q1, Q2) have emitter EA and the pair B devices (Q3, Q4) emitter EB. The collectors
are cross-coupled as in a switching quad (IFP takes Q1 and Q3, IFN takes Q2 and Q4) and the bases
form the two LO phases (LOP on Q1 and Q4, LON on Q2 and Q3).

| port | metal | net |
|---|---|---|
| IFP, IFN | Metal1 | collectors |
| LOP | Metal2 | bases of Q1, Q4 |
| LON | Metal1 | bases of Q2, Q3 |
| EB | Metal3 | emitters of Q3, Q4 |
| EA | Metal4 | emitters of Q1, Q2 |
| SUB | Metal1 | the guard ring of the test structure |

The resistor array places its units in one row in the order of a pattern (one capital letter per
unit), with a dummy at each end. Units of one letter are joined in parallel, and each letter has a
Metal3 band above and below the row that runs the full row, so that a strap from above can land
anywhere. The dummies are tied to a named net through the outermost bands. The degenerated pair
places Q1 and its mirror image Q2 over one such array (ABBA), with R_E of Q1 on the A units, R_E
of Q2 on the B units and both tails joined on the axis.

| port | metal | net |
|---|---|---|
| C1, C2 | Metal1 | collectors |
| B1, B2 | Metal1 | bases, brought out to either side |
| TAIL | Metal4 | the common end of the four units |
| SUB | Metal1 | the guard ring and the dummies |

The current mirror repeats one npn13G2 unit (never `m=`) in a row that shares one centroid for the
reference (R) and the outputs (O), such as ORRO for 1:1 and OOROO for 1:4. The reference is
diode-connected by a Metal1 bar beside its emitter fingers, every base joins one bus (IREF), and
the output collectors join a Metal2 bus (OUT). With degeneration, each device has its own resistor
unit directly under it. There is no base-current compensation, because a beta helper would put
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
the bare one. Each signal and the aggressor end in a 50.6 ohm rsil unit (1 um by 6 um) to GND. The
rsil unit is used because its 1 um width fits the pair's 2 um pitch, where an rppd unit of 50 ohm
would be over 8 um wide. The side shields carry on down to the Metal1 bar that joins the
terminations to GND.

| port | metal | net |
|---|---|---|
| RFP, RFN | Metal3 | the pair, at its near end |
| AGG | Metal3 | the aggressor, at its near end |
| GND | Metal1 | the shields, planes, terminations and guard ring |

The isolation and capacitance limits come from hand calculations on the kit's ITF stack in
`bout.analysis.route`, which `python3 -m bout.analysis.route` prints. The capacitance to the shield
is the plate to both planes, Cohn's fringe of a thick strip between two planes, and the side
shield, 0.271 fF/um in the hand calculation against 0.280 fF/um extracted. The isolation takes the
lines as round wires over the substrate (method of images) over the open length only, which is the
whole route when bare and the 2 um near-end lead when shielded. Magic's extraction keeps only the
nearest line's coupling, so AGG couples into RFN alone, and the shield gains 22.8 dB at 2.4 GHz
against 28.6 dB in the hand calculation (typical corner, `signoff run signoff/primitives.toml`).

Every test structure but the guard ring's own places its primitive inside a guard ring (0.6 um
wide, 1 um clear of the primitive), which is its only substrate tie and carries the SUB or GND
port. Ports on that net drop straight down to the ring's lower side.

## Own checks

Each check reads a GDS and the intent written beside it, prints one line per finding with its
place in um, and exits non-zero on any finding and on a missing, empty or unreadable layout or
intent. One broken file is reported and the files after it are still checked.

`make check-centroid` measures every layout with matched or mirrored devices: the matched groups
of an intent must share one centroid, and mirrored devices must lie symmetric about their axis,
within one 5 nm grid step. The guard-ring and route structures hold nothing to match and are left
out by name, and an intent with nothing to match fails.

`make check-rings` (`bout.checks.rings`) runs on every layout. It traces the nets from their
labels with KLayout's connectivity (Activ, Cont, Metal1 to Metal5 and Via1 to Via4) and reports
each device of the intent's `guard_ring` list that no closed ring on the tie net encloses, each
ring of the intent whose band Activ, pSD or Metal1 leaves open or whose contacts lie more than
0.8 um apart, and each shielded net that lacks its side shield or its plane above or below over
any stretch. A device must lie in the hole of the ring's Activ, and pSD and Metal1 must close
round it, where Metal1 may reach into the device box from the ring to tie a terminal. On the
inside of a bend, the last width/2 + reach of a segment before the corner is left to the next
segment's shield. An intent that names a device the layout lacks, or names nothing to check,
fails.

`make check-rules` runs the own LU.b and wide-line spacing decks on every layout (`rules/README.md`).

## Faults

`signoff/primitives.toml` lists three planted faults, each a patch under `signoff/faults/` that
signoff applies to a copy of the project before it rebuilds the layouts.

| fault | patch | caught by |
|---|---|---|
| `guard_ring_removed` | `ts_hbt_quad_nx4` written without its guard ring | `make check-rings` |
| `collector_emitter_short` | Q1's collector strapped to its emitter on Metal2 in `hbt_quad` | lvs |
| `rppd_contact_spacing` | a contact 0.15 um from the SalBlock of the first rppd unit of every `resistor_array` | drc (the kit's Sal.e, 0.20 um) |

Each drawing runs with its own TMPDIR, in the Makefile and in `bout.pcells.run_klayout`, because
the kit's PCell library writes its preprocessed modules under fixed names in TMPDIR and deletes
them, so that two drawings started together (as the faults check does) can lose each other's file.

## Studies

`studies/` holds scripts that run outside CI and write a short report under `doc/studies/`. Each
report says that it is generated and by what.

| script | report | question |
|---|---|---|
| `studies/quad_im3_sign.py` | `doc/studies/quad_im3_sign.rst` | does one modified quad change the sign of its IM3 with R_E, bias or coupling capacitor |

## Opening a test structure

Draw it and open it with the kit's technology, so that the PCells and layer colours load:

    make build/gds/ts_hbt_quad_nx4.gds
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -e -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt build/gds/ts_hbt_quad_nx4.gds

Each device instance carries its schematic name in GDS property 1, which KLayout shows in the
instance properties.
