import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import ROOT, load_cases
DECKS = ("lu_b", "wide_spacing")
BROKEN = ("missing.gds", "garbled.gds", "truncated.gds", "no_cell.gds")
TOLERANCE_UM = 0.001

# exit status of each deck on layouts that hold only part of its input layers, or none
PARTIAL = {
    "no_input.gds": {"lu_b": 2, "wide_spacing": 2},
    "lu_b_no_activ.gds": {"lu_b": 2, "wide_spacing": 0},
    "wide_spacing_no_metal.gds": {"lu_b": 0, "wide_spacing": 2},
    "lu_b_no_nplus.gds": {"lu_b": 0, "wide_spacing": 0},
}

# planted bugs, each applied to a copy of its deck and run on one layout
BUGS = {
    "no_tie_skipped": ("lu_b", "lu_b_no_tie.gds", """\
deliberate test bug: with no tie in the layout, N+ Activ is skipped instead of marked,
so a layout without any tie passes LU.b.
--- lu_b.drc
+++ lu_b.drc
@@ -196,6 +196,5 @@
   candidates.each do |part|
     if edges.empty?
-      center = part.bbox.center
-      markers << [part, center.x * dbu, center.y * dbu, Float::INFINITY]
+      # deliberate test bug: N+ Activ is skipped when the layout holds no tie
       next
     end
"""),
    "lu_b_internal": ("lu_b", "lu_b.gds", """\
deliberate test bug: the tie edges lose their squared length, so the first distance raises
a TypeError inside the deck.
--- lu_b.drc
+++ lu_b.drc
@@ -176,5 +176,6 @@
       dx = edge.p2.x * dbu - x1
       dy = edge.p2.y * dbu - y1
-      edges << [x1, y1, dx, dy, dx * dx + dy * dy]
+      # deliberate test bug: the squared length is left out
+      edges << [x1, y1, dx, dy]
     end
   end
"""),
    "wide_spacing_internal": ("wide_spacing", "wide_spacing.gds", """\
deliberate test bug: the facing stretch loses its spacing, so the first comparison raises
a NoMethodError inside the deck.
--- wide_spacing.drc
+++ wide_spacing.drc
@@ -95,5 +95,6 @@
   place = RBA::DPoint.new((a.x + b.x + piece_low.x + piece_high.x) / 4.0,
                           (a.y + b.y + piece_low.y + piece_high.y) / 4.0)
-  [high - low, place, spacing]
+  # deliberate test bug: the spacing is left out
+  [high - low, place]
 end
 
"""),
    "wide_spacing_unparsable": ("wide_spacing", "lu_b.gds", """\
deliberate test bug: an unclosed parameter list, so KLayout cannot parse the deck and exits
with 1 before any line of it runs.
--- wide_spacing.drc
+++ wide_spacing.drc
@@ -77,5 +77,6 @@
 # The facing stretch between a piece of the wide line's edge and the other edge of a pair, as
 # [run, place, spacing] in dbu, or nil where the piece does not face the other edge.
-def facing(piece, other)
+# deliberate test bug: the parameter list is not closed
+def facing(piece, other
   t1 = projected(piece.p1, other)
   t2 = projected(piece.p2, other)
"""),
}

MARKER = re.compile(r"^(\S+) (\S+) at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um: (\d+\.\d{3}|inf) um$")
COUNT = re.compile(r"^(\w+) markers: (\d+)$")


@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str


def parse(deck, stdout):
    markers, count, stray = [], None, []
    for line in stdout.splitlines():
        if match := MARKER.match(line):
            rule, layer, x, y, value = match.groups()
            markers.append((rule, layer, float(x), float(y), float(value)))
        elif (match := COUNT.match(line)) and match.group(1) == deck:
            count = int(match.group(2))
        elif line.strip():
            stray.append(line)
    return markers, count, stray


def planted(bug, folder):
    """A copy of the deck with the bug applied, named as the deck so that its count line matches."""
    deck, _, text = BUGS[bug]
    patch = shutil.which("patch")
    assert patch, "patch is not on the PATH"
    copy = folder / bug / f"{deck}.drc"
    copy.parent.mkdir(parents=True)
    shutil.copyfile(ROOT / "rules" / f"{deck}.drc", copy)
    result = subprocess.run([patch, "--batch", "--fuzz=0", "--no-backup-if-mismatch", str(copy)],
                            input=text, capture_output=True, text=True)
    assert result.returncode == 0, f"{bug} does not apply: {result.stdout}{result.stderr}"
    return copy


def run_deck(klayout, deck_file, gds, folder, extra=()):
    command = [klayout, "-b", "-r", str(deck_file), "-rd", f"input={gds}", *extra]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder, timeout=300)
    return Run(result.returncode, result.stdout, result.stderr)


@pytest.fixture(scope="module")
def rule_runs(tmp_path_factory):
    """Every deck on every test layout, run in parallel because KLayout takes seconds to start."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on the PATH"
    out = tmp_path_factory.mktemp("rules")
    cases = load_cases("rules").draw(out)

    jobs = {}
    for deck in DECKS:
        deck_file = ROOT / "rules" / f"{deck}.drc"
        for name in (f"{deck}.gds", f"{deck}_clean.gds") + BROKEN + tuple(PARTIAL):
            jobs[deck, name] = (deck_file, out / name, ())
        report = f"report={out / 'missing' / f'{deck}.lyrdb'}"
        jobs[deck, "unwritable_report"] = (deck_file, out / f"{deck}_clean.gds", ("-rd", report))
    jobs["lu_b", "lu_b_no_tie.gds"] = (ROOT / "rules" / "lu_b.drc", out / "lu_b_no_tie.gds", ())
    for bug, (_, name, _) in BUGS.items():
        jobs[bug, name] = (planted(bug, out / "bugs"), out / name, ())

    with ThreadPoolExecutor(max_workers=8) as pool:
        futures = {key: pool.submit(run_deck, klayout, deck_file, gds, out, extra)
                   for key, (deck_file, gds, extra) in jobs.items()}
        runs = {key: future.result() for key, future in futures.items()}
    return cases, runs


@pytest.mark.parametrize("deck", DECKS)
def test_every_line_is_a_marker_or_the_count(rule_runs, deck):
    _, runs = rule_runs
    for name in (f"{deck}.gds", f"{deck}_clean.gds"):
        run = runs[deck, name]
        markers, count, stray = parse(deck, run.stdout)
        assert not stray, f"{deck} on {name} printed unparsed lines: {stray}"
        assert count == len(markers), f"{deck} on {name}: count line {count}, {len(markers)} markers"
        assert run.stdout.rstrip().splitlines()[-1].startswith(f"{deck} markers:")


@pytest.mark.parametrize("deck", DECKS)
def test_markers_match_cases(rule_runs, deck):
    cases, runs = rule_runs
    run = runs[deck, f"{deck}.gds"]
    assert run.returncode == 1, f"{deck} exit {run.returncode}: {run.stderr}"
    markers, _, _ = parse(deck, run.stdout)

    problems = []
    hits = {case.name: [] for case in cases[f"{deck}.gds"]}
    for marker in markers:
        rule, layer, x, y, value = marker
        owners = [case for case in cases[f"{deck}.gds"] if case.holds(x, y)]
        if len(owners) != 1:
            problems.append(f"marker {marker} lies in {len(owners)} cases")
            continue
        case = owners[0]
        hits[case.name].append(marker)
        if case.expected is None:
            problems.append(f"{case.name} should be clean, got {marker}")
        elif (rule, layer) != (case.rule, case.layer):
            problems.append(f"{case.name} expects {case.rule} on {case.layer}, got {marker}")
        elif abs(value - case.expected) > TOLERANCE_UM:
            problems.append(f"{case.name} drawn at {case.expected:.4f} um, reported {value:.3f} um")
    for case in cases[f"{deck}.gds"]:
        if case.expected is not None and len(hits[case.name]) != 1:
            problems.append(f"{case.name} needs one marker, got {len(hits[case.name])}")
    assert not problems, "\n".join(problems)


@pytest.mark.parametrize("deck", DECKS)
def test_clean_cases_pass(rule_runs, deck):
    cases, runs = rule_runs
    assert cases[f"{deck}_clean.gds"], "no clean cases drawn"
    run = runs[deck, f"{deck}_clean.gds"]
    markers, count, _ = parse(deck, run.stdout)
    assert run.returncode == 0, f"{deck} exit {run.returncode}: {markers} {run.stderr}"
    assert count == 0 and not markers


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("name", BROKEN)
def test_broken_layout_fails(rule_runs, deck, name):
    _, runs = rule_runs
    run = runs[deck, name]
    markers, count, _ = parse(deck, run.stdout)
    assert run.returncode == 2, f"{deck} on {name} exit {run.returncode}"
    assert count is None and not markers
    assert f"ERROR {deck}:" in run.stderr


@pytest.mark.parametrize("deck", DECKS)
def test_unwritable_report_fails(rule_runs, deck):
    _, runs = rule_runs
    run = runs[deck, "unwritable_report"]
    markers, count, _ = parse(deck, run.stdout)
    assert run.returncode == 2, f"{deck} exit {run.returncode}: {run.stderr}"
    assert count is None and not markers
    assert f"ERROR {deck}: report" in run.stderr


# layouts with only part of the input

@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("name", PARTIAL)
def test_partial_input(rule_runs, deck, name):
    _, runs = rule_runs
    run = runs[deck, name]
    markers, count, stray = parse(deck, run.stdout)
    expected = PARTIAL[name][deck]
    assert run.returncode == expected, f"{deck} on {name} exit {run.returncode}: {run.stderr}"
    if expected == 0:
        assert count == 0 and not markers and not stray
    else:
        assert count is None and not markers
        assert f"ERROR {deck}:" in run.stderr


# LU.b without any tie

def no_tie_problems(cases, run):
    problems = []
    if run.returncode != 1:
        problems.append(f"exit {run.returncode}, expected 1")
    markers, count, stray = parse("lu_b", run.stdout)
    if stray:
        problems.append(f"unparsed lines {stray}")
    if count != len(markers):
        problems.append(f"count line {count}, {len(markers)} markers")
    for marker in markers:
        if not any(case.holds(marker[2], marker[3]) for case in cases):
            problems.append(f"marker {marker} lies in no case")
    for case in cases:
        inside = [marker for marker in markers if case.holds(marker[2], marker[3])]
        if case.expected is None:
            if inside:
                problems.append(f"{case.name} should be clean, got {inside}")
            continue
        if len(inside) != 1:
            problems.append(f"{case.name} needs one marker, got {len(inside)}")
            continue
        rule, layer, x, y, value = inside[0]
        left, bottom, right, top = case.area
        if (rule, layer) != ("LU.b", "N+Activ") or not math.isinf(value):
            problems.append(f"{case.name} expects LU.b N+Activ inf, got {inside[0]}")
        if abs(x - (left + right) / 2) > TOLERANCE_UM or abs(y - (bottom + top) / 2) > TOLERANCE_UM:
            problems.append(f"{case.name} marker at ({x}, {y}), not at the centre of {case.area}")
    return problems


def test_no_tie_marks_every_nplus_area(rule_runs):
    cases, runs = rule_runs
    assert sum(case.expected is not None for case in cases["lu_b_no_tie.gds"]) == 2
    problems = no_tie_problems(cases["lu_b_no_tie.gds"], runs["lu_b", "lu_b_no_tie.gds"])
    assert not problems, "\n".join(problems)


def test_no_tie_catches_skipped_branch(rule_runs):
    cases, runs = rule_runs
    run = runs["no_tie_skipped", "lu_b_no_tie.gds"]
    markers, count, _ = parse("lu_b", run.stdout)
    assert run.returncode == 0 and count == 0 and not markers, "the planted bug should pass the layout"
    assert no_tie_problems(cases["lu_b_no_tie.gds"], run)


# internal errors

@pytest.mark.parametrize("bug, deck", [("lu_b_internal", "lu_b"), ("wide_spacing_internal", "wide_spacing")])
def test_internal_error_has_own_status(rule_runs, bug, deck):
    _, runs = rule_runs
    run = runs[bug, BUGS[bug][1]]
    markers, count, _ = parse(deck, run.stdout)
    assert run.returncode == 3, f"{bug} exit {run.returncode}: {run.stderr}"
    assert count is None and not markers
    assert re.search(rf"^ERROR {deck}: internal error at {deck}\.drc:\d+: \w+", run.stderr, re.MULTILINE)


def test_unparsable_deck_exits_without_count(rule_runs):
    _, runs = rule_runs
    run = runs["wide_spacing_unparsable", "lu_b.gds"]
    markers, count, _ = parse("wide_spacing", run.stdout)
    assert run.returncode == 1 and count is None and not markers


# make check-rules

def start_check_rules(folder, decks, layouts):
    make = shutil.which("make")
    assert make, "make is not on the PATH"
    command = [make, "--no-print-directory", "-f", str(ROOT / "mk" / "rules.mk"), "check-rules",
               f"KLAYOUT={shutil.which('klayout')}", f"RULES_DECKS={' '.join(map(str, decks))}",
               f"RULES_GDS={' '.join(map(str, layouts))}", f"RULES_REPORTS={folder / 'reports'}"]
    return subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=ROOT)


def check_rules_summary(process):
    stdout, stderr = process.communicate(timeout=600)
    lines = stdout.splitlines()
    assert "== check-rules results" in lines, stdout + stderr
    results = {}
    for line in lines[lines.index("== check-rules results") + 1:]:
        check, gds, outcome = line.split(" ", 2)
        results[check, Path(gds).name] = outcome
    return process.returncode, results


def test_check_rules_names_every_status(tmp_path):
    cases = tmp_path / "cases"
    load_cases("rules").draw(cases)
    decks = [ROOT / "rules" / f"{deck}.drc" for deck in DECKS]
    bugs = [planted(bug, tmp_path / "bugs") for bug in ("lu_b_internal", "wide_spacing_unparsable")]
    clean = start_check_rules(tmp_path / "clean", decks, [cases / "lu_b_clean.gds"])
    mixed = start_check_rules(tmp_path / "mixed", decks, [cases / "lu_b.gds", cases / "no_input.gds"])
    broken = start_check_rules(tmp_path / "broken", bugs, [cases / "lu_b.gds"])

    status, results = check_rules_summary(clean)
    assert status == 0, results
    assert results == {("lu_b", "lu_b_clean.gds"): "pass", ("wide_spacing", "lu_b_clean.gds"): "pass"}

    status, results = check_rules_summary(mixed)
    assert status != 0
    assert results == {
        ("lu_b", "lu_b.gds"): "markers",
        ("wide_spacing", "lu_b.gds"): "pass",
        ("lu_b", "no_input.gds"): "bad input (2)",
        ("wide_spacing", "no_input.gds"): "bad input (2)",
    }

    status, results = check_rules_summary(broken)
    assert status != 0
    assert results == {
        ("lu_b", "lu_b.gds"): "internal error (3)",
        ("wide_spacing", "lu_b.gds"): "error (1 without a count line)",
    }
