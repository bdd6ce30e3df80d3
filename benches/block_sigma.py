"""Each phase's spacing sigma over the mismatch samples of one drive bench.

Reads the run folders that signoff sim leaves under OUT/spec/BENCH, one for each
sample, and takes the values spacing_deg0 .. spacing_deg7 from each run.log.
"""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from scipy.stats import chi2

VALUE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
ANALYSIS = re.compile(r"^Transient analysis time = (\S+)", re.M)
PHASES = range(8)


def read_run(log):
    text, values = log.read_text(errors="replace"), {}
    values["analysis_s"] = sum(float(word) for word in ANALYSIS.findall(text))
    for name, word in VALUE.findall(text):
        try:
            values[name.lower()] = float(word)
        except ValueError:
            values[name.lower()] = math.nan
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="OUT/spec/BENCH of a signoff sim run with samples")
    parser.add_argument("--budget", type=float, required=True, help="sigma budget of each phase, degrees")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--name", default="")
    args = parser.parse_args()

    name = args.name or args.folder.name
    folders = sorted(args.folder.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    problems = []
    if len(folders) != args.samples:
        problems.append(f"{len(folders)} sample folders in {args.folder}, not {args.samples}")

    spacings, worst_errors, seconds = {k: [] for k in PHASES}, [], 0.0
    for folder in folders:
        log = folder / "run.log"
        if not log.exists():
            problems.append(f"{folder.name} has no run.log")
            continue
        values = read_run(log)
        seconds += values["analysis_s"]
        found = [values.get(f"spacing_deg{k}", math.nan) for k in PHASES]
        error = values.get("phase_error_deg", math.nan)
        if any(math.isnan(value) for value in [*found, error]) or error >= 360:
            problems.append(f"{folder.name} lost an edge or printed no spacing")
            continue
        for k, value in zip(PHASES, found):
            spacings[k].append(value)
        worst_errors.append(error)

    print(f"{name}: spacing of phase k to k+1 over {len(worst_errors)} samples, degrees")
    print(f"{'phase':>5} {'mean':>9} {'sigma':>7}")
    sigmas = []
    for k in PHASES:
        if len(spacings[k]) < 2:
            print(f"{k:>5} {'none':>9} {'none':>7}")
            continue
        sigma = statistics.stdev(spacings[k])
        sigmas.append((sigma, k))
        print(f"{k:>5} {statistics.mean(spacings[k]):9.4f} {sigma:7.4f}")

    if sigmas:
        worst, phase = max(sigmas)
        count = len(spacings[phase])
        low = worst * math.sqrt((count - 1) / chi2.ppf(0.95, count - 1))
        high = worst * math.sqrt((count - 1) / chi2.ppf(0.05, count - 1))
        verdict = "met" if worst <= args.budget and not problems else "missed"
        print(f"worst sigma {worst:.4f} (phase {phase}, 90% interval {low:.3f} to {high:.3f}), "
              f"mean sigma {statistics.mean(s for s, _ in sigmas):.4f}, budget {args.budget}: {verdict}")
        print(f"worst spacing error of each sample: mean {statistics.mean(worst_errors):.4f}, "
              f"sigma {statistics.stdev(worst_errors):.4f}, largest {max(worst_errors):.4f}")
    if seconds:
        print(f"transient analysis time of the {len(folders)} runs: {seconds / 60:.1f} minutes")
    for problem in problems:
        print(f"error: {problem}")
    return 1 if problems or not sigmas or max(sigmas)[0] > args.budget else 0


if __name__ == "__main__":
    sys.exit(main())
