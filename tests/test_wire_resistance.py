import importlib.util
import json

import pytest

from bout import kit
from conftest import ROOT

spec = importlib.util.spec_from_file_location("wire_resistance_fd", ROOT / "studies" / "wire_resistance_fd.py")
fd = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fd)

CASES = fd.read_cases()
# the solved sections resolve each cut by four to five cells; their sum agrees with one whole solve to 0.01 %
TOLERANCE = 0.005
# square counting reads the corner square of a bend as 1.39 squares, the solve as 0.56
MISSES = {
    "m3_bend": "a bend read as 1.39 squares, not 0.56: extracted 3.5513 ohm, solved 3.4784 ohm (+2.10 %)",
    "m1_bend_no_vias": "a bend read as 1.39 squares, not 0.56: extracted 9.6139 ohm, solved 9.5186 ohm (+1.00 %)",
}


def test_the_committed_cases_are_the_listed_ones():
    assert [case["name"] for case in CASES] == ["m3_bend", "m5_straight", "tm1_straight", "m1_bend_no_vias",
                                                "m2_narrow"]


# the solver against hand calculations

@pytest.mark.parametrize("squares", [1, 10])
def test_a_strip_solves_to_its_squares(squares):
    assert fd.strip_squares(squares) == pytest.approx(squares, rel=1e-9)


def test_two_stacked_sheets_halve_the_strip():
    """Two sheets of 10 squares side by side in the stack, both held at both ends: 5 squares."""
    step = 1 / 21
    length = 10 + step
    strip = (0, 0, length, 1)
    ends = [(0, 0, step, 1), (length - step, 0, length, 1)]
    ports = [(name, sheet, end) for sheet in (0, 1) for name, end in zip("ab", ends)]
    ohm = fd.solve(step, strip, [(1.0, [strip]), (1.0, [strip])], [], ports)
    assert ohm == pytest.approx(5.0, rel=1e-9)


def test_cuts_in_parallel():
    """Four cuts of 9 ohm between a sheet held at 1 V and one held at 0 V: 2.25 ohm."""
    step = 0.05
    pad = (0, 0, 2, 0.5)
    cuts = [(0, 1, (left, 0.15, left + 0.2, 0.35), 9.0) for left in (0.1, 0.6, 1.1, 1.6)]
    ohm = fd.solve(step, pad, [(0.1, [pad]), (0.1, [pad])], cuts, [("a", 0, pad), ("b", 1, pad)])
    assert ohm == pytest.approx(2.25, rel=1e-9)


def test_the_corner_square():
    """The corner square of a right-angle bend of equal widths counts about 0.56 squares."""
    assert 0.555 < fd.corner_squares() < 0.57


# the case file

@pytest.mark.parametrize("text, message", [
    (None, "case file missing"),
    ("[{\"name\": \"m3_bend\", ", "Expecting"),
    ("{}", "not a list of cases"),
    ('[{"name": "a", "metal": "Metal3", "width": 3.32}]', "not name, metal, width and legs"),
    ('[{"name": "a", "metal": "Metal9", "width": 3.32, "legs": [10]}]', "no wire metal"),
    ('[{"name": "a", "metal": "Metal3", "width": -1, "legs": [10]}]', "positive um on the grid"),
    ('[{"name": "a", "metal": "Metal3", "width": 3.321, "legs": [10]}]', "positive um on the grid"),
    ('[{"name": "a", "metal": "Metal3", "width": 3.32, "legs": [10, 10, 10]}]', "one leg, or two"),
])
def test_a_garbled_or_missing_case_file_fails(tmp_path, text, message):
    path = tmp_path / "cases.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(fd.CaseError, match=message):
        fd.read_cases(path)


def test_the_case_file_reads_back(tmp_path):
    path = tmp_path / "cases.json"
    path.write_text(json.dumps(CASES))
    assert fd.read_cases(path) == CASES


# the cases

@pytest.fixture(scope="module")
def stack():
    return kit.read_itf()


@pytest.fixture(scope="module")
def solved(stack):
    corner = fd.corner_squares()
    return {case["name"]: fd.fd_ohm(case, stack, corner=corner) for case in CASES}


def marked(case):
    reason = MISSES.get(case["name"])
    marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
    return pytest.param(case, marks=marks, id=case["name"])


@pytest.mark.parametrize("case", [marked(case) for case in CASES])
def test_extraction_against_the_solve(stack, solved, case):
    ohm = fd.extracted_ohm(case, stack)
    assert ohm == pytest.approx(solved[case["name"]], rel=TOLERANCE), f"{ohm:.4f} ohm"


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_hand_rule_against_the_solve(stack, solved, case):
    assert fd.hand_ohm(case, stack) == pytest.approx(solved[case["name"]], rel=TOLERANCE)
