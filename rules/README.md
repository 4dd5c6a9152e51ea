# Rule decks

The two KLayout DRC decks in this folder measure rules of the IHP SG13G2 kit on a layout and print
every violation with its place and its measured value, one line each:

    RULE LAYER at (X, Y) um: VALUE um

RULE is the kit's rule name and LAYER the checked layer, each one word (`LU.b N+Activ`,
`Mn.e Metal3`). X and Y give the place in um in the coordinates of the top cell, and VALUE is the
measured distance or spacing in um. All three are printed with three decimals. The last line is
`lu_b markers: N` or `wide_spacing markers: N`. Errors go to standard error as
`ERROR DECK: message`, and no marker or count line is printed after an error.

| exit status | meaning |
|---|---|
| 0 | no marker |
| 1 | at least one marker |
| 2 | bad input: missing or unreadable layout, no top cell, more than one top cell without `-rd top`, none of the deck's input layers under the top cell, or a report file that cannot be written |
| 3 | internal error of the deck, printed as `ERROR DECK: internal error at FILE:LINE: CLASS: message` |

Each deck catches every error raised while it runs and exits with 3, because KLayout itself exits
with 1 on an uncaught error. A deck that cannot be parsed never runs, so KLayout exits with 1 and
prints no count line. A caller must therefore take status 1 as markers only when the last line is
the count line, as `make check-rules` does.

A deck reports an empty input with status 2. The top cell is taken with all its subcells.

| deck | empty input |
|---|---|
| `lu_b.drc` | no shape on Activ 1/0 |
| `wide_spacing.drc` | no shape on any of Metal1 8/0, Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0 and TopMetal2 134/0 |

Only these datatypes count, so a layout with Activ:mask 1/20 or Metal1:pin 8/2 alone is
still empty. A layout without Activ has nothing that LU.b can measure, and such a run usually
means a wrong file or a layer map that does not match. A layout that holds Activ but no N+ Activ
in PWell (a resistor array framed by ties, for example) passes LU.b with no marker. In the same
way, a layout with metal on one checked layer only, or with no line wide enough for any rule,
passes the spacing deck.

## Use

    klayout -b -r rules/lu_b.drc -rd input=build/gds/ts_hbt_quad_nx4.gds
    klayout -b -r rules/wide_spacing.drc -rd input=build/gds/ts_hbt_quad_nx4.gds -rd report=quad.lyrdb
    make check-rules

`-rd top=CELL` names the top cell where a file holds several, and `-rd report=FILE.lyrdb` also
writes the markers to a KLayout report database. `make check-rules` runs both decks on every
layout in `RULES_GDS` (by default `build/gds/*.gds`). It runs all of them even after a failure,
writes the report databases and the printed lines of each run to `build/rules/`, lists the result
of each run and fails unless every run passed. The decks need neither the kit nor `PDK_ROOT`,
because the layer numbers are written into them.

| result | exit status and last line |
|---|---|
| `pass` | 0 and `DECK markers: 0` |
| `markers` | 1 and a count line with a non-zero count |
| `bad input (2)` | 2 |
| `internal error (3)` | 3 |
| `error (N without a count line)` | 0 or 1 without the count line last, for example a deck that does not parse |
| `error (N)` | any other status |

## LU.b

Every part of an N+ Activ area in PWell must lie within 20 um of a substrate tie. The layers are
derived as in the kit's own latch-up table.

| layer | derivation |
|---|---|
| PWell | layout extent, less NWell 31/0 and PWell:block 46/21 |
| N+ Activ | Activ 1/0 in PWell, covered by neither pSD 14/0 nor nSD:block 7/21 |
| substrate tie | Activ and pSD in PWell, holding a Cont 6/0 under Metal1 8/0 |

The kit's own LU.b (`feol/7_2_latchup.drc`, included by `ihp-sg13g2.drc`) measures to any P+
Activ in PWell, contacted or not, and flags an N+ area only when no part of it comes within reach
of one. This deck measures every part of the area and asks for a contact under Metal1 on every
tie, so that a P+ island without a contact cannot pass as a tie. The P+ ring that the npn13G2
PCell draws around its TRANS area holds no contact and is therefore no tie here, although the
kit's LU.b counts it. N+ Activ near such a ring is measured to the nearest contacted tie instead.
The kit checks the contacts of substrate ties with LU.d1, which limits the tie Activ to 6 um
beyond a Cont and exempts device rings (P+ Activ in PWell whose hole covers TRANS or pnpMPA),
abutted ties and varicap ties. LU.d1 is only in `sg13g2_maximal.drc`, which holds no LU.b. The
collector Activ of an npn13G2 counts as N+, as in the kit. Its emitter is drawn on Activ:mask 1/20
under nSD:block and does not.

The ties are first grown by a polygon inscribed in a circle of just under 20 um, and every piece
of N+ Activ left outside is measured exactly. The distance to the nearest tie edge is maximised
over the piece by branch and bound, which resolves it to 0.1 nm. One marker is printed for each
piece whose largest distance exceeds 20 um, at the point of that largest distance. A layout with
N+ Activ and no tie at all gives `inf` as the value, placed at the centre of each N+ area.

## Wide-line spacing

| rule | layers | line wider than (um) | parallel run above (um) | minimum spacing (um) |
|---|---|---|---|---|
| M1.e | Metal1 8/0 | 0.30 | 1.0 | 0.22 |
| Mn.e | Metal2 10/0, Metal3 30/0, Metal4 50/0, Metal5 67/0 | 0.39 | 1.0 | 0.24 |
| M1.f, Mn.f | Metal1 to Metal5 | 10.0 | 10.0 | 0.60 |
| TM2.bR | TopMetal2 134/0 | 5.0 | 50.0 | 5.0 |

The wide part of a line is found by shrinking and regrowing the metal by half the width limit, so
a line exactly at the limit is not wide. The spacing is measured with the projection metric on the
whole metal layer, so only real edges are paired and metal in between shields the measurement.
A pair is reported where the part of one edge that bounds a wide line faces the other edge over a
run above the limit and closer than the minimum spacing. A spacing equal to the minimum passes.
A notch inside one polygon is measured as a space. A run that is broken by a jog counts as two
runs.

## Tests

`tests/test_rules.py` draws its layouts with `tests/cases/rules/make_cases.py` into a temporary
folder and runs both decks on them with `klayout` (the test fails if KLayout is missing). LU.b has
N+ Activ at 19.9 and 20.1 um from a tie, each spacing rule a gap one 5 nm grid step under its
minimum and one exactly at it, and each width and run limit a line exactly at the limit and one
grid step over it. Only the cases past a limit may give a marker. Every reported value is compared
with the value computed from the drawn coordinates to 0.001 um. A layout without any tie must give
exactly one `inf` marker at the centre of each N+ area in PWell and none for N+ Activ in NWell.

A missing file, random bytes, a truncated GDS, a GDS without a cell, a GDS with only layers that
neither deck reads and a report path in a missing folder must each end with exit status 2. Layouts
with only part of the input layers (ties without N+ Activ, metal without Activ, Activ with metal
only as pins) must end with status 0 or 2 as given in the table above.

Planted bugs are applied with `patch` to copies of the decks in the temporary folder. A copy of
LU.b that skips N+ Activ when no tie exists must fail the layout without a tie. Copies that raise
an error inside the deck must exit with 3, and a copy that does not parse must exit with 1 without
a count line. `make check-rules` is run from `mk/rules.mk` on these layouts and decks, and its
summary must name every status as listed above.
