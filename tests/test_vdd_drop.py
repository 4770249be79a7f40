"""VDD drop along the drawn core"""
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import vdd_drop  # noqa: E402

TECH = """\
variants (),(orig),(si)
 resist (allm1)/metal1		   125
 resist (allm4)/metal4  	    47
 contact m2c			  4500
 contact m3c			  3410
 contact via3			  3410
variants (hrhc),(hrlc)
 resist (allm1)/metal1		   145
 resist (allm4)/metal4  	    56
 contact m2c			 15000
 contact m3c			  8000
 contact via3			  8000
"""

SHEETS = {"met1": 0.125, "met4": 0.047}


def test_tech_file_variants(tmp_path):
    print("vdd_drop: typical and high resistances from a small tech file")
    path = tmp_path / "small.tech"
    path.write_text(TECH)
    typical = vdd_drop.kit_resistances(str(path), "()")
    high = vdd_drop.kit_resistances(str(path), "(hrhc)")
    assert typical == pytest.approx({"met1": 0.125, "met4": 0.047, "via1": 4.5, "via2": 3.41, "via3": 3.41})
    assert high["met1"] == pytest.approx(0.145) and high["via1"] == pytest.approx(15.0)


def test_tech_file_without_table_fails(tmp_path):
    print("vdd_drop: a tech file without the resistance table must fail")
    path = tmp_path / "small.tech"
    path.write_text(TECH.replace(" resist (allm4)/metal4  	    47\n", ""))
    with pytest.raises(vdd_drop.DropError):
        vdd_drop.kit_resistances(str(path), "()")


def test_rail_alone_matches_the_ladder_sum():
    print("vdd_drop: four loads on a 1 um met1 rail against the closed form")
    rail = [(0.0, 100.0, 1.0)]
    positions = [0.0, 25.0, 50.0, 75.0, 100.0]
    loads = {y: 2e-6 for y in positions[1:]}
    voltages = vdd_drop.solve(positions, rail, rail, {}, loads, SHEETS)
    segment = 0.125 * 25.0
    assert voltages[100.0] - voltages[25.0] == pytest.approx(segment * 2e-6 * (3 + 2 + 1))


def test_equal_strap_halves_the_drop():
    print("vdd_drop: a strap of the rail's resistance, joined at every load, halves the drop")
    rail = [(0.0, 100.0, 1.0)]
    strap = [(0.0, 100.0, 0.047 / 0.125)]
    positions = [0.0, 25.0, 50.0, 75.0, 100.0]
    loads = {y: 2e-6 for y in positions[1:]}
    stacks = {y: 1e-6 for y in positions}
    alone = vdd_drop.solve(positions, rail, strap, {}, loads, SHEETS)
    strapped = vdd_drop.solve(positions, rail, strap, stacks, loads, SHEETS)
    assert strapped[100.0] - strapped[25.0] == pytest.approx((alone[100.0] - alone[25.0]) / 2, rel=1e-4)


def test_missing_layout_fails(tmp_path):
    print("vdd_drop: a missing layout must fail")
    assert vdd_drop.main([str(tmp_path / "none.gds")]) == 1
