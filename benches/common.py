"""Stimulus and loads around the whole circuit, shared by the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "gasket_octet.spice"

LO_PEAK = 0.316
RF_PEAK = 0.02
EDGE = "100p"
SUPPLY_RAMP = 2e-9
STEP = "10p"
SELECTS = [f"sel{k}" for k in range(8)]
FAILURE = re.compile(r"^\s*error|timestep too small|simulation\(s\) aborted", re.I | re.M)


def corner():
    """Corner settings from signoff's environment; a missing one is an error."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"missing environment: {' '.join(missing)}")
    return {
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "name": os.environ.get("SIGNOFF_CORNER", "unknown"),
    }


def level(pin_high, vdd):
    return f"pwl(0 0 {EDGE} {vdd if pin_high else 0})"


def whole_circuit(flo, band, vdd, t_lo, rf=None, select=None, t_select=0.0):
    """Netlist lines of the IP with its bench sources and loads.

    rf is (frequency, delay) of a tone of -30 dBm available from 50 ohm.
    select is the pair whose sel pin rises at t_select; the others stay low.
    """
    lines = [
        f"vsup vdd_source 0 pwl(0 0 {SUPPLY_RAMP:.6g} {{vdd}})",
        "rsup vdd_source vdd 1",
        f"vlop lo_sp 0 sin(0 {LO_PEAK} {flo:.6g} {t_lo:.6g})",
        f"vlon lo_sn 0 sin(0 {-LO_PEAK} {flo:.6g} {t_lo:.6g})",
        "rlop lo_sp lo_p 25",
        "rlon lo_sn lo_n 25",
        f"vband0 band0 0 {level(band & 1, vdd)}",
        f"vband1 band1 0 {level(band & 2, vdd)}",
    ]

    if rf is None:
        lines.append("vrf rf_s 0 0")
    else:
        frequency, delay = rf
        lines.append(f"vrf rf_s 0 sin(0 {RF_PEAK} {frequency:.9g} {delay:.6g})")
    lines.append("rrf rf_s rf 50")

    for k, pin in enumerate(SELECTS):
        if k == select:
            lines.append(f"v{pin} {pin} 0 pwl(0 0 {t_select:.6g} 0 {t_select + 100e-12:.6g} {vdd})")
        else:
            lines.append(f"v{pin} {pin} 0 0")

    # adc input on each baseband pin, pad and meter on mon_out
    lines += [
        "cbbp bb_p 0 1p",
        "rbbp bb_p 0 10k",
        "cbbn bb_n 0 1p",
        "rbbn bb_n 0 10k",
        "cmon mon_out 0 2p",
        "rmon mon_out 0 1meg",
        "xdut lo_p lo_n band0 band1 rf bb_p bb_n " + " ".join(SELECTS)
        + " mon_out vdd 0 gasket_octet",
    ]
    return "\n".join(lines) + "\n"


def transient(stop):
    """Transient from a supply ramp at the benches' fixed step and maxstep."""
    return f"tran {STEP} {stop:.6g} 0 {STEP}"


def deck(title, body, analysis, vectors, waveform, env):
    """A complete deck: corner header, cells, top level, body and one transient.

    vectors maps each column name of the waveform file to its expression.
    """
    lets = "".join(f"let {name} = {expr}\n" for name, expr in vectors.items())
    return (
        f"{title}\n"
        f".include {env['header']}\n"
        f".include {env['netlist']}\n"
        f".include {TOP}\n"
        f"{body}"
        ".control\n"
        "set wr_singlescale\n"
        "set wr_vecnames\n"
        "option numdgt=9\n"
        f"{analysis}\n"
        f"{lets}"
        f"wrdata {waveform} {' '.join(vectors)}\n"
        ".endc\n"
        ".end\n"
    )


def run_all(decks, folder):
    """Run decks as concurrent single-thread ngspice processes; fail if any fails."""
    processes = []
    for name, text in decks:
        path = folder / f"{name}.sp"
        path.write_text(text)
        log = open(folder / f"{name}.log", "w")
        processes.append((name, log, subprocess.Popen(
            ["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)))
    failed = []
    for name, log, process in processes:
        process.wait()
        log.close()
        text = (folder / f"{name}.log").read_text(errors="replace")
        if process.returncode != 0 or FAILURE.search(text):
            failed.append(name)
    if failed:
        sys.exit(f"simulation failed: {' '.join(failed)}")
