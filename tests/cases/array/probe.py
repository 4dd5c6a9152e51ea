"""Draws one resistor_array in klayout -zz and writes its ports and the widths (um) of its Metal1
shapes inside each port's band, or its error, as JSON to out."""

import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))

import klayout.db as db  # noqa: E402

from bout import draw, pcells  # noqa: E402
from bout.primitives.resistor_array import resistor_array  # noqa: E402

arguments = json.loads(globals()["arguments"])
if "order" in arguments:
    arguments["order"] = tuple(arguments["order"])
try:
    layout = pcells.new_layout()
    array = resistor_array(layout, **arguments)
    metal1 = db.Region(array.cell.begin_shapes_rec(draw.layer_index(layout, "Metal1")))
    widths = {}
    for item in array.ports:
        band = draw.box(*item["box"])
        inside = (metal1 & db.Region(db.Box(band.left, band.bottom, band.right, band.top))).merged()
        widths[item["net"]] = sorted({draw.um(polygon.bbox().width()) for polygon in inside.each()})
    record = {"ports": array.ports, "metal1_widths": widths}
except ValueError as error:
    record = {"error": str(error)}
with open(globals()["out"], "w") as handle:
    json.dump(record, handle)
