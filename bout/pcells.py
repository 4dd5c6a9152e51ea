"""SG13_dev PCells, placed inside `klayout -zz` with the kit's klayout folder on KLAYOUT_PATH."""

import os
import subprocess
import tempfile

import klayout.db as db

from bout import kit

LIBRARY = "SG13_dev"


class PCellError(RuntimeError):
    pass


def klayout_environment(kit_name=kit.KIT):
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(kit.klayout_dir(kit_name))
    return environment


def new_layout():
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    layout.technology_name = "sg13g2"
    return layout


def place(layout, name, **parameters):
    """A PCell variant; every parameter is handed over as a string ('0.9u')."""
    if db.Library.library_by_name(LIBRARY) is None:
        raise PCellError(f"library {LIBRARY} is not loaded: run under klayout -zz with KLAYOUT_PATH "
                         "set to the kit's klayout folder")
    values = {key: str(value) for key, value in parameters.items()}
    cell = layout.create_cell(name, LIBRARY, values)
    if cell is None:
        raise PCellError(f"{LIBRARY} has no PCell {name}")
    return cell


def run_klayout(script, variables=None, kit_name=kit.KIT, cwd=None):
    """Run a drawing script in klayout -zz; a non-zero exit is an error."""
    command = ["klayout", "-zz", "-r", str(script)]
    for key, value in (variables or {}).items():
        command += ["-rd", f"{key}={value}"]
    # the kit's PCell library keeps fixed file names in TMPDIR, which parallel runs would share
    with tempfile.TemporaryDirectory() as scratch:
        environment = dict(klayout_environment(kit_name), TMPDIR=scratch)
        result = subprocess.run(command, env=environment, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise PCellError(f"klayout failed on {script}:\n{result.stdout}\n{result.stderr}")
    return result
