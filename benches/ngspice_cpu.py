"""User and system CPU of the ngspice process that runs this script through its shell command.

ngspice 45's rusage prints the elapsed time here and no CPU time, so a deck ends with
'shell python3 $ROOT/benches/ngspice_cpu.py', and this script reads /proc of the nearest ngspice
above it. Where there is none it prints an error line, which voids the run.
"""

import os
import sys
from pathlib import Path


def stat_fields(pid, proc=Path("/proc")):
    """The fields of /proc/PID/stat after the command name, with the name itself first."""
    text = (proc / str(pid) / "stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    return [name] + text[text.rindex(")") + 2:].split()


def ngspice_cpu_seconds(pid, proc=Path("/proc"), ticks=None):
    """CPU seconds of the nearest process named ngspice among pid and its parents."""
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    while pid > 1:
        fields = stat_fields(pid, proc)
        if fields[0] == "ngspice":
            # utime and stime are fields 14 and 15 of stat, the 12th and 13th after the name
            return (int(fields[12]) + int(fields[13])) / ticks
        pid = int(fields[2])
    raise LookupError("no ngspice process above this one")


if __name__ == "__main__":
    try:
        # a new line first, because ngspice leaves its progress line open
        print(f"\ncpu_s = {ngspice_cpu_seconds(os.getppid()):.2f}")
    except (LookupError, OSError, ValueError, IndexError) as error:
        print(f"\nError: ngspice_cpu.py: {error}")
        sys.exit(1)
