"""Clamp leakage bench"""
import numpy as np
import pytest

import clamp_leak
from measure import MeasureError

PIXEL = """* netlist
.subckt other A B
XMC A B A B sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt pixel VDD VSS PD COL IREF VREF VBK VBC SEL SELB CALG CALD CALS CALSB VCL CLAMPB
XML D G MS VSS sky130_fd_pr__nfet_01v8 L=0.35 W=8 nf=1 mult=2 m=2
XMC VDD CN PD VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1
+ mult=1 m=1
XMCN CN CLAMPB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1
.ends
"""


def test_bare_copy_drops_the_clamp_only():
    print("clamp_leak: copy of the pixel without its clamp")
    copy = clamp_leak.bare_copy(PIXEL)
    names = [line.split()[0] for line in copy.splitlines() if line.strip()]
    assert names == [".subckt", "XML", "XMCN", ".ends"]
    assert copy.startswith(".subckt pixel_bare VDD VSS PD ")
    assert "+ mult=1" not in copy


def test_pixel_without_clamp_fails():
    print("clamp_leak: no clamp to drop")
    with pytest.raises(MeasureError):
        clamp_leak.bare_copy(PIXEL.replace("XMC VDD", "XMX VDD"))


def test_missing_pixel_fails():
    print("clamp_leak: no pixel subcircuit")
    with pytest.raises(MeasureError):
        clamp_leak.bare_copy(".subckt other A B\n.ends\n")


@pytest.mark.parametrize("pair", [(0.6150, 0.6154), (0.6154, 0.6150)])
def test_shift_either_sign(pair):
    print(f"clamp_leak: reads {pair}")
    figures = clamp_leak.shift({"clamped_v": np.array([pair[0]]), "bare_v": np.array([pair[1]])})
    assert figures["shift_mv"] == pytest.approx(0.4, rel=1e-6)
    assert figures["signed_shift_mv"] == pytest.approx(1000 * (pair[0] - pair[1]), rel=1e-6)


def test_two_reads_fail():
    print("clamp_leak: two reads where one is expected")
    with pytest.raises(MeasureError):
        clamp_leak.shift({"clamped_v": np.array([0.6, 0.6]), "bare_v": np.array([0.6, 0.6])})


def test_missing_environment_fails(tmp_path):
    print("clamp_leak: run without signoff's variables")
    from conftest import run_bench
    result = run_bench("clamp_leak")
    assert result.returncode != 0
