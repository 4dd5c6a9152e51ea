import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from bout import structure  # noqa: E402
from bout.blocks import ff_mixer  # noqa: E402

# a size the primitives cannot draw ends the run with one line and no file
try:
    ff_mixer.build(structure.out_dir(), ff_mixer.parse_sizes(os.environ.get("BOUT_SIZES", "")))
except ff_mixer.SizeError as error:
    print(f"ff_mixer: {error}", file=sys.stderr)
    sys.exit(1)
