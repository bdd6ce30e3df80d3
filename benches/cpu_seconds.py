"""CPU seconds used so far by the ngspice process that runs this script through its shell command."""

import os
import sys
from pathlib import Path


def stat_fields(pid):
    text = Path(f"/proc/{pid}/stat").read_text()
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def main():
    ticks = os.sysconf("SC_CLK_TCK")
    pid = os.getppid()
    while pid > 1:
        name, fields = stat_fields(pid)
        if name.startswith("ngspice"):
            # utime and stime, the 14th and 15th fields of stat
            print(f"cpu_s = {(int(fields[11]) + int(fields[12])) / ticks:.2f}")
            return 0
        pid = int(fields[1])
    sys.exit("cpu_seconds: no ngspice process above this one")


if __name__ == "__main__":
    sys.exit(main())
