"""ngspice's analysis time of a bench run, from the run.log beside it."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from mixer_tone import analysis_seconds  # noqa: E402

if __name__ == "__main__":
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        sys.exit(f"{log} is missing")
    print(f"analysis_s = {analysis_seconds(log.read_text()):.2f}")
