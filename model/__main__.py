import argparse
import shlex
import sys
import tempfile
from pathlib import Path

from measure.records import MeasureError
from model.icarus import Sine, settle

AMPLITUDES_UA = (0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0)
PROBE_UA = 0.02


def write_record(path, title, command, args, lines, failure):
    made = f"`{args.target}` (`{command}`)" if args.target else f"`{command}`"
    text = [f"# {title}", "", f"Written by {made} from the real-number model, with the parameter file {args.parameters}."]
    if args.source:
        text.append(f"The parameter file was written by `{args.source}` at tt, with the allpass core, the PTAT source, the gain cell and the DAC extracted.")
    text.append("")
    text += lines
    if failure:
        text += ["", f"The run failed: {failure}"]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(text) + "\n")


def run_thd(args, work):
    model = Sine(args.parameters, work)
    lines = []
    fo = model.fo(args.guess, PROBE_UA)
    lines += [f"The model's f_o at code 5 is {fo / 1e6:.4f} MHz, and every sine runs there.", ""]
    lines += ["| amplitude (uA peak) | THD (%) | HD2 (%) | HD3 (%) |", "|---|---|---|---|"]
    for amplitude in AMPLITUDES_UA:
        result = model.distortion(fo, amplitude)
        lines.append(f"| {amplitude:.2f} | {result['thd_pct']:.3f} | {result['hd2_pct']:.3f} | {result['hd3_pct']:.3f} |")
    return lines


def run_settle(args, work):
    lines = [
        f"The code steps through 1 to 15 and back to 0, {args.hold_us:g} us a code. The output is settled once "
        f"I3 stays within {100 * args.tolerance:g} % of the new Io, so the output within {200 * args.tolerance:g} % of Io.",
        "",
        "| step | from | to | Io (uA) | largest output (uA) | settling (us) |",
        "|---|---|---|---|---|---|",
    ]
    for step, target, io, excursion, settled in settle(args.parameters, work, args.hold_us, args.tolerance):
        lines.append(f"| {step} | {(target - 1) % 16} | {target} | {io:.4f} | {excursion:.4f} | {settled * 1e6:.3f} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model", description="Long records of the timephase real-number model.")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("thd", help="THD against input amplitude at f_o, code 5")
    command.add_argument("--guess", type=float, default=2e6, metavar="HZ")
    command.set_defaults(run=run_thd, title="Model THD against input amplitude")
    command = commands.add_parser("settle", help="output settling after each code step")
    command.add_argument("--hold-us", type=float, default=4.0)
    command.add_argument("--tolerance", type=float, default=0.01)
    command.set_defaults(run=run_settle, title="Model settling after code steps")
    for command in commands.choices.values():
        command.add_argument("--parameters", required=True)
        command.add_argument("--output", required=True)
        command.add_argument("--target", help="make target named in the record")
        command.add_argument("--source", help="command that wrote the parameter file, named in the record")
    args = parser.parse_args(argv)

    words = [args.command, "--parameters", args.parameters, "--output", args.output]
    invocation = "python3 -m model " + " ".join(shlex.quote(word) for word in words)
    lines, failure = [], None
    with tempfile.TemporaryDirectory(prefix="model_") as work:
        try:
            lines = args.run(args, work)
        except (MeasureError, OSError) as error:
            failure = str(error).splitlines()[0]
    write_record(args.output, args.title, invocation, args, lines, failure)
    print(Path(args.output).read_text(), end="")
    return 1 if failure else 0


if __name__ == "__main__":
    sys.exit(main())
