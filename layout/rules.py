import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

# gds layer and datatype, from the kit's layer properties
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "DigiSub": (60, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# A layer that every drawn block carries must be there, or nothing is measured
# (exit 2), because without it the file is broken or mapped wrongly. Any other
# layer may be absent. A metal that is not drawn prints "not drawn" as both its
# figure and its verdict, which neither meets nor violates the rule and leaves
# the exit status alone. An absent well or block layer excludes nothing.
REQUIRED = {
    "lub": ("Activ", "pSD"),
    "space": ("Metal1",),
}

LUB_LIMIT_UM = 20.0


class RulesError(Exception):
    pass


@dataclass
class SpacingRule:
    name: str
    rule: str
    layer: str
    width_um: float
    run_um: float
    space_um: float


def spacing_rules():
    rules = [
        SpacingRule("m1_wide", "M1.e", "Metal1", 0.30, 1.0, 0.22),
        SpacingRule("m1_wide10", "M1.f", "Metal1", 10.0, 10.0, 0.60),
    ]
    for number in range(2, 6):
        rules.append(SpacingRule(f"m{number}_wide", f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24))
        rules.append(SpacingRule(f"m{number}_wide10", f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60))
    rules.append(SpacingRule("tm2_wide", "TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))
    return rules


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"no such file: {path}")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"cannot read {path}: {error}") from None

    tops = list(layout.top_cells())
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise RulesError(f"{path} has no cell named {top_name}")
        return layout, cell
    if not tops:
        raise RulesError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RulesError(f"{path} has several top cells ({names}), choose one with --top")
    return layout, tops[0]


def shapes(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index))


def layer_label(name):
    layer, datatype = LAYERS[name]
    return f"{name} ({layer}/{datatype})"


def to_dbu(value_um, dbu):
    return int(round(value_um / dbu))


def circle(radius, sides):
    points = []
    for k in range(sides):
        angle = 2 * math.pi * k / sides
        points.append(kdb.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return kdb.Polygon(points)


def covered(nplus, ties, radius, sides):
    return (nplus - ties.minkowski_sum(circle(radius, sides))).is_empty()


def derive_lub(regions, layout, cell):
    # derivations as in the kit deck's common section
    chip = kdb.Region(cell.bbox())
    digisub = regions["DigiSub"]
    digisub_gap = digisub - digisub.sized(-to_dbu(0.001, layout.dbu))
    pwell = chip - regions["PWell.block"] - regions["NWell"] - digisub_gap
    activ = regions["Activ"]
    nplus = (activ - (regions["pSD"] + regions["nSD.block"])) & pwell
    ties = (activ & regions["pSD"]) & pwell
    return nplus, ties


def farthest_reach(nplus, ties):
    if nplus.is_empty():
        return None, None
    if ties.is_empty():
        return math.inf, nplus.bbox().center()

    # Narrow the bracket with coarse polygons first, because a Minkowski sum
    # grows with the square of the side count. An n-gon lies between its
    # circle and that circle shrunk by cos(pi/n), so each stage bounds the
    # next, and the 256-gon leaves the figure at most 0.01 % long.
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = int(math.hypot(box.width(), box.height()) / math.cos(math.pi / 16)) + 2
    previous = None
    for sides in (16, 64, 256):
        if previous is not None:
            low = max(0, int((high - 1) * math.cos(math.pi / previous)) - 2)
            high = int(high / math.cos(math.pi / sides)) + 2
        while high - low > 1:
            middle = (low + high) // 2
            if covered(nplus, ties, middle, sides):
                high = middle
            else:
                low = middle
        previous = sides

    # the last uncovered scrap marks the farthest point
    left = nplus - ties.minkowski_sum(circle(low, previous))
    return high, left.bbox().center()


# The kit deck flags only an N+ area that misses the tie grown by 20 um
# altogether. This figure is the farthest part of any N+ area, so it can pass
# 20 um where the deck stays clean.
def measure_lub(regions, layout, cell):
    dbu = layout.dbu
    nplus, ties = derive_lub(regions, layout, cell)
    reach, where = farthest_reach(nplus, ties)

    lines = []
    if reach is None:
        lines.append(("lub_max_um", "no N+ area outside a well"))
        verdict = "met"
    elif math.isinf(reach):
        lines.append(("lub_max_um", "no substrate tie"))
        lines.append(("lub_at_um", f"{where.x * dbu:.3f} {where.y * dbu:.3f}"))
        verdict = "violated"
    else:
        lines.append(("lub_max_um", f"{reach * dbu:.2f}"))
        lines.append(("lub_at_um", f"{where.x * dbu:.3f} {where.y * dbu:.3f}"))
        verdict = "met" if reach * dbu <= LUB_LIMIT_UM else "violated"
    lines.append(("lub_limit_um", f"{LUB_LIMIT_UM:g}"))
    lines.append(("lub_verdict", verdict))
    return lines


def closest_space(metal, exclude, rule, horizon, dbu):
    half_width = to_dbu(rule.width_um, dbu) // 2
    wide = (metal - exclude).sized(-half_width).sized(half_width)
    if wide.is_empty():
        return False, None
    run = to_dbu(rule.run_um + 0.001, dbu)
    pairs = metal.separation_check(wide, horizon, False, kdb.Region.Euclidian, None, run, None)
    return True, min(pairs.each(), key=lambda pair: pair.distance(), default=None)


def measure_spacing(regions, layout):
    dbu = layout.dbu
    lines = []
    for rule in spacing_rules():
        metal = regions[rule.layer]
        exclude = regions["IND"] if rule.layer == "TopMetal2" else kdb.Region()
        name = f"{rule.name}_space"

        if metal.is_empty():
            lines.append((f"{name}_min_um", "not drawn"))
            lines.append((f"{name}_limit_um", f"{rule.space_um:g}"))
            lines.append((f"{name}_verdict", "not drawn"))
            continue

        # Search ten times the rule's space, so that a clean layer still
        # prints its nearest neighbour and not only the violations.
        horizon = 10 * to_dbu(rule.space_um, dbu)
        has_wide, closest = closest_space(metal, exclude, rule, horizon, dbu)
        if not has_wide:
            lines.append((f"{name}_min_um", "no wide line"))
            verdict = "met"
        elif closest is None:
            lines.append((f"{name}_min_um", f"no neighbour within {horizon * dbu:g} um"))
            verdict = "met"
        else:
            where = closest.bbox().center()
            lines.append((f"{name}_min_um", f"{closest.distance() * dbu:.3f}"))
            lines.append((f"{name}_at_um", f"{where.x * dbu:.3f} {where.y * dbu:.3f}"))
            verdict = "met" if closest.distance() >= to_dbu(rule.space_um, dbu) else "violated"
        lines.append((f"{name}_limit_um", f"{rule.space_um:g}"))
        lines.append((f"{name}_verdict", verdict))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on a layout.",
        epilog="exit status: 0 every rule met, 1 a rule violated, 2 nothing measured",
    )
    parser.add_argument("gds", help="layout file (GDS)")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    parser.add_argument(
        "--check", choices=sorted(REQUIRED), action="append", help="measure this group only (repeatable)"
    )
    args = parser.parse_args(argv)
    checks = args.check or sorted(REQUIRED)

    try:
        layout, cell = load(args.gds, args.top)
        regions = {name: shapes(layout, cell, name) for name in LAYERS}
        for check in checks:
            for name in REQUIRED[check]:
                if regions[name].is_empty():
                    raise RulesError(f"{args.gds} has no shapes on {layer_label(name)}, which {check} needs")
    except RulesError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    lines = []
    if "lub" in checks:
        lines += measure_lub(regions, layout, cell)
    if "space" in checks:
        lines += measure_spacing(regions, layout)

    for name, value in lines:
        print(f"{name} = {value}")
    violated = [name for name, value in lines if name.endswith("_verdict") and value == "violated"]
    if violated:
        print("rules: violated: " + ", ".join(name.removesuffix("_verdict") for name in violated), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
