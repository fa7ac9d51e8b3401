import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
KIT_DEVICES = {"npn13g2", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim", "cparasitic"}
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def logical_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = re.split(r";|\s\$\s", raw)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+") and lines:
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    return lines


def instances():
    defined = set()
    found = []
    for path in sorted(CELLS.glob("*.spice")):
        for line in logical_lines(path):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                defined.add(words[1].lower())
            elif not head.startswith("."):
                found.append((path.name, line))
    return defined, found


def instance_parts(line):
    words = line.split()
    nodes_and_model = [word for word in words[1:] if "=" not in word]
    parameters = dict(
        word.lower().split("=", 1) for word in words[1:] if "=" in word
    )
    return nodes_and_model[-1].lower(), parameters


def test_cells_hold_only_kit_devices_and_own_subcircuits():
    defined, found = instances()
    assert found
    for name, line in found:
        assert line[0].lower() == "x", f"{name}: primitive element in a cell: {line}"
        model, _ = instance_parts(line)
        assert model in KIT_DEVICES | defined, f"{name}: unknown device {model}: {line}"


def test_every_mos_has_junction_geometry():
    _, found = instances()
    for name, line in found:
        model, parameters = instance_parts(line)
        if model in MOS:
            for key in ("as", "ad", "ps", "pd"):
                assert key in parameters, f"{name}: {key} missing: {line}"


def test_no_multiplier_on_own_subcircuits():
    defined, found = instances()
    for name, line in found:
        model, parameters = instance_parts(line)
        if model in defined:
            assert "m" not in parameters, f"{name}: m= on own subcircuit: {line}"


def test_listed_cells_exist():
    config = tomllib.loads((ROOT / "signoff" / "timephase.toml").read_text())
    for cell in config["library"]["cells"]:
        text = (CELLS / f"{cell}.spice").read_text().lower()
        assert re.search(rf"^\.subckt\s+{cell}\b", text, re.M), cell


def test_corners_span_the_specified_ranges():
    limits = tomllib.loads((ROOT / "signoff" / "timephase.limits.toml").read_text())
    corners = {corner["name"]: corner for corner in limits["corner"]}
    assert {"tt", "slow_cold", "fast_hot"} <= set(corners)
    assert min(corner["vdd"] for corner in corners.values()) == pytest.approx(1.14)
    assert max(corner["vdd"] for corner in corners.values()) == pytest.approx(1.26)
    assert min(corner["temp"] for corner in corners.values()) == 0
    assert max(corner["temp"] for corner in corners.values()) == 85
