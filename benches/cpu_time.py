#!/usr/bin/env python3
import os
import sys


def ngspice_seconds(pid):
    """CPU seconds (user and system) of the nearest ngspice process above pid."""
    ticks = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        with open(f"/proc/{pid}/stat") as stat:
            text = stat.read()
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
    raise RuntimeError("not run from ngspice")


if __name__ == "__main__":
    seconds = ngspice_seconds(os.getpid())
    with open("cpu_seconds.txt", "w") as out:
        out.write(f"{seconds:.2f}\n")
    sys.exit(0)
