"""Own layout checks: each reads a GDS and the intent written beside it."""

import json
from pathlib import Path

import klayout.db as db

from bout.primitives import DEVICE_PROPERTY


class CheckError(RuntimeError):
    pass


def read_layout(gds):
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"layout missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"layout unreadable: {path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def read_record(gds):
    """The ports and intent that the drawing script wrote beside the GDS."""
    path = Path(gds).with_suffix(".json")
    if not path.is_file():
        raise CheckError(f"intent missing: {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CheckError(f"intent unreadable: {path}: {error}") from error
    if not isinstance(record, dict):
        raise CheckError(f"{path}: not a JSON object")
    for key in ("cell", "ports", "intent"):
        if key not in record:
            raise CheckError(f"{path}: no {key}")
    return record


def _instance_name(layout, instance):
    return layout.properties_hash(instance.prop_id).get(DEVICE_PROPERTY) if instance.prop_id else None


def _group_cells(layout, top):
    """Cells that hold a named instance anywhere below them."""
    groups = set()
    # by hierarchy depth, so that every child is decided before its parents
    cells = [top.cell_index()] + list(top.called_cells())
    for index in sorted(cells, key=lambda index: layout.cell(index).hierarchy_levels()):
        if any(_instance_name(layout, instance) is not None or instance.cell_index in groups
               for instance in layout.cell(index).each_inst()):
            groups.add(index)
    return groups


def named_devices(layout, top):
    """(name, cell, transformation into the top cell) of every named device.

    A named instance whose cell holds named instances itself (a primitive placed in a block) is a
    group, not a device: its name prefixes those below it, as in "QA/Q1".
    """
    groups = _group_cells(layout, top)
    seen = set()
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        instance = iterator.current_inst_element().inst()
        name = _instance_name(layout, instance)
        if name is not None and iterator.inst_cell().cell_index() not in groups:
            prefix = [_instance_name(layout, element.inst()) for element in iterator.path()]
            name = "/".join([part for part in prefix if part is not None] + [name])
            if name in seen:
                raise CheckError(f"device {name} is drawn twice")
            seen.add(name)
            yield name, iterator.inst_cell(), iterator.trans() * iterator.inst_trans()
        iterator.next()


def require_object(value, keys, what):
    """value as a JSON object holding every key, else an error naming what it is."""
    if not isinstance(value, dict):
        raise CheckError(f"{what} is not an object")
    for key in keys:
        if key not in value:
            raise CheckError(f"{what} has no {key}")
    return value


def check_files(findings, paths):
    """Print the findings of every layout, or an error line for one that can't be checked; returns the status."""
    status = 0
    for gds in paths:
        try:
            lines = findings(gds)
        except Exception as error:
            # one broken file must not hide the files after it
            message = str(error) if isinstance(error, CheckError) else f"{type(error).__name__}: {error}"
            print(f"error: {message}" if str(gds) in message else f"error: {gds}: {message}")
            status = 1
            continue
        for line in lines:
            print(line)
        status |= bool(lines)
        if not lines:
            print(f"{gds}: no finding")
    return status
