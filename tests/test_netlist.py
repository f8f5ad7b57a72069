# ============================================================================
# test_netlist.py   instance removal and include expansion
# ============================================================================

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from laor.netlist import NetlistError, expand_includes, remove_instance  # noqa: E402

CELLS = """* cells
.subckt laor_core G PG OUT VDD VSS
XMN X G VSS VSS sg13_lv_nmos w=1000u l=0.13u ng=500
XMP VSS PG OUT OUT sg13_lv_pmos
+ w=8u l=0.13u ng=4
XMC OUT VDD X VSS sg13_lv_nmos w=500u l=0.13u ng=250
.ends laor_core
.subckt laor_pbias NB PG VDD VSS
XMP PG PG VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
.ends laor_pbias
"""


# ============================================================================
# Removal
# ============================================================================

def test_removes_only_the_core_pmos_with_its_continuation():
    text, removed = remove_instance(CELLS, "laor_core", "XMP")
    assert removed.splitlines() == ["XMP VSS PG OUT OUT sg13_lv_pmos", "+ w=8u l=0.13u ng=4"]
    assert "sg13_lv_pmos\n+ w=8u" not in text
    assert "XMP PG PG VDD VDD" in text
    assert len(text.splitlines()) == len(CELLS.splitlines()) - 2


def test_name_match_ignores_case():
    _, removed = remove_instance(CELLS, "LAOR_CORE", "xmp")
    assert removed.startswith("XMP VSS")


def test_misspelled_instance_fails():
    with pytest.raises(NetlistError, match="0 instances"):
        remove_instance(CELLS, "laor_core", "XMPX")


def test_missing_subcircuit_fails():
    with pytest.raises(NetlistError, match="defined 0 times"):
        remove_instance(CELLS, "laor_amp", "XMP")


def test_two_instances_of_one_name_fail():
    doubled = CELLS.replace("XMC OUT", "XMP OUT")
    with pytest.raises(NetlistError, match="2 instances"):
        remove_instance(doubled, "laor_core", "XMP")


# ============================================================================
# Includes
# ============================================================================

def test_includes_resolve_against_root(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "a.spice").write_text("ra 1 0 1k\n")
    (tmp_path / "bench" / "b.inc").write_text(".include design/a.spice\nrb 2 0 2k\n")
    (tmp_path / "bench" / "top.sp").write_text("title\n.include bench/b.inc\n.end\n")
    text = expand_includes(tmp_path / "bench" / "top.sp", tmp_path)
    assert text.splitlines() == ["title", "ra 1 0 1k", "rb 2 0 2k", ".end"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "top.sp").write_text("title\n.include nowhere.spice\n")
    with pytest.raises(NetlistError, match="not found"):
        expand_includes(tmp_path / "top.sp", tmp_path)
