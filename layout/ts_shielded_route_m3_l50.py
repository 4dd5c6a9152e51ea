import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from bout.testcells import shielded_route_structure  # noqa: E402

shielded_route_structure("ts_shielded_route_m3_l50", [(0, 50), (0, 0)])
