"""Run time of every bench in a signoff output folder, from the runs' own logs.

Decks print their ngspice process's CPU seconds as cpu_s (benches/cpu_seconds.py),
and older decks only the transient analysis time (rusage trantime), which is elapsed
time and so grows with the machine's load. Command benches print their children's CPU
seconds as a figure ending in _cpu_s.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

DECK_CPU = re.compile(r"cpu_s = ([\d.eE+-]+)$", re.M)
DECK = re.compile(r"^Transient analysis time = ([\d.eE+-]+)", re.M)
COMMAND = re.compile(r"^\w+_cpu_s = ([\d.eE+-]+)", re.M)


def run_seconds(folder):
    """CPU seconds of one run folder, or None where its logs give none."""
    for name, pattern in (("run.log", DECK_CPU), ("run.log", DECK), ("command.log", COMMAND)):
        log = folder / name
        if log.exists():
            found = pattern.findall(log.read_text(errors="replace"))
            if found:
                return sum(float(value) for value in found)
    return None


def main(argv):
    spec = Path(argv[1] if len(argv) > 1 else "build/signoff/gasket_octet/spec")
    if not spec.is_dir():
        sys.exit(f"no signoff output in {spec}")
    totals, runs, missing = defaultdict(float), defaultdict(int), defaultdict(int)
    for log in sorted(spec.rglob("*.log")):
        if log.name not in ("run.log", "command.log"):
            continue
        folder = log.parent
        bench = folder.relative_to(spec).parts[0]
        seconds = run_seconds(folder)
        runs[bench] += 1
        if seconds is None:
            missing[bench] += 1
        else:
            totals[bench] += seconds
    if not runs:
        sys.exit(f"no run logs under {spec}")

    print(f"{'bench':<14}{'runs':>6}{'minutes':>10}  note")
    for bench in sorted(runs):
        note = f"{missing[bench]} runs logged no time" if missing[bench] else ""
        print(f"{bench:<14}{runs[bench]:>6}{totals[bench] / 60:>10.1f}  {note}")
    print(f"{'total':<14}{sum(runs.values()):>6}{sum(totals.values()) / 60:>10.1f}")


if __name__ == "__main__":
    main(sys.argv)
