# ============================================================================
# test_records.py   recorded-run output reading and section replacement
# ============================================================================

from pathlib import Path

import pytest

from laor.records import parse_output, replace_section, view_of

CASE = Path(__file__).parent / "cases" / "signoff_sim_output.txt"


# ----------------------------------------------------------------------------
# Output lines
# ----------------------------------------------------------------------------
def test_figures_missed_rows_and_failures_are_told_apart():
    results, missed, failures = parse_output(CASE.read_text())
    assert results[0] == ("core_dc", "tt", {"gm_over_id": "16.848", "a3_over_a1": "10.707",
                                            "id_core_ma": "3.1332"})
    assert results[1][1] == "tt mismatch"
    assert results[1][2]["id_core_ma"] == "2.6433..3.5111(sigma 0.214)"
    assert results[2][:2] == ("twotone", "tt pin_dbm=-40.0")
    assert results[2][2]["iip3_dbm"] == "4.77"
    assert len(missed) == 1 and "k_factor" in missed[0]
    assert len(failures) == 1 and failures[0].startswith("twotone ss_cold:")


def test_unparsed_line_fails():
    with pytest.raises(ValueError, match="unparsed"):
        parse_output("twotone tt: iip3_dbm=4.07\nSegmentation fault\n")


def test_empty_output_fails():
    with pytest.raises(ValueError, match="no figure"):
        parse_output("Not a sign-off. Schematic of laor_core\n")


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
def test_section_is_replaced_and_the_rest_kept():
    document = "head\n.. record a\n\nold\n\n.. end a\n.. record b\n\nkeep\n\n.. end b\n"
    updated  = replace_section(document, "a", ["new"])
    assert "old" not in updated and "new" in updated
    assert updated.startswith("head\n") and "keep" in updated


def test_missing_section_fails():
    with pytest.raises(ValueError, match="no section"):
        replace_section("head\n", "a", ["new"])


# ----------------------------------------------------------------------------
# View
# ----------------------------------------------------------------------------
def test_view_names_the_cells_left_on_the_schematic():
    tail = "; runs in build/x/spec\n"
    assert view_of("Not a sign-off. Schematic of laor_bias" + tail) == \
        "extracted laor_amp, laor_bias on the schematic"
    assert view_of("Not a sign-off. Schematic of laor_bias, laor_core, laor_nbias, "
                   "laor_pbias" + tail) == "schematic"
    assert view_of("Not a sign-off. Schematic of laor_amp, laor_bias" + tail) == "schematic"
    assert view_of("Not a sign-off. Schematic of laor_core, laor_bias" + tail) == \
        "extracted laor_amp, laor_bias, laor_core on the schematic"
    assert view_of("Not a sign-off. Configured netlists" + tail) == "extracted"
