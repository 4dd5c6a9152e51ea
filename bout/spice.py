"""Plain ngspice runs at the kit's typical corner, for studies and for second simulations in tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from bout import kit

LIBRARIES = {
    "tt": [("cornerHBT.lib", "hbt_typ"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")],
}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$")


class SpiceError(RuntimeError):
    pass


def write_spiceinit(path):
    """The kit's .spiceinit with ngspice held to one thread, which OMP_NUM_THREADS does not do."""
    text = kit.spiceinit_file().read_text()
    if not text.endswith("\n"):
        text += "\n"
    Path(path).write_text(text + "set num_threads=1\n")
    return Path(path)


def run(deck, folder, netlists=(), corner="tt", temp_c=27.0, vdd=1.2):
    """Run one deck body in folder with the kit models; returns its 'name = value' figures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder / ".spiceinit")
    lines = ["* bout study deck", f".temp {temp_c}", f".param vdd={vdd}"]
    lines += [f".lib {library} {section}" for library, section in LIBRARIES[corner]]
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines.append(deck)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "ngspice.out").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"ngspice failed in {folder}:\n{log[-3000:]}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 3 or sys.argv[1] != "spiceinit":
        sys.exit("usage: python3 -m bout.spice spiceinit PATH")
    write_spiceinit(sys.argv[2])
