import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import resistor  # noqa: E402
from measure import MeasureError  # noqa: E402

SCHEMATIC = """.subckt leg vdd vss top lres=10u
xq top top vss vss npn13G2
xr top vss vss rppd w=1u l={lres} b=0
.ends leg
"""

SERIES = """* leg, extracted by Magic
.subckt leg vdd vss top
X1 top mid vss rppd w=1u l=10u
X2 mid vss vss rppd w=1u l=10u
X3 vss vss vss rppd w=1u l=10u
.ends
"""

PARALLEL = """.subckt leg vdd vss top
X1 top vss vss rppd w=1u l=10u
X2 vss top vss rppd w=1u l=10u
.ends
"""


def header(tmp_path):
    # a test that cannot find the kit fails, it is not skipped
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib"
    assert models.exists(), models
    path = tmp_path / "header.spice"
    path.write_text(f".lib {models} res_typ\n.temp 27\n")
    # signoff's runs load the kit's compiled models, ngspice reads this file from the run folder
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi"
    (tmp_path / ".spiceinit").write_text(f"osdi '{osdi}'\n")
    return str(path)


def run(tmp_path, monkeypatch, capsys, schematic, layout):
    (tmp_path / "cells").mkdir()
    (tmp_path / "cells" / "leg.spice").write_text(schematic)
    (tmp_path / "layout.spice").write_text(layout)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "layout.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", header(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    resistor.main(["--cell", "leg", "--between", "top", "vss"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in printed.items()}


def test_series_legs_double(tmp_path, monkeypatch, capsys):
    # the shorted dummy leg carries nothing
    figures = run(tmp_path, monkeypatch, capsys, SCHEMATIC, SERIES)
    assert figures["r_error_pct"] == pytest.approx(100.0, abs=0.01)
    assert figures["r_schematic_kohm"] == pytest.approx(2.6, rel=0.1)


def test_parallel_legs_halve(tmp_path, monkeypatch, capsys):
    figures = run(tmp_path, monkeypatch, capsys, SCHEMATIC, PARALLEL)
    assert figures["r_error_pct"] == pytest.approx(-50.0, abs=0.01)


def test_schematic_default_is_used(tmp_path, monkeypatch, capsys):
    # one 20 um leg at the schematic's default against two 10 um legs, which add two contact heads
    figures = run(tmp_path, monkeypatch, capsys, SCHEMATIC.replace("lres=10u", "lres=20u"), SERIES)
    assert 0.0 < figures["r_error_pct"] < 5.0


@pytest.mark.parametrize("layout, reason", [
    ("* nothing\n", "no subcircuit leg"),
    (".subckt leg vdd vss top\nX1 top vss vss rppd w=1u l=10u\n", "no .ends"),
    (".subckt leg vdd vss top\nX1 top vss vss npn13G2\n.ends\n", "no rppd"),
    (".subckt leg vdd vss top\nX1 other vss vss rppd w=1u l=10u\n.ends\n", "touches top"),
    (".subckt leg vdd vss top\nX1 top vss rppd w=1u l=10u\n.ends\n", "has 2 nodes"),
])
def test_garbled_layout(tmp_path, monkeypatch, capsys, layout, reason):
    with pytest.raises(MeasureError, match=reason):
        run(tmp_path, monkeypatch, capsys, SCHEMATIC, layout)


def test_missing_values():
    with pytest.raises(MeasureError, match="no r_layout"):
        resistor.values("r_schematic = 1000\n")
    with pytest.raises(MeasureError, match="not a resistance"):
        resistor.values("r_schematic = 1000\nr_layout = -5\n")
