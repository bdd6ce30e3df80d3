import argparse
import sys

from .figures import hrr_figures, lo_figures
from .readout import readout_figures
from .startup import startup_figures
from .waveform import MeasureError, read_waveform


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parser():
    command = argparse.ArgumentParser(prog="python3 -m measure",
                                      description="Figures from saved ngspice transient waveforms.")
    kinds = command.add_subparsers(dest="kind", required=True)

    lo = kinds.add_parser("lo", help="phase error, duty cycles, settling and power")
    lo.add_argument("file")
    lo.add_argument("--flo", type=positive, required=True, help="LO frequency, Hz")
    lo.add_argument("--vdd", type=positive, required=True, help="supply, V")

    hrr = kinds.add_parser("hrr", help="harmonic rejection from three tone runs")
    hrr.add_argument("fundamental")
    hrr.add_argument("third")
    hrr.add_argument("fifth")
    hrr.add_argument("--flo", type=positive, required=True, help="LO frequency, Hz")
    hrr.add_argument("--offset", type=positive, required=True, help="baseband offset, Hz")

    readout = kinds.add_parser("readout", help="monitor readout of the eight pairs")
    readout.add_argument("pairs", nargs=8, metavar="PAIR")
    readout.add_argument("--flo", type=positive, required=True, help="LO frequency, Hz")
    readout.add_argument("--vdd", type=positive, required=True, help="supply, V")

    startup = kinds.add_parser("startup", help="time until the ring swings and the input buffers are biased")
    startup.add_argument("file")
    startup.add_argument("--vdd", type=positive, required=True, help="supply, V")
    startup.add_argument("--start", type=float, choices=(0.0, 1.0), required=True,
                         help="0: from the end of the supply ramp, 1: from the latched state at t = 0")
    startup.add_argument("--ramp", type=positive, default=10e-9, help="supply ramp, s")
    return command


def figures(arguments):
    if arguments.kind == "lo":
        return lo_figures(read_waveform(arguments.file), arguments.flo, arguments.vdd)
    if arguments.kind == "hrr":
        records = [read_waveform(path) for path in (arguments.fundamental, arguments.third, arguments.fifth)]
        return hrr_figures(*records, arguments.flo, arguments.offset)
    if arguments.kind == "startup":
        origin = arguments.ramp if arguments.start == 0 else 0.0
        return startup_figures(read_waveform(arguments.file), arguments.vdd, origin)
    records = [read_waveform(path) for path in arguments.pairs]
    return readout_figures(records, arguments.flo, arguments.vdd)


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        results = figures(arguments)
    except MeasureError as error:
        print(f"measure {arguments.kind}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {format_value(value)}")
    return 0
