# ============================================================================
# test_cancel.py   deck edit of the CANCEL pin comparison bench
# ============================================================================

import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from laor.cancel import (BENCH, add_operating_point, core_pmos_current,  # noqa: E402
                         printed_value, set_cancel)
from laor.netlist import NetlistError, expand_includes  # noqa: E402

BODY = """.param cancel = 1
vcancel  cancel_s 0    {vdd*cancel}
rcancel  cancel_s cancel 1k
.param trim_code = 4
.control
tran 5p 400n 0 5p
.endc
.end
"""


# ============================================================================
# Deck edit
# ============================================================================

def changed_lines(before: str, after: str) -> list[tuple[str, str]]:
    old, new = before.splitlines(), after.splitlines()
    assert len(old) == len(new)
    return [(a, b) for a, b in zip(old, new) if a != b]


def test_edit_changes_the_one_cancel_line():
    assert changed_lines(BODY, set_cancel(BODY, 0)) == [(".param cancel = 1", ".param cancel = 0")]


def test_edit_to_the_default_leaves_the_deck_alone():
    assert set_cancel(BODY, 1) == BODY


def test_edit_reads_spacing_and_case_as_spice_does():
    body = BODY.replace(".param cancel = 1", "  .PARAM  cancel=1")
    assert changed_lines(body, set_cancel(body, 0)) == [("  .PARAM  cancel=1", ".param cancel = 0")]


def test_edit_leaves_lines_that_only_use_cancel():
    out = set_cancel(BODY, 0)
    assert "vcancel  cancel_s 0    {vdd*cancel}" in out.splitlines()
    assert ".param trim_code = 4" in out.splitlines()


@pytest.mark.parametrize("body", [BODY.replace(".param cancel = 1\n", ""),
                                  BODY + ".param cancel = 0\n",
                                  BODY.replace(".param cancel = 1", "* .param cancel = 1")])
def test_edit_refuses_a_deck_without_exactly_one_line(body):
    with pytest.raises(ValueError, match="expected exactly one"):
        set_cancel(body, 0)


# ============================================================================
# Operating point and core PMOS current
# ============================================================================

def test_operating_point_goes_just_before_the_transient():
    out = add_operating_point(BODY, "@n.x.y[ids]")
    assert "op\nprint @n.x.y[ids]\ntran 5p 400n 0 5p\n" in out
    assert len(out.splitlines()) == len(BODY.splitlines()) + 2


@pytest.mark.parametrize("body", [BODY.replace("tran 5p 400n 0 5p\n", ""),
                                  BODY.replace(".endc", "tran 1n 10n\n.endc")])
def test_operating_point_refuses_other_than_one_transient(body):
    with pytest.raises(ValueError, match="expected exactly one"):
        add_operating_point(body, "@n.x.y[ids]")


EXTRACTED = """.subckt laor_amp G OUT NREF PREF ENB CANCELB TRIM2 TRIM1 TRIM0 VDD VSS
X52 OUT pg VSS OUT sg13_lv_pmos w=2u l=0.13u ng=1 m=75
X106 xpbias_ps xpbias_pr xpbias_replica_drain xpbias_ps sg13_lv_pmos w=2u l=0.13u ng=1 m=44
.ends
"""
SCHEMATIC = """.subckt laor_core G PG OUT VC VDD VSS
XMP VSS PG OUT OUT sg13_lv_pmos w=150u l=0.13u ng=75 m=1
XMN X G VSS VSS sg13_lv_nmos w=1000u l=0.13u ng=500 m=1
.ends
.subckt laor_pbias PREF OUT PG TRIM2 TRIM1 TRIM0 ENB CANCELB VDD VSS
XMR REPLICA_DRAIN PR PS PS sg13_lv_pmos w=88u l=0.13u ng=44 m=1
.ends
"""


def test_core_pmos_in_either_view():
    assert core_pmos_current(EXTRACTED) == "@n.xdut.xamp.x52.nsg13_lv_pmos[ids]"
    assert core_pmos_current(SCHEMATIC) == "@n.xdut.xamp.xcore.xmp.nsg13_lv_pmos[ids]"


@pytest.mark.parametrize("cells", [SCHEMATIC.replace("XMP VSS PG", "XMP VSS PR"),
                                   EXTRACTED.replace("X106 xpbias_ps xpbias_pr xpbias_replica_drain xpbias_ps",
                                                     "X106 VSS pg OUT OUT")])
def test_core_pmos_missing_or_doubled(cells):
    with pytest.raises(NetlistError):
        core_pmos_current(cells)


def test_printed_value_read_once():
    log = "Doing analysis\n@n.x.y[ids] = 5.867555e-05\nNo. of Data Rows : 1\n"
    assert printed_value(log, "@n.x.y[ids]") == pytest.approx(5.867555e-05)
    with pytest.raises(ValueError, match="expected once"):
        printed_value(log + log, "@n.x.y[ids]")
    with pytest.raises(ValueError, match="expected once"):
        printed_value("nothing\n", "@n.x.y[ids]")


# ============================================================================
# The two-tone deck itself
# ============================================================================

def test_two_tone_deck_sets_cancel_once():
    body = expand_includes(REPO / BENCH, REPO)
    assert changed_lines(body, set_cancel(body, 0)) == [(".param cancel = 1", ".param cancel = 0")]
