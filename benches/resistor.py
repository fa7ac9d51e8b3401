import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import netlist
from measure.records import MeasureError

DECK = """{cell} resistor, schematic against layout
.include {header}

.subckt schematic_r {a} {b} {defaults}
{schematic}
.ends

.subckt layout_r {a} {b}
{layout}
.ends

vschematic drive_schematic 0 1
xschematic drive_schematic 0 schematic_r
vlayout drive_layout 0 1
xlayout drive_layout 0 layout_r

.control
op
let r_schematic = -1/i(vschematic)
let r_layout = -1/i(vlayout)
echo "r_schematic = $&r_schematic"
echo "r_layout = $&r_layout"
.endc
.end
"""


def deck(header, cell, schematic_text, layout_text, a, b):
    defaults, schematic = netlist.resistors(schematic_text, cell)
    _, layout = netlist.resistors(layout_text, cell)
    for lines, source in ((schematic, "schematic"), (layout, "layout")):
        nets = {word for line in lines for word in [w for w in line.split()[1:] if "=" not in w][:-1]}
        for net in (a, b):
            if net not in nets:
                raise MeasureError(f"no resistor of the {source} touches {net}")
    return DECK.format(
        header=header, cell=cell, a=a, b=b, defaults=" ".join(defaults),
        schematic="\n".join(schematic), layout="\n".join(layout),
    )


def values(log):
    found = {}
    for name in ("r_schematic", "r_layout"):
        match = re.search(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
        if not match:
            raise MeasureError(f"ngspice printed no {name}")
        value = float(match.group(1))
        if not value > 0:
            raise MeasureError(f"{name} = {value:g} is not a resistance")
        found[name] = value
    return found["r_schematic"], found["r_layout"]


def measure(work, header, cell, schematic_text, layout_text, a, b):
    (work / "resistor.sp").write_text(deck(header, cell, schematic_text, layout_text, a, b))
    run = subprocess.run(["ngspice", "-b", "resistor.sp"], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (work / "resistor.log").write_text(log)
    if run.returncode != 0 or "error" in log.lower():
        raise MeasureError(f"ngspice failed, see {work / 'resistor.log'}")
    return values(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare a drawn resistor with its schematic.")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--between", nargs=2, required=True, metavar="NET")
    args = parser.parse_args(argv)

    root = Path.cwd()
    schematic_text = (root / "cells" / f"{args.cell}.spice").read_text()
    layout_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    r_schematic, r_layout = measure(
        Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], args.cell,
        schematic_text, layout_text, *args.between,
    )
    print(f"r_schematic_kohm = {r_schematic / 1e3:.6g}")
    print(f"r_layout_kohm = {r_layout / 1e3:.6g}")
    print(f"r_error_pct = {100 * (r_layout / r_schematic - 1):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"resistor: {error}", file=sys.stderr)
        sys.exit(1)
