"""CPU time of the ngspice runs of one signoff run of the mixer, summed by kind of run.

Every bench of signoff/mixer.toml prints cpu_s, the user and system CPU of its ngspice process.
This script reads those figures from the run's logs (by default build/signoff/mixer) and prints a
table in reStructuredText for doc/ff_mixer.rst.
"""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)
KINDS = ("tone, corners", "tone, mismatch samples", "tone, under the IIP3 faults", "gain, match and dc, corners",
         "gain under its fault", "noise at tt")


def kind(path):
    """The kind of run of a log, from its place in the run folder."""
    parts = path.parts
    if "spec" not in parts:
        raise ValueError(f"{path}: not a bench run")
    bench, point = parts[parts.index("spec") + 1], parts[parts.index("spec") + 2]
    fault = "faults" in parts
    if bench == "tone":
        return "tone, under the IIP3 faults" if fault else (
            "tone, mismatch samples" if "_sample_" in point else "tone, corners")
    if bench in ("gain", "match", "dc"):
        return "gain under its fault" if fault else "gain, match and dc, corners"
    if bench == "noise":
        return "noise at tt"
    raise ValueError(f"{path}: unknown bench {bench}")


def count(folder):
    """{kind: (runs, CPU seconds)} over every run.log and command.log under folder."""
    totals = {}
    logs = sorted(path for name in ("run.log", "command.log") for path in Path(folder).rglob(name)
                  if "spec" in path.parts)
    if not logs:
        raise SystemExit(f"{folder} holds no bench run")
    for log in logs:
        values = FIGURE.findall(log.read_text(errors="replace"))
        if len(values) != 1:
            raise SystemExit(f"{log}: {len(values)} cpu_s figures, one expected")
        try:
            seconds = float(values[0])
        except ValueError:
            raise SystemExit(f"{log}: cpu_s {values[0]!r} is not a number") from None
        runs, total = totals.get(kind(log.relative_to(folder)), (0, 0.0))
        totals[kind(log.relative_to(folder))] = (runs + 1, total + seconds)
    return totals


def table(totals):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - kind of run", "     - runs", "     - CPU each (s)",
             "     - CPU total (min)"]
    for name in KINDS:
        if name in totals:
            runs, seconds = totals[name]
            lines += [f"   * - {name}", f"     - {runs}", f"     - {seconds / runs:.0f}", f"     - {seconds / 60:.1f}"]
    runs = sum(runs for runs, _ in totals.values())
    seconds = sum(seconds for _, seconds in totals.values())
    return "\n".join(lines + ["   * - all ngspice runs", f"     - {runs}", "     -", f"     - {seconds / 60:.1f}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "signoff" / "mixer"))
    arguments = parser.parse_args(argv)
    try:
        print(table(count(arguments.folder)))
    except ValueError as error:
        sys.exit(str(error))


if __name__ == "__main__":
    main()
