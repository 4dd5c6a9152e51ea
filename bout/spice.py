"""Plain ngspice runs at the locked corners, for studies and for second simulations in tests."""

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from bout import kit

ROOT = Path(__file__).resolve().parent.parent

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


@dataclass(frozen=True)
class Batch:
    log: str
    cpu_s: float


def batch(folder, deck, log_name=None):
    """ngspice -b on deck in folder, with the kit's PDK set; the log is kept beside it.

    A non-zero exit or a line that starts with 'error' fails the run. cpu_s is the user and system
    CPU of the ngspice process alone, from the rusage that wait4 returns, so that a wait for a core
    is not counted.
    """
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")
    folder = Path(folder)
    if not (folder / deck).is_file():
        raise SpiceError(f"{folder / deck} is missing")
    log_path = folder / (log_name or f"{Path(deck).stem}.log")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log_path, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, env=environment, stdout=out,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text(errors="replace")
    if process.returncode != 0 or re.search(r"^\s*error", log, re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"ngspice failed in {folder} ({deck}, exit {process.returncode}):\n{log[-3000:]}")
    return Batch(log, usage.ru_utime + usage.ru_stime)


def write_spiceinit(path):
    """The kit's .spiceinit with ngspice held to one thread, which OMP_NUM_THREADS does not do."""
    text = kit.spiceinit_file().read_text()
    if not text.endswith("\n"):
        text += "\n"
    Path(path).write_text(text + "set num_threads=1\n")
    return Path(path)


def write_deck(deck, folder, netlists=(), corner="tt", temp_c=None, vdd=1.2, seed=None):
    """deck.sp in folder: one deck body with the kit models, the netlists and the .spiceinit beside it.

    The temperature is the corner's unless temp_c is given. A seed runs the mismatch sections
    with ngspice's random generator started from it. $ROOT names the project's root, as in signoff.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder / ".spiceinit")
    temperature = corner_temperature(corner) if temp_c is None else temp_c
    lines = ["* bout study deck", f".temp {temperature}", f".param vdd={vdd}"]
    lines += [f".lib {library} {section}" for library, section in libraries(corner, seed is not None)]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    lines += [f".include {Path(netlist).resolve()}" for netlist in netlists]
    lines.append(deck.replace("$ROOT", str(ROOT)))
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    return folder / "deck.sp"


def run(deck, folder, netlists=(), corner="tt", temp_c=None, vdd=1.2, seed=None):
    """Run one deck body in folder as write_deck writes it; returns its 'name = value' figures."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on the PATH")
    path = write_deck(deck, folder, netlists, corner, temp_c, vdd, seed)
    log = batch(path.parent, path.name, "ngspice.out").log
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
