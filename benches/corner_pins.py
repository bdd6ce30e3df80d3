"""Supply and temperature of one corner of a configuration, as signoff sim arguments.

The signoff configuration's rows at 1.08 V give the lo and hrr benches supply and
temperature values of their own, and signoff sim runs those for every corner it is
given, so a record that wants a corner's own values pins them with these arguments.
"""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def corners(path):
    data = tomllib.loads((ROOT / path).read_text())
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    found = {}
    for name in included:
        found.update(corners(name))
    found.update({corner["name"]: corner for corner in data.get("corner", [])})
    return found


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: corner_pins.py CONFIG CORNER")
    config, name = sys.argv[1:]
    corner = corners(config).get(name)
    if corner is None:
        sys.exit(f"{config} has no corner {name}")
    print(f"--at vdd={corner['vdd']:g} --at temp={corner['temp']:g}")


if __name__ == "__main__":
    main()
