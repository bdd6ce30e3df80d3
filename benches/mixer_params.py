"""Switch conductance and passives of the mixer block for the model, at signoff's corner."""

import re

LO = [f"lo{k}" for k in range(8)]
SIDES = ("bb_p", "bb_n")
PROBE_V = 1e-3
SWEEP_STEP = 0.01
OVERDRIVE = 0.3
SWITCH_TABLE = "switch_dc.txt"
RF_TABLE = "rf_ac.txt"
BASEBAND_TABLE = "baseband_ac.txt"


def pins(rf, gates, bb_p, bb_n):
    """Mixer instance pins: rf, lo0..lo7, bb_p, bb_n, vss."""
    return " ".join([rf, *[gates.get(name, "0") for name in LO], bb_p, bb_n, "0"])


def deck(env, flo, offset):
    """A deck of the mixer block alone.

    One instance for each lo_k and baseband side, with that lo_k swept, the side
    1 mV above the others and rf_in held at 0 V through its hierarchical name,
    gives each switch group's conductance against v_gs. Two instances with the
    pad driven in .ac, one with every switch off and one with cells a, b and c on
    into bb_p, give the coupling and rf_in capacitances, and one with bb_p driven
    gives the baseband load.
    """
    lines = [
        "mixer block, switch groups and passives for the model",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".csparam sweep_top = {{vdd + {OVERDRIVE:g}}}",
        "vgate gate 0 0",
        f"vprobe probe 0 {PROBE_V:g}",
    ]

    # one switch group at a time
    probes = []
    for name in LO:
        for side in SIDES:
            instance = f"x{name}_{side}"
            bb = {"bb_p": ("probe", "0"), "bb_n": ("0", "probe")}[side]
            lines.append(f"{instance} {pins('0', {name: 'gate'}, *bb)} mixer")
            lines.append(f"vx_{name}_{side} {instance}.rf_in 0 0")
            probes.append(f"i(vx_{name}_{side})")

    # rf side, every switch off, then cells a, b and c on into bb_p
    lines += [
        "vpad_off pad_off 0 dc 0 ac 1",
        f"xrf_off {pins('pad_off', {}, '0', '0')} mixer",
        "von on 0 {vdd}",
        "vpad_on pad_on 0 dc 0 ac 1",
        f"xrf_on {pins('pad_on', {'lo0': 'on', 'lo1': 'on', 'lo2': 'on'}, '0', '0')} mixer",
    ]

    # baseband load, every switch off
    lines += [
        "vbb_p bb_p 0 dc 0 ac 1",
        "vbb_n bb_n 0 dc 0 ac 1",
        f"xbb {pins('0', {}, 'bb_p', 'bb_n')} mixer",
    ]

    lines += [
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "option numdgt=12",
        f"dc vgate {-OVERDRIVE:g} $&sweep_top {SWEEP_STEP:g}",
        f"wrdata {SWITCH_TABLE} {' '.join(probes)}",
        f"ac lin 1 {flo:.9g} {flo:.9g}",
        f"wrdata {RF_TABLE} v(xrf_off.rf_in) i(vpad_off) v(xrf_on.rf_in) i(vpad_on)",
        f"ac lin 1 {offset:.9g} {offset:.9g}",
        f"wrdata {BASEBAND_TABLE} i(vbb_p) i(vbb_n)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE value such as 10k, 1p or 50."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.strip().lower())
    if match is None:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def bench_loads(deck_text):
    """The RF source resistance and each baseband pin's load from a tone deck."""
    values = {}
    for name, node in (("rrf", "rf"), ("cbbp", "bb_p"), ("rbbp", "bb_p"), ("cbbn", "bb_n"), ("rbbn", "bb_n")):
        match = re.search(rf"^{name}\s+\S+\s+\S+\s+(\S+)\s*$", deck_text, re.I | re.M)
        if match is None:
            raise ValueError(f"the tone deck has no element {name}")
        values[name] = spice_number(match.group(1))
    return values
