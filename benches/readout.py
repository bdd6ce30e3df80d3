"""Monitor readout of the eight pairs on the whole circuit at signoff's corner, one run per pair."""

import os
import re
import resource
import subprocess
import sys

import common
from band import choose_band

sys.path.insert(0, str(common.ROOT))
from measure.waveform import read_waveform, time_mean  # noqa: E402

FLO = float(os.environ.get("SIGNOFF_FLO", 862e6))
T_LO = 2e-9
T_SELECT = 2e-9
CYCLES = 85
T_STOP = T_LO + CYCLES / FLO
FIGURES = ("spacing_error_deg",)

# The select rises with the LO, so the averager follows the chain while it locks and has settled
# well before the last 20 cycles that the measurement reads.

# A fixed load on lo3 makes it lag by about 4 degrees at 862 MHz in every pair's run, so a
# monitor that does not follow the phases cannot pass.
SKEW_CAPACITANCE = "15f"


def vectors(pair):
    columns = {"mon_out": "v(mon_out)", "sel": f"v(sel{pair})", "ctrl": "v(xdut.xringbias.ctrl)"}
    columns.update({f"lo{k}": f"v(xdut.lo{k})" for k in range(8)})
    return columns


def body(pair, band, vdd):
    saves = " ".join(["v(mon_out)", f"v(sel{pair})", "v(xdut.xringbias.ctrl)"] + [f"v(xdut.lo{k})" for k in range(8)])
    return (common.whole_circuit(FLO, band, vdd, T_LO, select=pair, t_select=T_SELECT)
            + f"cskew xdut.lo3 0 {SKEW_CAPACITANCE}\n"
            + f".save {saves}\n")


def main():
    env = common.corner()
    band = choose_band(FLO)
    if band not in range(4):
        sys.exit(f"choose_band gave {band!r}, not a band from 0 to 3")

    decks = []
    for pair in range(8):
        decks.append((f"readout_pair{pair}", common.deck(
            f"readout, pair {pair}, band {band}",
            body(pair, band, env["vdd"]), common.transient(T_STOP), vectors(pair), f"pair{pair}.txt", env)))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.run_all(decks, env["dir"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    files = [str(env["dir"] / f"pair{pair}.txt") for pair in range(8)]
    result = subprocess.run(
        [sys.executable, "-m", "measure", "readout", "--flo", f"{FLO:g}", "--vdd", f"{env['vdd']:g}", *files],
        cwd=common.ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.exit(f"measure readout failed with exit code {result.returncode}")
    printed = re.findall(r"^(\w+) = \S+$", result.stdout, re.M)
    missing = [name for name in FIGURES if name not in printed]
    if missing:
        sys.exit(f"measure readout printed no {' '.join(missing)}")

    sys.stdout.write(result.stdout)
    print(f"band = {band}")
    record = read_waveform(files[0])
    print(f"ctrl_v = {time_mean(record, 'ctrl', record.end - 20 / FLO, record.end):.4f}")
    print(f"readout_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
