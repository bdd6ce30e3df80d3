"""Area estimate of each block from its schematic, for the datasheet.

Each device is counted by a footprint rule, the devices' sum is doubled for wiring
and spacing, and the cap_cmim plates are summed apart, because they lie between
Metal5 and TopMetal1 and can be placed over devices. The figures are estimates and
not drawn areas:
  MOS       (w/ng + 0.6 um) x (ng (l + 0.5 um) + 0.5 um)
  cap_cmim  (w + 1.2 um) x (l + 1.2 um)
  rsil      w x l plus two contact heads of (w + 0.4 um) x 1 um
python3 benches/area_estimate.py spice/inbuf.spice ... prints both for each
subcircuit, its own subcircuits included.
"""

import re
import sys

SCALE = {"u": 1.0, "n": 1e-3, "p": 1e-6}
WIRING = 2.0


def value(text, parameters):
    """A size in um, from a number with a suffix or a brace expression of parameters."""
    expression = re.sub(r"(\d+(?:\.\d+)?(?:e[+-]?\d+)?)([unp])\b",
                        lambda match: f"({float(match.group(1)) * SCALE[match.group(2)]!r})",
                        text.strip().strip("{}"))
    try:
        return float(eval(expression, {"__builtins__": {}}, dict(parameters)))
    except Exception:
        raise ValueError(f"cannot read the size {text!r}") from None


def sizes(line, parameters):
    found = dict(re.findall(r"\b(w|l|ng|m)=(\{[^}]*\}|\S+)", line.split("$")[0]))
    return {key: value(text, parameters) for key, text in found.items()}


def footprint(line, parameters):
    """Device and plate area of one instance line, um2; a subcircuit call gives its name."""
    words = line.split("$")[0].split()
    model = next((word for word in words if word.startswith(("sg13_lv_", "cap_cmim", "rsil"))), None)
    if model is None:
        return 0.0, 0.0, words[-1]
    size = sizes(line, parameters)
    count = size.get("m", 1.0)
    if model.startswith("sg13_lv_"):
        fingers = size.get("ng", 1.0)
        return count * (size["w"] / fingers + 0.6) * (fingers * (size["l"] + 0.5) + 0.5), 0.0, None
    if model == "cap_cmim":
        return 0.0, count * (size["w"] + 1.2) * (size["l"] + 1.2), None
    return count * (size["w"] * size["l"] + 2 * (size["w"] + 0.4) * 1.0), 0.0, None


def estimate(paths):
    """Devices (with wiring) and cap_cmim plates of each subcircuit, um2."""
    blocks = {}
    for path in paths:
        name = None
        parameters = {}
        for line in open(path):
            line = line.strip()
            lower = line.lower()
            if lower.startswith(".subckt"):
                name = line.split()[1]
                blocks[name] = [0.0, 0.0, []]
                parameters = {key: value(text, {}) for key, text in re.findall(r"(\w+)=(\S+)", line)}
            elif lower.startswith(".param"):
                key, text = re.match(r"\.param\s+(\w+)\s*=\s*(.+)$", line, re.I).groups()
                parameters[key] = value(text, parameters)
            elif lower.startswith(".ends"):
                name = None
            elif name and lower.startswith("x"):
                devices, plates, call = footprint(line, parameters)
                blocks[name][0] += WIRING * devices
                blocks[name][1] += plates
                if call:
                    blocks[name][2].append(call)

    def total(name):
        devices, plates, calls = blocks[name]
        for call in calls:
            if call not in blocks:
                raise ValueError(f"{name} calls {call}, which no file given defines")
            inner = total(call)
            devices, plates = devices + inner[0], plates + inner[1]
        return devices, plates

    return {name: total(name) for name in blocks}


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    print("block, devices with wiring um2, cap_cmim plates um2")
    for name, (devices, plates) in estimate(sys.argv[1:]).items():
        print(f"{name}, {devices:.0f}, {plates:.0f}")


if __name__ == "__main__":
    main()
