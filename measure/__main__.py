import argparse
import sys

from . import ac, headroom, sine, transient
from .records import MeasureError, read_record, read_values, split_tagged


class Parser(argparse.ArgumentParser):
    # usage errors exit 1 like every other failure
    def error(self, message):
        raise MeasureError(message)


def add_op(parser, repeatable):
    parser.add_argument("--op", metavar="VALUES", help="value file with the bias currents")
    parser.add_argument(
        "--bias-name", action="append" if repeatable else "store", metavar="NAME",
        help="bias value that must be up (default io_ua)",
    )
    parser.add_argument("--bias-min", type=float, default=0.3, metavar="VALUE")


def bias_figures(args):
    names = args.bias_name or ["io_ua"]
    names = [names] if isinstance(names, str) else names
    if args.op is None:
        if args.bias_name:
            raise MeasureError("--bias-name needs --op")
        return []
    values = read_values(args.op, names)
    for name in names:
        if values[name] < args.bias_min:
            raise MeasureError(f"{name} = {values[name]:g} is below the minimum {args.bias_min:g}, bias is not up")
    return [(name, values[name]) for name in names]


def tagged(items, parse):
    records = {}
    for item in items:
        path, text = split_tagged(item)
        key, label = parse(text)
        if key in records:
            raise MeasureError(f"{text} is given twice")
        records[key] = (path, label)
    return records


def run_ac(args):
    figures = bias_figures(args)
    result = ac.allpass(args.record)
    figures += [
        ("fo_mhz", result["fo"] / 1e6),
        ("gain_error_db", result["gain_error_db"]),
        ("phase_2fo_deg", result["phase_2fo_deg"]),
    ]
    return figures


def run_drift(args):
    figures = bias_figures(args)
    records = tagged(args.records, ac.temperature_label)
    fo = {}
    for temperature, (path, label) in records.items():
        fo[temperature] = ac.allpass(path)["fo"]
        figures.append((f"fo_{label}c_mhz", fo[temperature] / 1e6))
    worst, worst_temperature = ac.drift(fo, args.reference)
    return figures + [("drift_pct", worst), ("drift_worst_c", worst_temperature)]


def run_tuning(args):
    figures = bias_figures(args)
    records = tagged(args.records, lambda text: (ac.parse_setting(text), text))
    if args.grid:
        if "{range}" not in args.grid or "{code}" not in args.grid:
            raise MeasureError(f"grid '{args.grid}' must name both {{range}} and {{code}}")
        for name in args.range or ac.RANGES:
            for code in range(16):
                if (name, code) in records:
                    raise MeasureError(f"{name}:{code} is given twice")
                path = args.grid.replace("{range}", name).replace("{code}", str(code))
                records[(name, code)] = (path, None)
    if args.range and not args.grid:
        raise MeasureError("--range needs --grid")
    if len(records) < 2:
        raise MeasureError("tuning needs at least two codes")
    results = {setting: ac.allpass(path) for setting, (path, _) in records.items()}
    fo = {setting: result["fo"] for setting, result in results.items()}

    for (name, code), value in sorted(fo.items(), key=lambda item: (list(ac.RANGES).index(item[0][0]), item[0][1])):
        prefix = "" if name == "nominal" else f"{name}_"
        figures.append((f"fo_{prefix}code{code}_mhz", value / 1e6))
    # the code and range errors are taken against the nominal range, so a grid of other ranges
    # alone gives f_o and the in-band figures only
    nominal = {code: value for (name, code), value in fo.items() if name == "nominal"}
    if nominal or not args.range:
        errors = ac.tuning_errors(nominal, args.reference)
        figures += [(f"code{code}_error_pct", value) for code, value in errors.items()]
        figures += [(f"range_{name}_error_pct", value) for name, value in ac.range_errors(fo, args.reference).items()]

    figures += [("fo_min_mhz", min(fo.values()) / 1e6), ("fo_max_mhz", max(fo.values()) / 1e6)]
    if args.band:
        figures += list(ac.in_band(results, args.band[0], args.band[1]).items())
    return figures


def run_loop(args):
    records = tagged(args.records, lambda text: (ac.parse_label(text), text))
    figures, margins, gains = [], [], []
    for label, (path, _) in records.items():
        gain = ac.loop_gain_db(path, args.gain_at)
        unity, margin = ac.loop_margin(path)
        gains.append(gain)
        margins.append(margin)
        figures += [(f"gain_{label}_db", gain), (f"phase_margin_{label}_deg", margin),
                    (f"unity_{label}_mhz", unity / 1e6)]
    return figures + [("gain_db", min(gains)), ("phase_margin_deg", min(margins))]


def run_tran(args):
    record = read_record(args.record, "time")
    phase, gain = sine.transfer(record, args.freq, args.input, args.output, args.skip)
    return [("phase_deg", phase), ("gain_db", gain)]


def run_thd(args):
    if args.harmonics < 5:
        raise MeasureError("--harmonics must be at least 5")
    if args.freq_value is not None:
        if args.op is None:
            raise MeasureError("--freq-value needs --op")
        frequency = read_values(args.op, [args.freq_value])[args.freq_value]
    else:
        frequency = args.freq
    record = read_record(args.record, "time")
    result = sine.distortion(record, frequency, args.output, args.harmonics, args.skip)
    return [(name, result[name]) for name in ("thd_pct", "hd2_pct", "hd3_pct")]


def run_settle(args):
    record = read_record(args.record, "time")
    settle = transient.settling(record, args.signal, args.tolerance, args.start)
    return [("settle_us", settle * 1e6)]


def run_power(args):
    record = read_record(args.record, "time")
    powers = transient.window_power(record, args.current, args.vdd, args.step, args.count, args.start)
    worst = max(range(len(powers)), key=lambda k: powers[k])
    figures = [(f"power_code{k}_uw", value) for k, value in enumerate(powers)]
    return figures + [("power_max_uw", powers[worst]), ("power_max_code", worst)]


def run_headroom(args):
    figures, devices = headroom.figures(args.record, args.codes, args.min_current)
    for line in devices:
        print(f"worst device at {line}", file=sys.stderr)
    return figures


def build_parser():
    parser = Parser(prog="measure", description="Figures from the timephase ngspice records.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    command = commands.add_parser("ac", help="f_o, gain flatness and phase at 2 f_o")
    command.add_argument("record")
    add_op(command, repeatable=False)
    command.set_defaults(run=run_ac)

    command = commands.add_parser("drift", help="f_o over temperature")
    command.add_argument("records", nargs="+", metavar="REC@TEMP")
    command.add_argument("--reference", type=float, default=27.0, metavar="TEMP")
    add_op(command, repeatable=True)
    command.set_defaults(run=run_drift)

    command = commands.add_parser("tuning", help="f_o against the ideal code ratio")
    command.add_argument("records", nargs="*", metavar="REC@CODE", help="or REC@RANGE:CODE")
    command.add_argument("--grid", metavar="PATTERN", help="records of every code in every range, named by {range} and {code}")
    command.add_argument(
        "--range", action="append", choices=list(ac.RANGES), metavar="RANGE",
        help="take the grid of this range only (repeatable); without the nominal range no code or range errors",
    )
    command.add_argument("--reference", type=int, default=5, metavar="CODE")
    command.add_argument("--band", type=float, nargs=2, metavar=("LOW", "HIGH"), help="f_o band, Hz, for the worst in-band figures")
    add_op(command, repeatable=True)
    command.set_defaults(run=run_tuning)

    command = commands.add_parser("loop", help="low-frequency gain and phase margin of loop return ratios")
    command.add_argument("records", nargs="+", metavar="REC@LABEL")
    command.add_argument("--gain-at", type=float, default=1e3, metavar="HZ", help="frequency of the gain figures")
    command.set_defaults(run=run_loop)

    command = commands.add_parser("tran", help="phase and gain of the fundamental")
    command.add_argument("record")
    command.add_argument("--freq", type=float, required=True, metavar="HZ")
    command.add_argument("--input", required=True, metavar="NAME")
    command.add_argument("--output", required=True, metavar="NAME")
    command.add_argument("--skip", type=float, metavar="S")
    command.set_defaults(run=run_tran)

    command = commands.add_parser("thd", help="harmonic distortion of one vector")
    command.add_argument("record")
    command.add_argument("--output", required=True, metavar="NAME")
    source = command.add_mutually_exclusive_group(required=True)
    source.add_argument("--freq", type=float, metavar="HZ")
    source.add_argument("--freq-value", metavar="NAME", help="value in the --op file, in Hz")
    command.add_argument("--op", metavar="VALUES")
    command.add_argument("--harmonics", type=int, default=9)
    command.add_argument("--skip", type=float, metavar="S")
    command.set_defaults(run=run_thd)

    command = commands.add_parser("settle", help="settling time after a start time")
    command.add_argument("record")
    command.add_argument("--signal", required=True, metavar="NAME")
    command.add_argument("--tolerance", type=float, default=0.02)
    command.add_argument("--start", type=float, required=True, metavar="T0")
    command.set_defaults(run=run_settle)

    command = commands.add_parser("headroom", help="smallest vds - vdsat at each code")
    command.add_argument("record")
    command.add_argument("--codes", nargs="+", required=True, metavar="CODE")
    command.add_argument("--min-current", type=float, default=0.0, metavar="AMPERE", help="leave out devices that carry less")
    command.set_defaults(run=run_headroom)

    command = commands.add_parser("power", help="mean supply power in code windows")
    command.add_argument("record")
    command.add_argument("--current", required=True, metavar="NAME")
    command.add_argument("--vdd", type=float, required=True, metavar="V")
    command.add_argument("--step", type=float, required=True, metavar="SECONDS")
    command.add_argument("--count", type=int, required=True, metavar="N")
    command.add_argument("--start", type=float, metavar="T0")
    command.set_defaults(run=run_power)
    return parser


def main(argv=None):
    try:
        args = build_parser().parse_args(argv)
        figures = args.run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    # figures go out only once every one of them is known
    for name, value in figures:
        print(f"{name} = {float(value) + 0.0:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
