"""Route violations and derated slack of the sequencer after the stock ORFS flow."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

TIMEOUT_S = 1200
CORNERS = ["slow", "fast"]


def read(path):
    if not path.exists():
        sys.exit(f"missing report {path}")
    return path.read_text()


def numbers(text, name):
    values = re.findall(rf"^{name} = (-?\d+(?:\.\d+)?)$", text, re.M)
    if len(values) != 1:
        sys.exit(f"expected one line '{name} = X', found {len(values)}")
    return float(values[0])


def main():
    out = Path(os.environ.get("SIGNOFF_DIR", "build")) / "flow"
    out.mkdir(parents=True, exist_ok=True)

    try:
        done = subprocess.run(["sh", "flow/run.sh", str(out)], capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        sys.exit(f"flow timed out after {TIMEOUT_S} s")
    if done.returncode != 0:
        log = out / "flow.log"
        if log.exists():
            sys.stdout.write("".join(log.read_text().splitlines(keepends=True)[-30:]))
        sys.stdout.write(done.stdout + done.stderr)
        sys.exit(f"flow/run.sh exited with {done.returncode}")

    # the router prints its count after every pass, and the last one stands
    route = read(out / "route.log")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route)
    if not counts:
        sys.exit("no violation count in the detailed router's log")
    drc = read(out / "route_drc.rpt")
    listed = len(re.findall(r"^\s*violation type:", drc, re.M))
    if listed != int(counts[-1]):
        sys.exit(f"router log gives {counts[-1]} violations and its report lists {listed}")

    timing = read(out / "timing.rpt")
    setup = {corner: numbers(timing, f"setup_slack_ns_{corner}") for corner in CORNERS}
    hold = {corner: numbers(timing, f"hold_slack_ns_{corner}") for corner in CORNERS}

    print(f"route_violations = {int(counts[-1])}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    for corner in CORNERS:
        print(f"setup_slack_ns_{corner} = {setup[corner]:.4f}")
        print(f"hold_slack_ns_{corner} = {hold[corner]:.4f}")
    for name in ["cell_count", "core_area_um2", "max_slew_violations", "max_capacitance_violations",
                 "max_fanout_violations"]:
        print(f"{name} = {numbers(timing, name):g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
