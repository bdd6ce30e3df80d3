"""Loop gain of the input buffer's feedback loop, broken at the inverter gates.

The loop lies wholly inside the inbuf cell, so the cell is taken from signoff's
netlist and the first inverter's gates are moved to a node of their own, with a
Tian probe between it and the feedback node. T follows Middlebrook's double
injection: T = (Tv*Ti - 1)/(Tv + Ti + 2).
"""

import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parent))
from common import corner  # noqa: E402

FEEDBACK_NODE = "gate"
PROBE_NODE = "gate_loop"
OUT_LOAD = "30f"


def broken_cell(netlist):
    match = re.search(r"^\.subckt\s+inbuf\s.*?^\.ends", netlist, re.S | re.M | re.I)
    if match is None:
        sys.exit("inbuf subcircuit not found in the netlist")
    lines, moved = [], 0
    for line in match.group(0).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "sg13_lv_" in line and fields[2] == FEEDBACK_NODE:
            fields[2] = PROBE_NODE
            line = " ".join(fields)
            moved += 1
        lines.append(line)
    if moved != 2:
        sys.exit(f"expected the two gates of the first inverter on {FEEDBACK_NODE}, found {moved}")
    probe = [f"vtian {PROBE_NODE} {FEEDBACK_NODE} dc 0 ac {{vi}}", f"itian 0 {FEEDBACK_NODE} dc 0 ac {{ii}}"]
    lines[1:1] = probe
    return "\n".join(lines).replace(".subckt inbuf ", ".subckt inbuf_loop ", 1)


def deck(env, cell, voltage, current):
    return (
        "inbuf loop gain\n"
        f".include {env['header']}\n"
        f".param vi={voltage} ii={current}\n"
        f"{cell}\n"
        "vsup vdd 0 {vdd}\n"
        "rsrc in 0 25\n"
        f"xloop in out vdd 0 inbuf_loop\n"
        f"cout out 0 {OUT_LOAD}\n"
        ".options num_threads=1\n"
        ".control\n"
        "ac dec 50 1k 100g\n"
        "let vx = v(xloop.gate)\n"
        "let vy = v(xloop.gate_loop)\n"
        "let iv = -i(v.xloop.vtian)\n"
        "wrdata out.txt real(vx) imag(vx) real(vy) imag(vy) real(iv) imag(iv)\n"
        ".endc\n"
        ".end\n"
    )


def complex_columns(path):
    data = np.loadtxt(path)
    # wrdata writes each vector with its own frequency column
    values = data[:, 1::2]
    frequency = data[:, 0]
    vx = values[:, 0] + 1j * values[:, 1]
    vy = values[:, 2] + 1j * values[:, 3]
    iv = values[:, 4] + 1j * values[:, 5]
    return frequency, vx, vy, iv


def main():
    env = corner()
    cell = broken_cell(open(env["netlist"]).read())
    runs = {"voltage": (1, 0), "current": (0, 1)}
    results = {}
    for name, (voltage, current) in runs.items():
        folder = env["dir"] / name
        folder.mkdir(exist_ok=True)
        (folder / "loop.sp").write_text(deck(env, cell, voltage, current))
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "loop.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0 or not (folder / "out.txt").exists():
            sys.exit(f"ngspice failed in {folder}")
        results[name] = complex_columns(folder / "out.txt")

    frequency, vx, vy, _ = results["voltage"]
    _, _, _, iy = results["current"]
    tv = -vx / vy
    ti = (1 - iy) / iy
    loop = (tv * ti - 1) / (tv + ti + 2)
    magnitude = np.abs(loop)
    phase = np.unwrap(np.angle(loop)) * 180 / np.pi
    if abs(phase[0]) > 30:
        sys.exit(f"loop phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz: not negative feedback")
    if magnitude[0] <= 1:
        sys.exit(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz never exceeds 1")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        sys.exit("loop gain does not fall below 1 within the sweep")
    k = below[0]
    share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossing = frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share
    phase_at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    print(f"loop_gain_db = {20 * np.log10(magnitude.max()):.3f}")
    print(f"unity_gain_mhz = {crossing / 1e6:.3f}")
    print(f"phase_margin_deg = {180 + phase_at - phase[0]:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"inbuf_loop_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
