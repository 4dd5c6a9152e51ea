"""Draws one current_mirror in klayout -zz and writes its ports, or its error, as JSON to out."""

import json
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))

from bout import pcells  # noqa: E402
from bout.primitives.current_mirror import current_mirror  # noqa: E402

arguments = json.loads(globals()["arguments"])
try:
    mirror = current_mirror(pcells.new_layout(), **arguments)
    record = {"ports": mirror.ports}
except ValueError as error:
    record = {"error": str(error)}
with open(globals()["out"], "w") as handle:
    json.dump(record, handle)
