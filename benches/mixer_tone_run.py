"""The tone bench as signoff runs it: both levels at a corner, the lower level alone on a mismatch sample.

Writes its deck from benches/mixer_tone.sp with signoff's header and netlist, runs ngspice in
$SIGNOFF_DIR and prints the figures of benches/mixer_tone.py.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bout import spice  # noqa: E402
import mixer_tone  # noqa: E402

TEMPLATE = ROOT / "benches" / "mixer_tone.sp"


def corner_deck(text):
    return text


def sample_deck(text):
    """The LO-alone run, then the lower level alone."""
    control = text.index(".control")
    body = text[:control].replace(".param scale = 1\n", f".param scale = {mixer_tone.LEVELS['low']}\n")
    if f".param scale = {mixer_tone.LEVELS['low']}\n" not in body:
        raise SystemExit(f"{TEMPLATE.name} has no '.param scale = 1'")
    levels = text.find("* the two levels", control)
    if levels < 0:
        raise SystemExit(f"{TEMPLATE.name} has no '* the two levels' part")
    first = text[control:levels]
    run = re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text[levels:], re.MULTILINE)
    if not run:
        raise SystemExit(f"{TEMPLATE.name} has no tran line for the levels")
    return body + first + f"""reset
tran {run.group(1)} {run.group(2)} {run.group(3)} {run.group(4)}
linearize
let vif = v(ifp) - v(ifn)
let vpin = v(rfp) - v(rfn)
wrdata tone_low.txt vif vpin
rusage all
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist, TEMPLATE):
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
    sample = bool(os.environ.get("SIGNOFF_SEED", "").strip())
    text = TEMPLATE.read_text()
    body = sample_deck(text) if sample else corner_deck(text)
    lines = body.splitlines()
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    (folder / "tone.sp").write_text(deck)
    spice.write_spiceinit(folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "tone.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SystemExit(f"ngspice failed in {folder}:\n{log[-2000:]}")
    figures = mixer_tone.measure_sample(folder) if sample else mixer_tone.measure(folder)
    figures.append(f"analysis_s = {mixer_tone.analysis_seconds(log):.2f}")
    print("\n".join(figures))


if __name__ == "__main__":
    main()
