"""Plain ngspice runs at the locked corners, for studies and for second simulations in tests."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from bout import kit

# hbt, res and cap sections and temperature of each locked corner (signoff/mixer.limits.toml)
CORNERS = {
    "tt": (("typ", "typ", "typ"), 27.0),
    "slow_hot": (("wcs", "wcs", "wcs"), 85.0),
    "fast_cold": (("bcs", "bcs", "bcs"), -40.0),
    "hbt_slow_res_fast": (("wcs", "bcs", "typ"), 27.0),
    "hbt_fast_res_slow": (("bcs", "wcs", "typ"), 27.0),
    # the crossings run once outside CI
    "slow_cold": (("wcs", "wcs", "wcs"), -40.0),
    "fast_hot": (("bcs", "bcs", "bcs"), 85.0),
    "hbt_slow_res_fast_cold": (("wcs", "bcs", "typ"), -40.0),
    "hbt_slow_res_fast_hot": (("wcs", "bcs", "typ"), 85.0),
    "hbt_fast_res_slow_cold": (("bcs", "wcs", "typ"), -40.0),
    "hbt_fast_res_slow_hot": (("bcs", "wcs", "typ"), 85.0),
}
LOCKED_CORNERS = ("tt", "slow_hot", "fast_cold", "hbt_slow_res_fast", "hbt_fast_res_slow")


def libraries(corner, mismatch=False):
    """The kit's model sections of a corner; mismatch takes the sections with device mismatch."""
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}")
    suffix = "_mismatch" if mismatch else ""
    hbt, res, cap = CORNERS[corner][0]
    return [("cornerHBT.lib", f"hbt_{hbt}{suffix}"), ("cornerRES.lib", f"res_{res}{suffix}"),
            ("cornerCAP.lib", f"cap_{cap}{suffix}")]


def corner_temperature(corner):
    if corner not in CORNERS:
        raise SpiceError(f"unknown corner {corner!r}")
    return CORNERS[corner][1]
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


def run(deck, folder, netlists=(), corner="tt", temp_c=None, vdd=1.2, seed=None):
    """Run one deck body in folder with the kit models; returns its 'name = value' figures.

    The temperature is the corner's unless temp_c is given. A seed runs the mismatch sections
    with ngspice's random generator started from it.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder / ".spiceinit")
    temperature = corner_temperature(corner) if temp_c is None else temp_c
    lines = ["* bout study deck", f".temp {temperature}", f".param vdd={vdd}"]
    lines += [f".lib {library} {section}" for library, section in libraries(corner, seed is not None)]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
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
