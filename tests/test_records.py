# ============================================================================
# test_records.py   recorded-run output, sections and kit card edits
# ============================================================================

import re
from pathlib import Path

import pytest

from laor.records import (MOS_SIZE, CardEdit, complete, edit_cards, parse_output,
                          replace_section, shadow_kit, transposed_table, view_of)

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


def test_transposed_table_has_a_line_a_figure_and_a_column_a_corner():
    results = [("decompose", "tt", {"b": "2", "a": "1"}),
               ("decompose", "ff_hot", {"a": "3", "c": "4"})]
    lines = transposed_table(results, ("c",))
    assert lines[1].split() == ["Figure", "tt", "ff_hot"]
    rows = [line.split() for line in lines[3:-1]]
    assert rows == [["c", "4"], ["a", "1", "3"], ["b", "2"]]
    assert lines[3].index("4") == lines[1].index("ff_hot")
    assert lines[0] == lines[2] == lines[-1]


def write_log(out, text):
    folder = out / "spec" / "decompose" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_figures_cut_short_are_read_from_the_bench_log(tmp_path):
    write_log(tmp_path, "a = 1\nb = -2.5\nc = 3\n")
    results = [("decompose", "tt", {"a": "1", "b": "-2.5 and 1 more"}),
               ("decompose", "ff_hot", {"a": "4"})]
    assert complete(tmp_path, results) == [("decompose", "tt", {"a": "1", "b": "-2.5", "c": "3"}),
                                           results[1]]


@pytest.mark.parametrize("log", [None, "a = 2\nb = -2.5\nc = 3\n"])
def test_figures_cut_short_without_an_agreeing_log_fail(tmp_path, log):
    if log is not None:
        write_log(tmp_path, log)
    with pytest.raises(ValueError):
        complete(tmp_path, [("decompose", "tt", {"a": "1", "b": "-2.5 and 1 more"})])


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


# ----------------------------------------------------------------------------
# Card edits of the shadow kit
# ----------------------------------------------------------------------------
CARDS = Path(__file__).parent / "cases" / "mismatch_cards.lib"
HALF  = Path(__file__).parent / "cases" / "mismatch_cards_missing.lib"


def _value(text: str, name: str) -> str:
    line = next(line for line in text.splitlines() if line.startswith(f".param {name} "))
    return line.split("=")[1].strip()


def test_size_draws_are_held_at_zero_and_the_rest_kept():
    edited = edit_cards(CARDS.read_text(), MOS_SIZE)
    for kind in ("nmos", "pmos"):
        for term in ("dw", "dl"):
            assert float(_value(edited, f"sg13g2_lv_{kind}_{term}_mm")) == 0
        for term in ("delvto", "factuo"):
            name = f"sg13g2_lv_{kind}_{term}_mm"
            assert _value(edited, name) == _value(CARDS.read_text(), name)


def test_model_edit_scales_only_inside_its_models():
    edit   = CardEdit("cards.lib", "cfl", 2.0, ("sg13g2_lv_nmos",), 2)
    edited = edit_cards(CARDS.read_text(), (edit,)).splitlines()
    values = [re.search(r"cfl\s+=\s+(\S+)", line).group(1) for line in edited if " cfl " in line]
    assert [float(v) for v in values] == [1.6e-07, 1.6e-07, 2.0e-04, 8.0e-08]


def test_edit_does_not_touch_a_longer_name():
    edited = edit_cards(CARDS.read_text(), (CardEdit("cards.lib", "smm_rsh", 0.0),))
    assert "+nsmm_rsh='gauss(1, 1," in edited
    assert "+smm_rsh=0.00000e+00 ;" in edited


def test_card_without_the_parameter_fails():
    with pytest.raises(ValueError, match="0 values of sg13g2_lv_nmos_dl_mm"):
        edit_cards(HALF.read_text(), MOS_SIZE, "half")


def test_edit_of_another_count_fails():
    with pytest.raises(ValueError, match="4 values of cfl found, expected 2"):
        edit_cards(CARDS.read_text(), (CardEdit("cards.lib", "cfl", 1.0, count=2),))


def _kit(root: Path, cards: Path, name: str = "cards.lib") -> Path:
    models = root / "ihp-sg13g2/libs.tech/ngspice/models"
    models.mkdir(parents=True)
    (models / name).write_text(cards.read_text())
    (root / "ihp-sg13g2/libs.tech/xschem").mkdir()
    (root / "ihp-sg13g2/libs.ref").mkdir()
    return models / name


def test_shadow_kit_edits_its_copy_alone(tmp_path, monkeypatch):
    original = _kit(tmp_path / "pdk", CARDS)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    shadow = shadow_kit(tmp_path / "shadow", (CardEdit("cards.lib", "sg13g2_lv_nmos_dl_mm", 0.0),))
    copy   = shadow / "ihp-sg13g2/libs.tech/ngspice/models/cards.lib"
    assert float(_value(copy.read_text(), "sg13g2_lv_nmos_dl_mm")) == 0
    assert original.read_text() == CARDS.read_text()
    assert (shadow / "ihp-sg13g2/libs.ref").is_symlink()
    assert (shadow / "ihp-sg13g2/libs.tech/xschem").is_symlink()


def test_shadow_kit_with_a_missing_parameter_fails(tmp_path, monkeypatch):
    _kit(tmp_path / "pdk", HALF)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(ValueError, match="0 values"):
        shadow_kit(tmp_path / "shadow", (CardEdit("cards.lib", "sg13g2_lv_nmos_dl_mm", 0.0),))


def test_study_with_an_edit_that_finds_nothing_fails(tmp_path, monkeypatch):
    import laor.records as records
    _kit(tmp_path / "pdk", HALF, "sg13g2_moslv_mismatch.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    document = tmp_path / "records.rst"
    document.write_text(".. record broken\n\n.. end broken\n")
    study = records.Study("Broken", "An edit of a parameter that the card lacks.",
                          (records.Run(("core_dc",), "tt", samples=20, kit=MOS_SIZE,
                                       label="length and width held"),))
    monkeypatch.setattr(records, "STUDIES", {"broken": study})
    monkeypatch.setattr(records, "DOCUMENT", document)
    monkeypatch.setattr(records, "OUT", tmp_path / "out")
    assert records.main(["broken"]) == 1
    text = document.read_text()
    assert "Run 1 (length and width held) not run" in text
    assert "0 values of sg13g2_lv_nmos_dl_mm" in text


# ----------------------------------------------------------------------------
# Grid of one figure by run and place
# ----------------------------------------------------------------------------
def _run(label, benches=("twotone",)):
    from laor.records import Run
    return Run(benches, "tt,ff_hot", label=label)


def test_grid_names_the_best_line_at_each_corner():
    from laor.records import grid_table
    collected = [(_run("sweep"), [("twotone", "tt trim_code=0.0", {"iip3_dbm": "1.0"}),
                                  ("twotone", "ff_hot trim_code=0.0", {"iip3_dbm": "-2.0"}),
                                  ("twotone", "tt trim_code=1.0", {"iip3_dbm": "-1.0"}),
                                  ("twotone", "ff_hot trim_code=1.0", {"iip3_dbm": "0.5"})]),
                 (_run("drive", ("drive",)), [("drive", "tt", {"drive": "2.0"})])]
    lines = grid_table(collected, ("twotone", "iip3_dbm"), 2)
    text  = "\n".join(lines)
    assert re.search(r"sweep, trim_code=0\.0\s+1\.00\s+-2\.00\s+-2\.00", text)
    assert re.search(r"Best\s+sweep, trim_code=0\.0\s+sweep, trim_code=1\.0", text)
    assert "drive" not in text


def test_grid_with_a_failed_run_fails():
    from laor.records import grid_table
    collected = [(_run("8 units"), [("twotone", "tt", {"iip3_dbm": "1.0"})])]
    with pytest.raises(ValueError, match="1 of 2 runs failed"):
        grid_table(collected, ("twotone", "iip3_dbm"), 2)


def test_grid_leaves_a_corner_blank_where_a_run_did_not_go():
    from laor.records import grid_table
    collected = [(_run("8 units"), [("twotone", "tt", {"iip3_dbm": "1.0"}),
                                    ("twotone", "ff_hot", {"iip3_dbm": "0.1"})]),
                 (_run("16 units"), [("twotone", "tt", {"iip3_dbm": "2.0"})])]
    text = "\n".join(grid_table(collected, ("twotone", "iip3_dbm"), 2))
    assert re.search(r"16 units\s+2\.00\s+2\.00", text)
    assert re.search(r"Best\s+16 units\s+8 units", text)


def test_grid_with_a_result_missing_its_figure_fails():
    from laor.records import grid_table
    collected = [(_run("8 units"), [("twotone", "tt", {"gain_db": "14.0"})])]
    with pytest.raises(ValueError, match="no iip3_dbm at tt"):
        grid_table(collected, ("twotone", "iip3_dbm"), 1)
