"""HRR3 and HRR5 of the whole circuit at signoff's corner, one run for each tone, and of the mixer's model on the same runs."""

import argparse
import os
import re
import resource
import subprocess
import sys

import common
import mixer_params
from band import choose_band

sys.path.insert(0, str(common.ROOT))
from measure.waveform import read_waveform, time_mean  # noqa: E402

FLO = 600e6
OFFSET = 10e6
HARMONICS = (1, 3, 5)
# the lo starts once the supply ramp is over, and the run leaves 80 lo cycles for lock
# and the lock test ahead of one baseband period
T_LO = 4e-9
LEAD_CYCLES = 80
FIGURES = ("hrr3_db", "hrr5_db", "hrr_min_db")
MODEL_FIGURES = ("model_hrr3_db", "model_hrr5_db", "model_a1_mv", "model_a3_mv", "model_a5_mv")

VECTORS = {"bb": "v(bb_p)-v(bb_n)"}
VECTORS.update({f"lo{k}": f"v(xdut.lo{k})" for k in range(8)})
VECTORS["lo_src"] = "v(lo_sp)-v(lo_sn)"
VECTORS["ctrl"] = "v(xdut.xchain.xringbias.ctrl)"
SAVES = (".save v(bb_p) v(bb_n) v(lo_sp) v(lo_sn) v(xdut.xchain.xringbias.ctrl) "
         + " ".join(f"v(xdut.lo{k})" for k in range(8)) + "\n")


def arguments():
    # signoff sim --at cb_scale=0.25 arrives as SIGNOFF_CB_SCALE, so the recorded
    # runs need no configuration of their own
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cb-scale", type=float, default=float(os.environ.get("SIGNOFF_CB_SCALE", 1)),
                        help="baseband capacitor against its design value")
    parser.add_argument("--flo", type=float, default=float(os.environ.get("SIGNOFF_FLO", FLO)),
                        help="LO frequency, Hz")
    parser.add_argument("--unit-scale", type=float, default=float(os.environ.get("SIGNOFF_UNIT_SCALE", 1)),
                        help="switch unit width against its design value")
    return parser.parse_args()


def scaled_netlist(env, cb_scale, unit_scale):
    """The cells' netlist, with the mixer's defaults changed when a scale is asked for."""
    text = open(env["netlist"]).read()
    header = re.search(r"^\.subckt\s+mixer\s.*$", text, re.I | re.M)
    if header is None:
        sys.exit(f"{env['netlist']} holds no mixer subcircuit")
    if cb_scale == 1 and unit_scale == 1:
        return env["netlist"]

    line = header.group(0)
    for name, value in (("cb_scale", cb_scale), ("unit_scale", unit_scale)):
        line, count = re.subn(rf"\b{name}\s*=\s*\S+", f"{name}={value:g}", line)
        if count != 1:
            sys.exit(f"the mixer subcircuit has no default for {name}")
    path = env["dir"] / "cells_scaled.spice"
    path.write_text(text[:header.start()] + line + text[header.end():])
    return str(path)


def baseband_offset(flo):
    """The offset nearest OFFSET whose period holds a whole number of LO cycles."""
    return flo / round(flo / OFFSET)


def control_voltage(path, offset):
    """Mean of the tracking loop's integrator over the DFT window of the fundamental run."""
    record = read_waveform(path)
    return time_mean(record, "ctrl", record.end - 1 / offset, record.end)


def figures(command, names, what):
    """Run a figure command in the project's root and return its figures by name."""
    result = subprocess.run(command, cwd=common.ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        reason = result.stderr.strip().splitlines()[-1:] or ["no message"]
        sys.exit(f"{what} failed with exit code {result.returncode}: {reason[0]}")
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    missing = [name for name in names if name not in printed]
    if missing:
        sys.exit(f"{what} printed no {' '.join(missing)}")
    return result.stdout, {name: float(value) for name, value in printed.items()}


def model_command(env, files, tone_deck, flo, offset):
    """The model on the tone runs' gate waveforms and the block's tables, with the bench's own loads."""
    try:
        loads = mixer_params.bench_loads(tone_deck)
    except ValueError as error:
        sys.exit(f"model: {error}")
    folder = env["dir"]
    return [sys.executable, "-m", "model", "hrr", *files,
            "--flo", f"{flo:.9g}", "--offset", f"{offset:.9g}",
            "--source-peak", f"{common.RF_PEAK:g}", "--source-r", f"{loads['rrf']:g}",
            "--load-c", f"{loads['cbbp']:g}", f"{loads['cbbn']:g}",
            "--load-r", f"{loads['rbbp']:g}", f"{loads['rbbn']:g}",
            "--switch-table", str(folder / mixer_params.SWITCH_TABLE),
            "--probe-v", f"{mixer_params.PROBE_V:g}",
            "--rf-table", str(folder / mixer_params.RF_TABLE),
            "--baseband-table", str(folder / mixer_params.BASEBAND_TABLE)]


def main():
    options = arguments()
    env = common.corner()
    env["netlist"] = scaled_netlist(env, options.cb_scale, options.unit_scale)
    flo = options.flo
    offset = baseband_offset(flo)
    t_stop = T_LO + LEAD_CYCLES / flo + 1 / offset
    band = choose_band(flo)
    if band not in range(4):
        sys.exit(f"choose_band gave {band!r}, not a band from 0 to 3")

    decks = []
    for harmonic in HARMONICS:
        tone = harmonic * flo + offset
        body = common.whole_circuit(flo, band, env["vdd"], T_LO, rf=(tone, 0.0)) + SAVES
        waveform = f"tone{harmonic}.txt"
        decks.append((f"hrr_tone{harmonic}", common.deck(
            f"hrr, tone at {tone / 1e6:g} MHz, band {band}",
            body, common.transient(t_stop), VECTORS, waveform, env)))
    # the model's switch table and passives, from the mixer block on the same netlist
    decks.append(("mixer_params", mixer_params.deck(env, flo, offset)))

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    common.run_all(decks, env["dir"])
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    files = [str(env["dir"] / f"tone{harmonic}.txt") for harmonic in HARMONICS]
    measured, transistors = figures(
        [sys.executable, "-m", "measure", "hrr", "--flo", f"{flo:.9g}", "--offset", f"{offset:.9g}", *files],
        FIGURES, "measure hrr")
    modelled, model = figures(model_command(env, files, decks[0][1], flo, offset), MODEL_FIGURES, "model hrr")

    sys.stdout.write(measured)
    sys.stdout.write(modelled)
    print(f"model_hrr3_error_db = {abs(model['model_hrr3_db'] - transistors['hrr3_db']):.4f}")
    print(f"band = {band}")
    print(f"ctrl_v = {control_voltage(files[0], offset):.4f}")
    if options.cb_scale != 1 or options.unit_scale != 1:
        print(f"cb_scale = {options.cb_scale:g}")
        print(f"unit_scale = {options.unit_scale:g}")
    print(f"hrr_cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
