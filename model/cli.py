import argparse
import sys
import time

from .hrr import hrr_model
from .monitor import PHASES, monitor_sequence
from .network import ModelError


def positive(text):
    value = float(text)
    if not value > 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parser():
    command = argparse.ArgumentParser(prog="python3 -m model", description="The mixer's model.")
    kinds = command.add_subparsers(dest="kind", required=True)

    hrr = kinds.add_parser("hrr", help="A1, A3, A5, HRR3 and HRR5 from the tone runs' gate waveforms")
    hrr.add_argument("fundamental")
    hrr.add_argument("third")
    hrr.add_argument("fifth")
    hrr.add_argument("--flo", type=positive, required=True, help="LO frequency, Hz")
    hrr.add_argument("--offset", type=positive, required=True, help="baseband offset, Hz")
    hrr.add_argument("--source-peak", type=positive, required=True, help="RF source, open-circuit peak volts")
    hrr.add_argument("--source-r", type=positive, required=True, help="RF source resistance, ohms")
    hrr.add_argument("--load-c", type=float, nargs=2, required=True, metavar=("BB_P", "BB_N"),
                     help="bench capacitance on each baseband pin, F")
    hrr.add_argument("--load-r", type=positive, nargs=2, required=True, metavar=("BB_P", "BB_N"),
                     help="bench resistance on each baseband pin, ohms")
    hrr.add_argument("--switch-table", required=True, help="the block's DC sweep of every switch group")
    hrr.add_argument("--probe-v", type=positive, required=True, help="the DC sweep's probe voltage, V")
    hrr.add_argument("--rf-table", required=True, help="the block's pad-driven .ac run")
    hrr.add_argument("--baseband-table", required=True, help="the block's baseband .ac run")

    monitor = kinds.add_parser("monitor", help="the tester's sequence through the eight pairs and back")
    monitor.add_argument("--spacings", type=float, nargs=PHASES, required=True, metavar="DEG",
                         help="rising-edge spacings lo_k to lo_(k+1), degrees")
    monitor.add_argument("--duties", type=float, nargs=PHASES, metavar="PCT", help="duty cycles of lo0..lo7, percent")
    monitor.add_argument("--vdd", type=positive, default=1.2, help="XOR output swing, V")
    monitor.add_argument("--time-constant", type=positive, default=5e-9, help="averager, s")
    monitor.add_argument("--hold", type=positive, default=40e-9, help="time on each pair, s")
    return command


def hrr_figures(arguments):
    loads = {"source_r": arguments.source_r, "load_c": tuple(arguments.load_c), "load_r": tuple(arguments.load_r)}
    tables = {"switch": arguments.switch_table, "rf": arguments.rf_table, "baseband": arguments.baseband_table}
    tones = {1: arguments.fundamental, 3: arguments.third, 5: arguments.fifth}
    model, result = hrr_model(tones, arguments.flo, arguments.offset, arguments.source_peak,
                              loads, arguments.probe_v, tables)
    passives = model.passives
    return [
        ("model_hrr3_db", result["hrr3_db"]),
        ("model_hrr5_db", result["hrr5_db"]),
        ("model_a1_mv", result["a1"] * 1e3),
        ("model_a3_mv", result["a3"] * 1e3),
        ("model_a5_mv", result["a5"] * 1e3),
        ("model_groups", len(model.groups)),
        ("model_coupling_pf", passives.coupling_c * 1e12),
        ("model_rf_node_ff", passives.rf_node_c * 1e15),
        ("model_cb_p_pf", passives.baseband_c[0] * 1e12),
        ("model_cb_n_pf", passives.baseband_c[1] * 1e12),
    ]


def monitor_figures(arguments):
    read = monitor_sequence(arguments.spacings, arguments.duties, arguments.vdd, 1.0,
                            arguments.time_constant, arguments.hold)
    figures = []
    for pair in range(PHASES):
        figures += [(f"truth{pair}_deg", read["truth"][pair]),
                    (f"ascending{pair}_deg", read["ascending"]["spacings"][pair]),
                    (f"descending{pair}_deg", read["descending"]["spacings"][pair])]
    figures.append(("order_difference_deg",
                    abs(read["ascending"]["spacings"] - read["descending"]["spacings"]).max()))
    figures.append(("readout_error_deg", max(abs(read[order]["spacings"] - read["truth"]).max()
                                             for order in ("ascending", "descending"))))
    return figures


def main(argv=None):
    arguments = parser().parse_args(argv)
    start = time.process_time()
    try:
        figures = hrr_figures(arguments) if arguments.kind == "hrr" else monitor_figures(arguments)
    except ModelError as error:
        print(f"model {arguments.kind}: {error}", file=sys.stderr)
        return 1
    figures.append(("model_cpu_s", time.process_time() - start))
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0
