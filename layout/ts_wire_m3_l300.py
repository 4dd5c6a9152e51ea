import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from bout.testcells import wire_structure  # noqa: E402

wire_structure("ts_wire_m3_l300", "Metal3", length=300.0, width=2.0)
