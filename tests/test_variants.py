# ============================================================================
# test_variants.py   laor_amp netlists with a canceller part changed
# ============================================================================

import pytest

from laor.variants import Variant, VariantError, apply

SCHEMATIC = """** sch_path: laor_core.sch
.subckt laor_core G PG OUT VC VDD VSS
XCC PG G cap_cmim w=3.6u l=3.6u m=1
XCB PG OUT cap_cmim w=2u l=2u m=1
XMP VSS PG OUT OUT sg13_lv_pmos w=150u l=0.13u ng=75 m=1
.ends
XMLEG LEG PREF VSS VSS sg13_lv_nmos w=2.4u l=4u ng=8 m=1
XMLEG0 T0 PREF VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 m=1
"""

EXTRACTED = """.subckt laor_amp G OUT NREF PREF ENB TRIM2 TRIM1 TRIM0 VDD VSS
X14 OUT pg VSS OUT sg13_lv_pmos w=2u l=0.13u ng=1 m=75 as=0.39p
X21 VSS PREF xpbias_leg VSS sg13_lv_nmos w=0.3u l=4u ng=1 m=8 as=0.057p
X867 VSS PREF xpbias_t0 VSS sg13_lv_nmos w=0.3u l=4u ng=1 m=1 as=0.102p
X257 pg OUT cap_cmim l=2u w=2u
X495 pg G cap_cmim l=3.6u w=3.6u
.ends
"""


def test_legs_change_alike_in_both_views():
    schematic, extracted = apply(SCHEMATIC, EXTRACTED, Variant(legs=20))
    assert "XMLEG LEG PREF VSS VSS sg13_lv_nmos w=6u l=4u ng=20 m=1" in schematic
    assert "X21 VSS PREF xpbias_leg VSS sg13_lv_nmos w=0.3u l=4u ng=1 m=20 " in extracted
    assert "XMLEG0 T0 PREF VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1 m=1" in schematic
    assert "xpbias_t0 VSS sg13_lv_nmos w=0.3u l=4u ng=1 m=1 " in extracted


def test_legs_keep_the_drawn_finger_width():
    narrow = SCHEMATIC.replace("XMLEG LEG PREF VSS VSS sg13_lv_nmos w=2.4u l=4u ng=8",
                               "XMLEG LEG PREF VSS VSS sg13_lv_nmos w=0.4u l=4u ng=2")
    schematic, _ = apply(narrow, EXTRACTED, Variant(legs=20))
    assert "XMLEG LEG PREF VSS VSS sg13_lv_nmos w=4u l=4u ng=20 m=1" in schematic


def test_pmos_removed_from_both_views():
    schematic, extracted = apply(SCHEMATIC, EXTRACTED, Variant(remove_pmos=True))
    assert "* removed: XMP " in schematic
    assert "* removed: X14 " in extracted


def test_capacitors_redrawn_square():
    schematic, extracted = apply(SCHEMATIC, EXTRACTED, Variant(cc_um=4.2, cb_um=1.5))
    assert "XCC PG G cap_cmim w=4.2u l=4.2u" in schematic
    assert "X495 pg G cap_cmim l=4.2u w=4.2u" in extracted
    assert "X257 pg OUT cap_cmim l=1.5u w=1.5u" in extracted


def test_a_missing_line_fails():
    with pytest.raises(VariantError, match="0 lines match"):
        apply(SCHEMATIC.replace("XMLEG LEG", "XMLEGX LEG"), EXTRACTED, Variant(legs=20))


def test_a_doubled_line_fails():
    doubled = EXTRACTED.replace("X257 pg OUT", "X258 pg OUT cap_cmim l=2u w=2u\nX257 pg OUT")
    with pytest.raises(VariantError, match="2 lines match"):
        apply(SCHEMATIC, doubled, Variant(cb_um=3))
