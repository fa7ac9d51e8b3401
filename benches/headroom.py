import fnmatch
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import headroom, netlist
from measure.records import MeasureError

CODES = ("0", "5", "15")

# devices that work in triode or switch by design, by instance path below the top level
TRIODE = (
    "xdut.xdac.xm*l",
    "xdut.xdac.xmb?s",
    "xdut.xdac.xmb?p",
    "xdut.xdac.xmb?n",
    "xdut.xptat.xm?l",
    "xdut.xptat.xm4*",
    "xdut.xptat.xm5*",
    "xdut.xptat.xms*",
    # every gain cell mos is the servo, the clamp and its compare, the hold or a diode, and the
    # extracted cell renames them, so the cell is matched as a whole
    "xdut.xgain.*",
)

# a drawn block keeps its net names but not its instance names, so the same devices are also
# listed by the nets on their source and drain (either way round) or on their gate
TRIODE_NETS = (
    ("xdut.xptat.*", ("vdd", "d?"), "*"),
    ("xdut.xptat.*", ("d[45]", "*"), "*"),
    ("xdut.xptat.*", ("kick", "*"), "*"),
    ("xdut.xptat.*", ("pull", "*"), "*"),
    ("xdut.xptat.*", ("sense", "*"), "*"),
    ("xdut.xptat.*", ("*", "*"), "kick"),
    ("xdut.xdac.*", ("vdd", "d*"), "*"),
    ("xdut.xdac.*", ("sb?", "ib1"), "nb?"),
    ("xdut.xdac.*", ("nb?", "*"), "code?"),
)


def by_nets(path, nodes):
    drain, gate, source = nodes[0], nodes[1], nodes[2]
    for rule, (one, other), gate_rule in TRIODE_NETS:
        if not fnmatch.fnmatchcase(path, rule) or not fnmatch.fnmatchcase(gate, gate_rule):
            continue
        for a, b in ((drain, source), (source, drain)):
            if fnmatch.fnmatchcase(a, one) and fnmatch.fnmatchcase(b, other):
                return True
    return False

DECK = """timephase saturation margins
.include {header}
.include {netlist}
.include {root}/cells/timephase.spice
.include {root}/benches/fixture.spice
.include {root}/benches/static_code.spice

vsupply vdd 0 {{vdd}}
iin 0 in dc 0

.control
echo "* code device vds vdsat ids" > headroom.txt
foreach code {codes}
  alterparam code=$code
  reset
  op
{probes}
end
.endc
.end
"""

PROBE = """  unlet vds vdsat ids
  let vds = abs(@{name}[vds])
  let vdsat = abs(@{name}[vdss])
  let ids = abs(@{name}[ids])
  echo "$code {path} $&vds $&vdsat $&ids" >> headroom.txt"""


def devices(root, netlist_path):
    text = Path(netlist_path).read_text() + "\n" + (root / "cells" / "timephase.spice").read_text()
    found = netlist.subcircuits(text)
    every = netlist.mos_terminals(found, "timephase", "xdut")

    # a diode-connected device has vds = vgs and saturates by construction, whatever the model's vdss says
    kept = [
        (path, model) for path, model, nodes in every
        if nodes[1] not in (nodes[0], nodes[2])
        and not any(fnmatch.fnmatchcase(path, rule) for rule in TRIODE)
        and not by_nets(path, nodes)
    ]
    if not kept:
        raise MeasureError("no MOS left to check")
    return kept


def main():
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    listed = devices(root, os.environ["SIGNOFF_NETLIST"])
    probes = "\n".join(PROBE.format(name=netlist.probe_name(path, model), path=path) for path, model in listed)
    deck = DECK.format(
        header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"], root=root,
        codes=" ".join(CODES), probes=probes,
    )
    (work / "headroom.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=work, capture_output=True, text=True)
    (work / "headroom.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "error" in (run.stdout + run.stderr).lower():
        raise MeasureError(f"ngspice failed, see {work / 'headroom.log'}")

    record = work / "headroom.txt"
    rows = [line for line in record.read_text().splitlines() if line.strip() and not line.startswith("*")]
    if len(rows) != len(listed) * len(CODES):
        raise MeasureError(f"{record}: {len(rows)} rows for {len(listed)} devices at {len(CODES)} codes")
    figures, worst = headroom.figures(str(record), CODES, min_current=10e-9)
    for line in worst:
        print(f"worst device at {line}", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, KeyError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        sys.exit(1)
