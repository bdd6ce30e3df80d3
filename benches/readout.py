"""Monitor readout of the eight pairs on the whole circuit at signoff's corner, one run per pair."""

import os
import re
import resource
import subprocess
import sys

import common
from band import choose_band

sys.path.insert(0, str(common.ROOT))
from measure.readout import pair_reading  # noqa: E402
from measure.waveform import MeasureError, read_waveform, time_mean  # noqa: E402

FLO = float(os.environ.get("SIGNOFF_FLO", 862e6))
T_LO = 2e-9
T_SELECT = 2e-9
CYCLES = 70
T_STOP = T_LO + CYCLES / FLO
FIGURES = ("spacing_error_deg",)

# The select rises with the LO, so the averager follows the chain while it locks. By cycle 70 the
# means of the last two 10-cycle windows agree within 0.05% at every corner, against the 0.2% that
# the measurement allows.

# A fixed load on lo3 makes it lag by about 4 degrees at 862 MHz in every pair's run, so a
# monitor that does not follow the phases cannot pass.
SKEW_CAPACITANCE = "15f"


def vectors(pair):
    columns = {"mon_out": "v(mon_out)", "sel": f"v(sel{pair})", "ctrl": "v(xdut.xchain.xringbias.ctrl)"}
    columns.update({f"lo{k}": f"v(xdut.lo{k})" for k in range(8)})
    return columns


def body(pair, band, vdd):
    saves = " ".join(["v(mon_out)", f"v(sel{pair})", "v(xdut.xchain.xringbias.ctrl)"] + [f"v(xdut.lo{k})" for k in range(8)])
    return (common.whole_circuit(FLO, band, vdd, T_LO, select=pair, t_select=T_SELECT)
            + f"cskew xdut.lo3 0 {SKEW_CAPACITANCE}\n"
            + f".save {saves}\n")


def main():
    env = common.corner()
    band = choose_band(FLO)
    if band not in range(4):
        sys.exit(f"choose_band gave {band!r}, not a band from 0 to 3")

    # one pair alone when the run names it (the crossed-corner record), else all eight
    chosen = os.environ.get("SIGNOFF_PAIR")
    pairs = [int(float(chosen))] if chosen else list(range(8))
    if any(pair not in range(8) for pair in pairs):
        sys.exit(f"pair {chosen!r} is not one of 0 to 7")

    decks = []
    for pair in pairs:
        decks.append((f"readout_pair{pair}", common.deck(
            f"readout, pair {pair}, band {band}",
            body(pair, band, env["vdd"]), common.transient(T_STOP), vectors(pair), f"pair{pair}.txt", env)))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.run_all(decks, env["dir"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    files = [str(env["dir"] / f"pair{pair}.txt") for pair in pairs]
    if chosen:
        single_pair(files[0], pairs[0], env["vdd"], band, cpu)
        return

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


def single_pair(path, pair, vdd, band, cpu):
    record = read_waveform(path)
    try:
        voltage, truth = pair_reading(record, pair, FLO, vdd)
    except MeasureError as error:
        sys.exit(f"pair {pair}: {error}")
    print(f"pair_mon_mv = {voltage * 1e3:.4f}")
    print(f"pair_truth_deg = {truth:.4f}")
    print(f"band = {band}")
    print(f"ctrl_v = {time_mean(record, 'ctrl', record.end - 20 / FLO, record.end):.4f}")
    print(f"readout_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
