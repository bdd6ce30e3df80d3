"""The band that the benches choose for an LO frequency, read from band.inc."""

import re
from pathlib import Path

TABLE = Path(__file__).resolve().parent / "band.inc"


def table():
    text = TABLE.read_text()
    steps = [(float(limit), int(band)) for limit, band in re.findall(r"flo < (\S+) \? (\d)", text)]
    last = re.search(r": (\d)\}", text)
    if not steps or last is None:
        raise SystemExit(f"unreadable band table in {TABLE}")
    return steps, int(last.group(1))


def choose_band(flo):
    steps, last = table()
    for limit, band in steps:
        if flo < limit:
            return band
    return last
