# ============================================================================
# test_replica_loop.py   loop probe insertion and loop figures
# ============================================================================

import cmath
import math
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from laor.netlist import NetlistError  # noqa: E402
from laor.replica_loop import LOOPS, PROBE, insert_probe, loop_figures  # noqa: E402

CELLS = """* cells
.subckt laor_nbias NREF G VC ENB VDD VSS
XMRC NREF VC REPLICA_X VSS sg13_lv_nmos w=16u l=0.13u ng=8 m=1
XMR REPLICA_X REPLICA_GATE VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 m=1
XMSHIFT REPLICA_GATE REPLICA_GATE VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4 m=1
.ends
.subckt laor_pbias PREF OUT PG TRIM2 TRIM1 TRIM0 ENB CANCELB VDD VSS
XMR REPLICA_DRAIN PR PS PS sg13_lv_pmos w=88u l=0.13u ng=44 m=1
XMSENSE SENSE_CASCODE GATE_BIAS SENSE VSS sg13_lv_nmos w=8u l=2u ng=4 m=1
XMSENSE_CASCODE PR CASCODE SENSE_CASCODE VSS sg13_lv_nmos w=8u l=2u ng=4 m=1
.ends
.subckt laor_core G PG OUT VC VDD VSS
XMR X G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
"""


def test_probe_opens_the_gate_of_one_instance():
    opened, net = insert_probe(CELLS, "laor_nbias", "XMR", 2)
    assert net == "REPLICA_GATE"
    lines = opened.splitlines()
    assert f"XMR REPLICA_X {PROBE} VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 m=1" in lines
    assert f"VLOOP {PROBE} REPLICA_GATE dc 0 ac 0" in lines
    assert "ILOOP 0 REPLICA_GATE dc 0 ac 0" in lines
    assert "XMR X G VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1" in lines


def test_probe_needs_exactly_one_instance():
    with pytest.raises(NetlistError):
        insert_probe(CELLS, "laor_nbias", "XMRX", 2)
    with pytest.raises(NetlistError):
        insert_probe(CELLS + CELLS, "laor_nbias", "XMR", 2)


def test_single_pole_margin():
    gain, pole = 10.0, 1e6
    rows = [(f, gain / (1 + 1j * f / pole))
            for f in (10 ** (3 + k / 100) for k in range(700))]
    figures = loop_figures(rows)
    unity = pole * math.sqrt(gain ** 2 - 1)
    assert figures["replica_loop_gain"] == pytest.approx(gain, rel=1e-4)
    assert figures["replica_loop_unity_mhz"] == pytest.approx(unity / 1e6, rel=1e-2)
    assert figures["replica_loop_pm_deg"] == pytest.approx(
        180 - math.degrees(math.atan(unity / pole)), abs=0.2)


def test_loop_under_unity_has_no_crossing():
    rows = [(f, cmath.rect(0.5, -f / 1e9)) for f in (1e3, 1e6, 1e9)]
    assert loop_figures(rows)["replica_loop_pm_deg"] == 180


def test_pmos_loop_opens_the_hold_amplifier_output():
    loop = LOOPS["pmos"]
    opened, net = insert_probe(CELLS, loop.cell, loop.instance, loop.terminal)
    assert net == "PR"
    lines = opened.splitlines()
    assert (f"XMSENSE_CASCODE {PROBE} CASCODE SENSE_CASCODE VSS sg13_lv_nmos w=8u l=2u "
            "ng=4 m=1") in lines
    assert "XMR REPLICA_DRAIN PR PS PS sg13_lv_pmos w=88u l=0.13u ng=44 m=1" in lines
    assert f"VLOOP PR {PROBE} dc 0 ac 0" in lines
    assert f"ILOOP 0 {PROBE} dc 0 ac 0" in lines


def test_figures_carry_the_loop_prefix():
    rows = [(f, 10 / (1 + 1j * f / 1e6)) for f in (10 ** (3 + k / 50) for k in range(300))]
    figures = loop_figures(rows, LOOPS["pmos"].prefix)
    assert set(figures) == {"pmos_replica_loop_gain", "pmos_replica_loop_unity_mhz",
                            "pmos_replica_loop_pm_deg"}
