"""Coupling script"""
import pytest

from conftest import CASES, run_script
import coupling

KNOWN = CASES / "coupling_two_rows.spice"
OTHER_ROW = CASES / "coupling_other_row.spice"


def test_known_pairs():
    print("coupling: two rows with known capacitors")
    figures = coupling.coupling(str(KNOWN))
    assert figures["sel_g_ff"] == pytest.approx(0.03)
    assert figures["selb_g_ff"] == pytest.approx(0.08)
    assert figures["calg_g_ff"] == pytest.approx(0.02)
    assert figures["cald_g_ff"] == pytest.approx(0.03)
    assert figures["cals_g_ff"] == pytest.approx(0.04)
    assert figures["calsb_g_ff"] == pytest.approx(0.05)
    assert figures["clampb_g_ff"] == pytest.approx(0.005)
    assert figures["sel_pd_ff"] == pytest.approx(0.012)
    assert figures["selb_pd_ff"] == pytest.approx(0.003)
    assert figures["calg_pd_ff"] == pytest.approx(0.007)
    assert figures["cald_pd_ff"] == pytest.approx(0.002)
    assert figures["clampb_pd_ff"] == pytest.approx(0.011)
    assert figures["col_g_ff"] == pytest.approx(0.03)
    assert figures["iref_g_ff"] == pytest.approx(0.05)
    assert figures["col_iref_ff"] == pytest.approx(0.06)


def test_script_prints_figures():
    print("coupling: the script on the known netlist")
    code, figures = run_script("coupling", KNOWN)
    assert code == 0
    assert figures["selb_g_ff"] == pytest.approx(0.08)
    assert figures["iref_g_ff"] == pytest.approx(0.05)
    assert figures["col_iref_ff"] == pytest.approx(0.06)
    assert len(figures) == 15


def test_other_row_is_worst():
    print("coupling: lines of the other row couple more than the pixel's own")
    figures = coupling.coupling(str(OTHER_ROW))
    assert figures["sel_g_ff"] == pytest.approx(0.004)
    assert figures["cald_g_ff"] == pytest.approx(0.0037)
    assert figures["clampb_pd_ff"] == pytest.approx(0.006)
    assert figures["selb_g_ff"] == 0.0
    assert figures["col_iref_ff"] == 0.0


@pytest.mark.parametrize("larger", ["4e-18", "1.8e-18"])
def test_worst_in_either_order(tmp_path, larger):
    print(f"coupling: the larger of two rows' SEL to G, {larger} F in the file's first line")
    smaller = "1.8e-18" if larger == "4e-18" else "4e-18"
    text = OTHER_ROW.read_text()
    text = text.replace("SEL0 xpixel1_g 4e-18", f"SEL0 xpixel1_g {larger}")
    text = text.replace("xpixel1_g SEL1 1.8e-18", f"xpixel1_g SEL1 {smaller}")
    path = tmp_path / "swapped.spice"
    path.write_text(text)
    assert coupling.coupling(str(path))["sel_g_ff"] == pytest.approx(0.004)


@pytest.mark.parametrize("name", ["coupling_garbled.spice", "coupling_no_capacitors.spice",
                                  "coupling_missing.spice"])
def test_bad_netlist_fails(name):
    print(f"coupling: {name} must fail")
    code, figures = run_script("coupling", CASES / name)
    assert code != 0
    assert figures == {}


def test_missing_pixel_net_fails(tmp_path):
    print("coupling: a row without its stored gate must fail")
    text = KNOWN.read_text().replace("xpixel1_g", "xpixel1_gate")
    path = tmp_path / "renamed.spice"
    path.write_text(text)
    with pytest.raises(coupling.MeasureError):
        coupling.coupling(str(path))


def test_missing_other_row_line_fails(tmp_path):
    print("coupling: a core without the other row's CLAMPB must fail")
    text = OTHER_ROW.read_text().replace("CLAMPB1", "CLAMPB_OTHER")
    path = tmp_path / "renamed.spice"
    path.write_text(text)
    with pytest.raises(coupling.MeasureError):
        coupling.coupling(str(path))


@pytest.mark.parametrize("strap", ["COL", "IREF"])
def test_missing_strap_fails(tmp_path, strap):
    print(f"coupling: a core without {strap} must fail")
    text = KNOWN.read_text().replace(f"{strap} ", f"{strap}_OTHER ")
    path = tmp_path / "renamed.spice"
    path.write_text(text)
    with pytest.raises(coupling.MeasureError):
        coupling.coupling(str(path))


def test_netlist_without_core_fails(tmp_path):
    print("coupling: a netlist without the core must fail")
    path = tmp_path / "other.spice"
    path.write_text(KNOWN.read_text().replace(".subckt core", ".subckt column"))
    with pytest.raises(coupling.MeasureError):
        coupling.coupling(str(path))
