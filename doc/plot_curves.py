"""Datasheet curves from a recorded LO core run and the run folders of a signoff run.

python3 doc/plot_curves.py --lo-core doc/runs/lo_core_closed.txt --spec PATH/spec
writes doc/plots/phase_error_vs_flo.png, doc/plots/hrr_corners.png and
doc/plots/mismatch_histogram.png, where PATH/spec is the spec folder of a signoff run
(the hrr bench's logs and the post logs of the lo bench's mismatch samples).
"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
OUT = Path(__file__).resolve().parent / "plots"
LINE = re.compile(r"^lo_core (\w+) ctrl_start=0\.0 flo=([\d.e+]+): (.*)$")


def lo_core_points(path):
    """Phase error against flo for each corner, loop closed from the fast end of ctrl."""
    points = {corner: [] for corner in CORNERS}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if not match:
            continue
        corner, flo, figures = match.groups()
        values = dict(item.split("=") for item in figures.split(", "))
        if corner in points and "phase_error_deg" in values:
            points[corner].append((float(flo) / 1e6, float(values["phase_error_deg"])))
    if not any(points.values()):
        sys.exit(f"{path} holds no lo_core line with a phase error")
    return points


def hrr_figures(spec):
    """HRR3 and HRR5 at each corner from the hrr bench's logs; a corner without them gives none."""
    figures = {}
    for corner in CORNERS:
        log = Path(spec, "hrr", corner, "command.log")
        text = log.read_text() if log.exists() else ""
        for name in ("hrr3", "hrr5"):
            found = re.findall(rf"^{name}_db = (\S+)$", text, re.M)
            figures[name, corner] = float(found[0]) if found else None
    if not any(value is not None for value in figures.values()):
        sys.exit(f"{spec}/hrr holds no HRR figure")
    return figures


def phase_plot(points):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        if points[corner]:
            flo, error = zip(*sorted(points[corner]))
            axes.plot(flo, error, marker="o", label=corner)
    axes.axhline(1.0, color="grey", linestyle=":", label="typical limit")
    axes.axhline(2.0, color="grey", linestyle="--", label="corner limit")
    axes.set_yscale("log")
    axes.set_xlabel("LO frequency (MHz)")
    axes.set_ylabel("phase error (degrees)")
    axes.set_title("Phase error, LO core record, schematic", fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "phase_error_vs_flo.png")


def hrr_plot(figures):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    width = 0.35
    for offset, name in ((-width / 2, "hrr3"), (width / 2, "hrr5")):
        heights = [figures[name, corner] or 0.0 for corner in CORNERS]
        bars = axes.bar([i + offset for i in range(len(CORNERS))], heights, width, label=name.upper())
        for bar, height in zip(bars, heights):
            label = f"{height:.1f}" if height else "no figure"
            axes.annotate(label, (bar.get_x() + bar.get_width() / 2, height), ha="center",
                          va="bottom", fontsize=7)
    axes.axhline(30, color="grey", linestyle="--", label="limit")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("dB")
    axes.set_title("HRR3 and HRR5 at 600 MHz, extracted corrector", fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "hrr_corners.png")


def mismatch_samples(spec):
    """Phase error of every mismatch sample of the lo bench that gave one, and the count of samples."""
    folders = sorted(Path(spec, "lo").glob("*_sample_*"))
    if not folders:
        sys.exit(f"{spec}/lo holds no mismatch sample")
    samples = []
    for folder in folders:
        found = re.findall(r"^phase_error_deg = (\S+)$", (folder / "post.log").read_text(), re.M)
        samples += [float(value) for value in found[:1]]
    if not samples:
        sys.exit("no mismatch sample gave a phase error")
    return samples, len(folders)


def mismatch_plot(samples, runs):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.hist(samples, bins=12)
    axes.axvline(3.0, color="grey", linestyle="--", label="limit on mean + 3 sigma")
    axes.set_xlabel("worst adjacent-phase error (degrees)")
    axes.set_ylabel("samples")
    axes.set_title(f"Mismatch, ss_cold, 862 MHz, {len(samples)} of {runs} samples locked", fontsize=10)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUT / "mismatch_histogram.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lo-core", required=True, help="output of make lo-core-record, loop closed")
    parser.add_argument("--spec", required=True, help="spec folder of a signoff run")
    arguments = parser.parse_args()
    OUT.mkdir(exist_ok=True)
    phase_plot(lo_core_points(arguments.lo_core))
    hrr_plot(hrr_figures(arguments.spec))
    mismatch_plot(*mismatch_samples(arguments.spec))


if __name__ == "__main__":
    main()
