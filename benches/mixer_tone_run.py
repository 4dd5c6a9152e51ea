"""The tone bench as signoff runs it: both levels at a corner, the lower level alone on a mismatch sample.

Writes its deck from benches/mixer_tone.sp with signoff's header and netlist, runs ngspice in
$SIGNOFF_DIR and prints the figures of benches/mixer_tone.py and the CPU time of the run. A fault's
build writes build/bench/tone_levels, naming the one level that its runs take.
"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bout import spice  # noqa: E402
from bout.measure import MeasureError  # noqa: E402
import mixer_tone  # noqa: E402

TEMPLATE = ROOT / "benches" / "mixer_tone.sp"
LEVELS_FILE = ROOT / "build" / "bench" / "tone_levels"
LEVEL_MARK = re.compile(r"^\* level (\w+)\n", re.MULTILINE)


def level_deck(text, levels):
    """The template with the runs of the named levels alone."""
    marks = list(LEVEL_MARK.finditer(text))
    if not marks:
        raise SystemExit(f"{TEMPLATE.name} has no '* level NAME' part")
    names = [mark.group(1) for mark in marks]
    if sorted(names) != sorted(mixer_tone.LEVELS):
        raise SystemExit(f"{TEMPLATE.name} has the levels {names}, not {sorted(mixer_tone.LEVELS)}")
    end = text.find(".endc", marks[-1].end())
    if end < 0:
        raise SystemExit(f"{TEMPLATE.name} has no .endc after its levels")
    blocks = {mark.group(1): text[mark.start():(marks[index + 1].start() if index + 1 < len(marks) else end)]
              for index, mark in enumerate(marks)}
    unknown = [name for name in levels if name not in blocks]
    if unknown or not levels:
        raise SystemExit(f"no level {unknown or levels} in {TEMPLATE.name}")
    return text[:marks[0].start()] + "".join(blocks[name] for name in levels) + text[end:]


def chosen_levels(sample):
    """Both levels at a corner, the lower alone on a sample or where a fault's build asks for it."""
    if LEVELS_FILE.exists():
        words = LEVELS_FILE.read_text().split()
        if words != ["low"]:
            raise SystemExit(f"{LEVELS_FILE} must hold the one word 'low', not {words}")
        return ["low"]
    return ["low"] if sample else ["high", "low"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist, TEMPLATE):
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    levels = chosen_levels(sample)
    lines = level_deck(TEMPLATE.read_text(), levels).splitlines()
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    (folder / "tone.sp").write_text(deck)
    spice.write_spiceinit(folder / ".spiceinit")
    try:
        run = spice.batch(folder, "tone.sp", "ngspice.log")
    except spice.SpiceError as error:
        raise SystemExit(str(error)) from None
    try:
        figures = mixer_tone.measure(folder) if levels == ["high", "low"] else mixer_tone.measure_sample(folder)
    except MeasureError as error:
        raise SystemExit(f"tone bench: {error}") from None
    figures.append(f"cpu_s = {run.cpu_s:.2f}")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
