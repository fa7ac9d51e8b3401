import json
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
RULES = ROOT / "layout" / "rules.py"

ORDERS = [(False, False), (False, True), (True, False), (True, True)]
ORDER_IDS = ["as_written", "reversed", "mirrored", "mirrored_reversed"]


def read_case(name):
    boxes = []
    for line in (CASES / name).read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        layer, *corners = line.split()
        number, datatype = (int(part) for part in layer.split("/"))
        boxes.append(((number, datatype), [float(value) for value in corners]))
    return boxes


def build(path, boxes, mirror=False, reverse=False, drop=()):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in reversed(boxes) if reverse else boxes:
        if layer in drop:
            continue
        if mirror:
            x1, x2 = -x2, -x1
        cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(RULES), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ", 1)
        figures[name] = value
    return result.returncode, figures, result.stderr


def case_gds(tmp_path, *names, **options):
    boxes = [box for name in names for box in read_case(name)]
    return build(tmp_path / "case.gds", boxes, **options)


# latch-up reach

@pytest.mark.parametrize("mirror, reverse", ORDERS, ids=ORDER_IDS)
def test_lub_within_reach(tmp_path, mirror, reverse):
    gds = case_gds(tmp_path, "layout_lub_near.txt", mirror=mirror, reverse=reverse)
    status, figures, error = run(gds, "--check", "lub")
    assert status == 0, error
    assert float(figures["lub_max_um"]) == pytest.approx(14 * math.sqrt(2), abs=0.02)
    assert figures["lub_verdict"] == "met"


@pytest.mark.parametrize("mirror, reverse", ORDERS, ids=ORDER_IDS)
def test_lub_too_far(tmp_path, mirror, reverse):
    gds = case_gds(tmp_path, "layout_lub_far.txt", mirror=mirror, reverse=reverse)
    status, figures, error = run(gds, "--check", "lub")
    assert status == 1
    assert "lub" in error
    assert float(figures["lub_max_um"]) == pytest.approx(22.0, abs=0.02)
    assert abs(float(figures["lub_at_um"].split()[0])) == pytest.approx(24.0, abs=0.05)
    assert figures["lub_verdict"] == "violated"


def test_lub_without_tie(tmp_path):
    boxes = [box for box in read_case("layout_lub_far.txt") if box[1] != [0, 0, 2, 2]]
    gds = build(tmp_path / "untied.gds", boxes)
    status, figures, _ = run(gds, "--check", "lub")
    assert status == 1
    assert figures["lub_max_um"] == "no substrate tie"
    assert figures["lub_verdict"] == "violated"


# wide-metal spacing

UNDER = {
    "m1_wide": ("0.200", "violated"),
    "m1_wide10": ("no wide line", "met"),
    "m2_wide": ("0.230", "violated"),
    "m2_wide10": ("no wide line", "met"),
    "m3_wide": ("0.500", "met"),
    "m3_wide10": ("0.500", "violated"),
    "m4_wide": ("no neighbour within 2.4 um", "met"),
    "m4_wide10": ("no wide line", "met"),
    "m5_wide": ("no wide line", "met"),
    "m5_wide10": ("no wide line", "met"),
    "tm2_wide": ("4.000", "violated"),
}

AT = {
    "m1_wide": ("0.220", "met"),
    "m1_wide10": ("no wide line", "met"),
    "m2_wide": ("0.240", "met"),
    "m2_wide10": ("no wide line", "met"),
    "m3_wide": ("0.600", "met"),
    "m3_wide10": ("0.600", "met"),
    "m4_wide": ("not drawn", "not drawn"),
    "m4_wide10": ("not drawn", "not drawn"),
    "m5_wide": ("not drawn", "not drawn"),
    "m5_wide10": ("not drawn", "not drawn"),
    "tm2_wide": ("5.000", "met"),
}


def spacing_table(figures):
    return {
        name.removesuffix("_space_min_um"): (value, figures[name.replace("_min_um", "_verdict")])
        for name, value in figures.items()
        if name.endswith("_space_min_um")
    }


@pytest.mark.parametrize("mirror, reverse", ORDERS, ids=ORDER_IDS)
def test_space_under_rule(tmp_path, mirror, reverse):
    gds = case_gds(tmp_path, "layout_space_under.txt", mirror=mirror, reverse=reverse)
    status, figures, error = run(gds, "--check", "space")
    assert status == 1
    assert error.strip() == "rules: violated: m1_wide_space, m2_wide_space, m3_wide10_space, tm2_wide_space"
    assert spacing_table(figures) == UNDER


@pytest.mark.parametrize("mirror, reverse", ORDERS, ids=ORDER_IDS)
def test_space_at_rule(tmp_path, mirror, reverse):
    gds = case_gds(tmp_path, "layout_space_at.txt", mirror=mirror, reverse=reverse)
    status, figures, error = run(gds, "--check", "space")
    assert status == 0, error
    assert spacing_table(figures) == AT


def test_space_location(tmp_path):
    gds = case_gds(tmp_path, "layout_space_under.txt")
    _, figures, _ = run(gds, "--check", "space")
    x, y = (float(value) for value in figures["m1_wide_space_at_um"].split())
    assert x == pytest.approx(0.6, abs=0.01)
    assert 0 < y < 5


def test_topmetal2_not_drawn(tmp_path):
    gds = case_gds(tmp_path, "layout_space_at.txt", drop={(134, 0)})
    status, figures, error = run(gds, "--check", "space")
    assert status == 0, error
    assert figures["tm2_wide_space_min_um"] == "not drawn"
    assert figures["tm2_wide_space_verdict"] == "not drawn"


def test_both_groups(tmp_path):
    gds = case_gds(tmp_path, "layout_lub_near.txt", "layout_space_at.txt")
    status, figures, error = run(gds)
    assert status == 0, error
    assert float(figures["lub_max_um"]) == pytest.approx(14 * math.sqrt(2), abs=0.02)
    assert figures["m1_wide_space_min_um"] == "0.220"


# inputs that must fail

@pytest.mark.parametrize(
    "case, check, drop, layer",
    [
        ("layout_lub_near.txt", "lub", {(14, 0)}, "pSD (14/0)"),
        ("layout_lub_near.txt", "lub", {(1, 0)}, "Activ (1/0)"),
        ("layout_space_at.txt", "space", {(8, 0)}, "Metal1 (8/0)"),
        ("layout_space_at.txt", None, set(), "Activ (1/0)"),
        ("layout_lub_near.txt", None, set(), "Metal1 (8/0)"),
    ],
)
def test_missing_layer(tmp_path, case, check, drop, layer):
    gds = case_gds(tmp_path, case, drop=drop)
    status, figures, error = run(gds, *(["--check", check] if check else []))
    assert status == 2
    assert figures == {}
    assert layer in error


def test_missing_file(tmp_path):
    status, figures, error = run(tmp_path / "absent.gds")
    assert status == 2
    assert figures == {}
    assert "no such file" in error


def test_garbled_file(tmp_path):
    gds = case_gds(tmp_path, "layout_space_at.txt")
    gds.write_bytes(gds.read_bytes()[: gds.stat().st_size // 2])
    status, figures, error = run(gds)
    assert status == 2
    assert figures == {}
    assert "cannot read" in error


def test_no_top_cell(tmp_path):
    gds = tmp_path / "empty.gds"
    kdb.Layout().write(str(gds))
    status, figures, error = run(gds)
    assert status == 2
    assert figures == {}
    assert "no top cell" in error


def test_several_top_cells(tmp_path):
    layout = kdb.Layout()
    for name, case in (("near", "layout_lub_near.txt"), ("metal", "layout_space_at.txt")):
        cell = layout.create_cell(name)
        for layer, (x1, y1, x2, y2) in read_case(case):
            cell.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))

    status, figures, error = run(gds)
    assert status == 2
    assert figures == {}
    assert "several top cells" in error

    status, figures, error = run(gds, "--top", "near", "--check", "lub")
    assert status == 0, error
    assert float(figures["lub_max_um"]) == pytest.approx(14 * math.sqrt(2), abs=0.02)


# limits against the kit's own deck

def test_limits_match_kit_deck():
    sys.path.insert(0, str(RULES.parent))
    import rules

    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit deck cannot be read"
    deck = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
    values = json.loads(deck.read_text())["drc_rules"]
    assert rules.LUB_LIMIT_UM == values["LU_b"]
    for rule in rules.spacing_rules():
        key = rule.rule.replace(".", "_")
        if rule.layer.startswith("Metal") and rule.layer != "Metal1":
            key = "Mn_" + key.split("_")[1]
        assert (rule.space_um, rule.width_um, rule.run_um) == (
            values[key],
            values[key + "_w"],
            values[key + "_cr"],
        ), rule.rule
