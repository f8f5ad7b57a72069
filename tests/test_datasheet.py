# ============================================================================
# test_datasheet.py   datasheet readers, section replacement and K
# ============================================================================

import datetime
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from laor import datasheet  # noqa: E402
from laor.datasheet import (Report, Row, model_table, figures_of,  # noqa: E402
                            read_bench_log, read_noise_sweep, read_sections,
                            read_simple_table, read_sparameters, read_values,
                            replace_generated, replace_readme, result_rows, rollett_k)

CASES = Path(__file__).parent / "cases"


# ============================================================================
# Sign-off values
# ============================================================================

def _row(name, corners=("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"), samples=0,
         minimum=None, maximum=None, bench="sparam"):
    return Row(name, bench, minimum, maximum, "dB", name, corners, samples, False, False)


REPORT = Report("OPEN", "test", {}, {"s21": {"name": "s21", "status": "pass"}}, {},
                datetime.datetime(2026, 12, 23, tzinfo=datetime.timezone.utc))


def test_values_are_read_by_row_and_corner():
    values = read_values(CASES / "datasheet_values.csv")
    assert values.at("s21", "ss_hot").value == pytest.approx(13.8495)
    assert values.at("idd", "tt").unit == "mA"
    table = result_rows([_row("s21", minimum=10)], values, REPORT)
    assert table[0].cells == ("14.22", "14.65", "13.85", "14.42", "14.04")
    assert table[0].limit == ">= 10" and table[0].status == "met"
    assert table[0].source == "extracted, sparam"


def test_missing_corner_fails():
    values = read_values(CASES / "datasheet_values_missing_corner.csv")
    with pytest.raises(ValueError, match="no value at ss_hot"):
        result_rows([_row("s21", minimum=10)], values, REPORT)


def test_garbled_value_fails():
    with pytest.raises(ValueError, match="3.4o152"):
        read_values(CASES / "datasheet_values_garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        read_values(tmp_path / "values.csv")


def test_wrong_header_and_short_line_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\ns21,tt,14.2\n")
    with pytest.raises(ValueError, match="header"):
        read_values(path)
    path.write_text("row,where,value,unit,netlist\ns21,tt,14.2,dB\n")
    with pytest.raises(ValueError, match="4 fields"):
        read_values(path)


def test_sample_row_gives_its_worst_in_both_orders(tmp_path):
    # least for a lower limit, greatest for an upper one
    row_min = _row("iip3_mismatch", corners=("tt",), samples=3, minimum=-9, bench="twotone")
    values  = read_values(CASES / "datasheet_values.csv")
    assert result_rows([row_min], values, REPORT)[0].cells[0] == "-2.80 worst"
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "iip3_mismatch,tt sample 1,-2.8,dBm,schematic\n"
                    "iip3_mismatch,tt sample 2,1.49,dBm,schematic\n"
                    "iip3_mismatch,tt sample 3,0.15,dBm,schematic\n")
    assert result_rows([row_min], read_values(path), REPORT)[0].cells[0] == "-2.80 worst"
    row_max = _row("iip3_mismatch", corners=("tt",), samples=3, maximum=5, bench="twotone")
    assert result_rows([row_max], read_values(path), REPORT)[0].cells[0] == "1.49 worst"


def test_missing_sample_fails():
    row = _row("iip3_mismatch", corners=("tt",), samples=4, minimum=-9, bench="twotone")
    with pytest.raises(ValueError, match="sample 4"):
        result_rows([row], read_values(CASES / "datasheet_values.csv"), REPORT)


def test_run_older_than_a_source_fails(tmp_path, monkeypatch):
    import hashlib
    monkeypatch.chdir(tmp_path)
    (tmp_path / "bench").mkdir()
    deck = tmp_path / "bench" / "sparam.sp"
    deck.write_text("title\n")
    digest = hashlib.sha256(b"title\n").hexdigest()
    report = Report("OPEN", "test", {}, {}, {"bench/sparam.sp": digest}, REPORT.written)
    datasheet.source_commit(report, Path("report.json"))
    deck.write_text("title, edited\n")
    with pytest.raises(ValueError, match="older than bench/sparam.sp"):
        datasheet.source_commit(report, Path("report.json"))
    deck.unlink()
    with pytest.raises(ValueError, match="older than bench/sparam.sp"):
        datasheet.source_commit(report, Path("report.json"))


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"verdict": "OPEN"')
    with pytest.raises(ValueError, match="not a signoff report"):
        datasheet.read_report(path)
    with pytest.raises(ValueError, match="missing"):
        datasheet.read_report(tmp_path / "none.json")


def test_row_without_values_is_not_measured():
    row = _row("model_iip3", maximum=1.5, bench="model")
    report = Report("OPEN", "test", {}, {"model_iip3": {
        "status": "fail", "text": "there is no [[bench]] named model yet", "pending": "x"}}, {},
        REPORT.written)
    table = result_rows([row], read_values(CASES / "datasheet_values.csv"), report)
    assert table[0].cells[0] == "not measured" and table[0].status == "open (pending)"


def test_bench_without_a_view_fails():
    row = _row("s21", minimum=10, bench="unknown")
    with pytest.raises(ValueError, match="no view"):
        result_rows([row], read_values(CASES / "datasheet_values.csv"), REPORT)


# ============================================================================
# Recorded sections and their tables
# ============================================================================

SECTIONS = read_sections((CASES / "datasheet_records.rst").read_text())


def test_model_level_table_is_read():
    points = model_table(SECTIONS["model_level"], "pin_dbm")
    assert points[0] == ("tt", "model", -40.0, -1.10)
    assert points[1] == ("tt", "transistors", -40.0, -1.34)
    assert points[-1] == ("ss_cold", "transistors", -40.0, -5.35)
    assert len(points) == 6
    assert SECTIONS["model_level"].commands[0].startswith("signoff sim signoff/laor.toml model")
    assert SECTIONS["model_level"].views == ("model",)


def test_model_spacing_needs_its_own_header():
    assert model_table(SECTIONS["model_spacing"], "spacing_mhz")[1] == \
        ("tt", "transistors", 1.0, 0.02)
    with pytest.raises(ValueError, match="expected 1"):
        model_table(SECTIONS["model_spacing"], "pin_dbm")


def test_truncated_table_fails():
    with pytest.raises(ValueError, match="closing rule"):
        model_table(SECTIONS["model_truncated"], "pin_dbm")


def test_text_between_columns_fails():
    with pytest.raises(ValueError, match="between columns"):
        model_table(SECTIONS["crooked"], "pin_dbm")


def test_section_cut_off_at_the_end_of_the_file_fails():
    text = (CASES / "datasheet_records.rst").read_text()
    with pytest.raises(ValueError, match="no '.. end model_spacing'"):
        read_sections(text[:text.index(".. end model_spacing")])


def test_record_figures_keep_empty_cells_out():
    figures = figures_of(SECTIONS["trim"])
    assert figures[0] == ("twotone", "tt trim_code=4.0", {"iip3_dbm": "0.14", "gain_db": "14.16"})
    assert figures[1] == ("function", "tt trim_code=4.0", {"gain_db": "14.18", "idd_ma": "3.4015"})


def test_linearity_part_with_and_without_the_model_records(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "FIGURES", tmp_path)
    inputs = SimpleNamespace(sections=SECTIONS)
    notes  = []
    lines  = "\n".join(datasheet.linearity_part(inputs, notes))
    assert notes == []
    assert "tt model" in lines and "0.52" in lines          # model at tt, -30 dBm
    assert "Transistors (dBm)" in lines and "0.02" in lines  # tone spacing table
    assert (tmp_path / "laor_iip3_level.png").stat().st_size < 60_000

    inputs = SimpleNamespace(sections={"level_sweep": SECTIONS["level_sweep"]})
    lines  = "\n".join(datasheet.linearity_part(inputs, notes))
    assert "missing" in notes[0] and "tt model" not in lines
    assert "transistor points alone" in lines


def _sweep_section(codes=range(8)) -> str:
    from laor.records import _simple_table
    rows  = [["Bench", "Where", "iip3_dbm", "gain_db", "id_pmos_ua"]]
    rows += [["twotone", f"tt trim_code={code}.0", f"{code / 10 - 0.3:.2f}", f"14.{code}", ""]
             for code in codes]
    rows += [["core_dc", f"tt trim_code={code}.0", "", "", f"{40 + 5 * code:.1f}"]
             for code in codes]
    grid  = [["Run", "tt", "ff_hot", "Worst"]]
    grid += [[f"code, trim_code={code}.0", f"{code / 10 - 0.3:.2f}", f"{1 - code / 10:.2f}",
              f"{min(code / 10 - 0.3, 1 - code / 10):.2f}"] for code in codes]
    grid += [["24 units, trim_code=7.0", "0.20", "2.00", "0.20"],
             ["Best", "code", "24 units", ""]]
    current = [["Bench", "Where", "id_pmos_ua"]]
    current += [["core_dc", f"tt trim_code={code}.0", f"{40 + 5 * code:.1f}"] for code in codes]
    return "\n".join([".. record pmos_sweep", "", "Run on 2026-12-23 at commit 0000000.", "",
                      *_simple_table(rows), "", *_simple_table(grid), "",
                      ".. end pmos_sweep", "", ".. record trim_current", "",
                      "Run on 2026-12-23 at commit 0000000.", "", *_simple_table(current), "",
                      ".. end trim_current", ""])


def test_trim_table_needs_all_eight_codes():
    sections = read_sections(_sweep_section(codes=(4,)))
    with pytest.raises(ValueError, match=r"codes \[0, 1, 2, 3, 5, 6, 7\]"):
        datasheet.trim_part(SimpleNamespace(sections=sections))


def test_trim_table_orders_the_codes_and_names_the_best():
    lines = datasheet.trim_part(SimpleNamespace(sections=read_sections(_sweep_section())))
    body  = [line for line in lines if line[:3] in {f"{c:03b}" for c in range(8)}]
    assert [line.split()[0] for line in body] == [f"{c:03b}" for c in range(8)]
    assert body[4].split()[:6] == ["100", "(default)", "15.00", "60.0", "0.10", "14.40"]
    best = {line.split()[0]: line.split()[1:] for line in lines
            if line.split()[:1] in (["tt"], ["ff_hot"])}
    assert best["tt"] == ["111", "0.40", "0.10", "none"]
    assert best["ff_hot"] == ["000", "1.00", "0.60", "24", "units"]


def test_sweep_without_its_grid_fails():
    text = _sweep_section()
    grid = text.rfind("\n", 0, text.index("\nRun  "))
    cut  = text[:grid] + "\n\n" + text[text.index(".. end pmos_sweep"):]
    with pytest.raises(ValueError, match="0 grid tables"):
        datasheet.trim_part(SimpleNamespace(sections=read_sections(cut)))


def _crossings_sections(sweep_codes=(0, 4, 7)) -> dict:
    """A crossings record whose IIP3 is stale, and a PMOS sweep of two
    runs, the second at the crossings."""
    from laor.records import _simple_table
    crossings  = [["Bench", "Where", "s21_db", "s11_db", "k_min", "nf_db", "iip3_dbm", "gain_db",
                   "idd_ma", "id_core_ma"]]
    crossings += [["sparam", corner, "14.9", "-9.02", "1.83", "", "", "", "", ""]
                  for corner in ("hot_low", "cold_high")]
    crossings += [["noise", corner, "", "", "", "2.31", "", "", "", ""]
                  for corner in ("hot_low", "cold_high")]
    crossings += [["twotone", corner, "", "", "", "", "-3.12", "14.8", "", ""]
                  for corner in ("hot_low", "cold_high")]
    crossings += [["function", corner, "", "", "", "", "", "14.85", "3.43", ""]
                  for corner in ("hot_low", "cold_high")]
    crossings += [["core_dc", corner, "", "", "", "", "", "", "", "2.91"]
                  for corner in ("hot_low", "cold_high")]
    corners = [["Bench", "Where", "iip3_dbm"], ["twotone", "tt trim_code=4.0", "0.50"]]
    sweep   = [["Bench", "Where", "iip3_dbm", "id_pmos_ua"]]
    sweep  += [["twotone", f"{corner} trim_code={code}.0", f"{code / 10 - 1:.2f}", ""]
               for corner in ("hot_low", "cold_high") for code in sweep_codes]
    sweep  += [["core_dc", f"{corner} trim_code={code}.0", "", "50.0"]
               for corner in ("hot_low", "cold_high") for code in sweep_codes]
    mismatch = [["Bench", "Where", "iip3_dbm"], ["twotone", "tt mismatch", "-2.0..1.0(sigma 0.5)"]]
    text = "\n".join([
        ".. record mismatch", "", "Run on 2026-12-23 at commit 0000000.", "", "Command::", "",
        "    signoff sim m", "", "View: extracted.", "", *_simple_table(mismatch), "",
        ".. end mismatch", "",
        ".. record crossings", "", "Run on 2026-12-22 at commit 0000000.", "", "Command::", "",
        "    signoff sim c", "", "View: extracted.", "", *_simple_table(crossings), "",
        "- row iip3_typical, missed: -3.12 dBm (at least -4) at cold_high",
        "- row nf, missed: 2.31 dB (at most 2) at cold_high", "", ".. end crossings", "",
        ".. record pmos_sweep", "", "Run on 2026-12-24 at commit 1111111.", "", "Command::", "",
        "    signoff sim corners", "", "View: extracted.", "", *_simple_table(corners), "",
        "- row iip3_drawn, missed: 0.5 dBm (at least 1) at tt trim_code=4.0", "",
        "Command::", "", "    signoff sim crossings", "", "View: extracted.", "",
        *_simple_table(sweep), "",
        "- row iip3_typical, missed: -1 dBm (at least -0.9) at cold_high trim_code=0.0", "",
        ".. end pmos_sweep", ""])
    return read_sections(text)


CROSSING_ROWS = [_row("iip3_typical", bench="twotone"), _row("iip3_drawn", bench="twotone"),
                 _row("nf", bench="noise")]


def test_crossings_take_iip3_at_the_default_code_from_the_sweep():
    inputs = SimpleNamespace(sections=_crossings_sections(), rows=CROSSING_ROWS)
    lines  = datasheet.records_part(inputs)
    body   = {line.split()[0]: line.split()[1:] for line in lines
              if line.split()[:1] in (["hot_low"], ["cold_high"])}
    assert body["cold_high"] == ["14.9", "-9.02", "1.83", "2.31", "-0.6", "3.43", "14.85", "2.91"]
    assert "-3.12" not in "\n".join(lines)
    text = " ".join(lines)
    assert "``signoff sim crossings``" in text and "``signoff sim corners``" not in text
    assert "``signoff sim c``" in text
    missed = [line for line in lines if line.startswith("- row")]
    assert missed == ["- row nf, missed: 2.31 dB (at most 2) at cold_high",
                      "- row iip3_typical, missed: -1 dBm (at least -0.9) at cold_high "
                      "trim_code=0.0"]
    assert "over codes 000, 100, 111" in text


def test_crossings_without_the_default_code_in_the_sweep_fail():
    inputs = SimpleNamespace(sections=_crossings_sections(sweep_codes=(0, 7)),
                             rows=CROSSING_ROWS)
    with pytest.raises(ValueError, match="pmos_sweep record: no twotone iip3_dbm at hot_low"):
        datasheet.records_part(inputs)


def test_crossings_with_a_missed_row_of_no_bench_fail():
    inputs = SimpleNamespace(sections=_crossings_sections(), rows=CROSSING_ROWS[:2])
    with pytest.raises(ValueError, match="row nf as missed"):
        datasheet.records_part(inputs)


def test_header_without_its_rule_fails():
    lines = ["====  ====", "a     b", "1     2", "====  ===="]
    with pytest.raises(ValueError, match="header"):
        read_simple_table(lines)


# ============================================================================
# Generated parts
# ============================================================================

DOCUMENT = ("Head\n\n.. generated trim\n\nold trim\n\n.. end trim\n\nMiddle\n\n"
            ".. generated area\n\nold area\n\n.. end area\n\nTail\n")


def test_generated_part_is_replaced_and_the_rest_kept():
    updated = replace_generated(DOCUMENT, "trim", ["new trim"])
    assert "old trim" not in updated and "new trim" in updated
    assert "old area" in updated and updated.startswith("Head\n") and updated.endswith("Tail\n")
    assert replace_generated(updated, "trim", ["new trim"]) == updated


def test_missing_marker_fails():
    with pytest.raises(ValueError, match="generated results"):
        replace_generated(DOCUMENT, "results", ["x"])
    with pytest.raises(ValueError, match="generated trim"):
        replace_generated(DOCUMENT.replace(".. end trim", ""), "trim", ["x"])


def test_long_paragraphs_are_filled_and_tables_kept():
    long_row = "a" * 40 + "  " + "b" * 60
    lines = ["word " * 30, "", "=" * 40 + "  " + "=" * 60, "x  y", "=" * 40 + "  " + "=" * 60,
             long_row, "=" * 40 + "  " + "=" * 60, "", "word " * 30]
    wrapped = datasheet._wrap(lines)
    assert long_row in wrapped
    assert all(len(line) <= 78 for line in wrapped if line != long_row and "=" not in line)
    assert len(wrapped) == len(lines) + 2


def test_readme_block_is_replaced_and_missing_marker_fails():
    readme  = "a\n<!-- begin results (make datasheet) -->\nold\n<!-- end results -->\nb\n"
    updated = replace_readme(readme, ["", "new", ""])
    assert updated == "a\n<!-- begin results (make datasheet) -->\n\nnew\n\n<!-- end results -->\nb\n"
    with pytest.raises(ValueError, match="exactly one"):
        replace_readme("a\nb\n", ["new"])


# ============================================================================
# Rollett K
# ============================================================================

def test_rollett_k_known_answer():
    # delta = 0.3 * 0.5j - 2 * 0.1 = -0.2 + 0.15j, |delta| = 0.25
    # K = (1 - 0.09 - 0.25 + 0.0625) / (2 * 0.2) = 1.80625
    s = np.array([[[0.3, 0.1], [2.0, 0.5j]]])
    k, delta = rollett_k(s)
    assert k[0] == pytest.approx(1.80625, rel=1e-12)
    assert delta[0] == pytest.approx(0.25, rel=1e-12)


def test_rollett_k_of_a_matched_attenuator():
    # 6 dB matched pad: S21 = S12 = 0.5, K = (1 + 0.0625) / 0.5
    s = np.array([[[0.0, 0.5], [0.5, 0.0]]])
    assert rollett_k(s)[0][0] == pytest.approx(2.125, rel=1e-12)


def test_rollett_k_agrees_with_scikit_rf():
    import skrf
    rng = np.random.default_rng(7)
    s = (rng.uniform(-0.6, 0.6, (20, 2, 2)) + 1j * rng.uniform(-0.6, 0.6, (20, 2, 2)))
    s[:, 1, 0] *= 4
    network = skrf.Network(frequency=skrf.Frequency(1, 20, 20, unit="GHz"), s=s, z0=50)
    assert np.allclose(rollett_k(s)[0], network.stability, rtol=1e-10)


# ============================================================================
# Bench logs and plot data
# ============================================================================

def test_bench_log_gives_the_last_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("settled = 3.5e-07\nsettle_ns = 1\nsettle_ns = 249.301\nidd_off_ua = -0.005\n")
    assert read_bench_log(log, ("settle_ns", "idd_off_ua")) == {"settle_ns": 249.301,
                                                              "idd_off_ua": -0.005}
    with pytest.raises(ValueError, match="no iref_pin_off_v"):
        read_bench_log(log, ("settle_ns", "iref_pin_off_v"))
    log.write_text("settle_ns = nan\n")
    with pytest.raises(ValueError, match="not a number"):
        read_bench_log(log, ("settle_ns",))
    with pytest.raises(ValueError, match="missing"):
        read_bench_log(tmp_path / "none.log", ("settle_ns",))


def test_sparameter_columns_are_placed(tmp_path):
    data = tmp_path / "sparam_wide.dat"
    data.write_text(" frequency s_1_1 s_1_1 s_2_1 s_2_1 s_1_2 s_1_2 s_2_2 s_2_2\n"
                    " 1e8 0.1 0.2 3.0 -4.0 0.01 0.02 0.5 -0.5\n"
                    " 2e8 0.1 0.2 3.0 -4.0 0.01 0.02 0.5 -0.5\n")
    frequency, s = read_sparameters(data)
    assert frequency[1] == 2e8
    assert s[0, 0, 0] == 0.1 + 0.2j and s[0, 1, 0] == 3 - 4j
    assert s[0, 0, 1] == 0.01 + 0.02j and s[0, 1, 1] == 0.5 - 0.5j
    data.write_text(" 1e8 0.1 0.2 3.0 -4.0 0.01 0.02 0.5\n 2e8 0.1 0.2 3.0 -4.0 0.01 0.02 0.5\n")
    with pytest.raises(ValueError, match="8 columns"):
        read_sparameters(data)


def test_noise_sweep_must_rise_and_be_numbers(tmp_path):
    data = tmp_path / "noise_sweep.dat"
    data.write_text(" frequency nf_sweep\n 5e8 3.1\n 5.05e8 3.0\n")
    frequency, nf = read_noise_sweep(data)
    assert list(nf) == [3.1, 3.0]
    data.write_text(" 5e8 3.1\n 4e8 3.0\n")
    with pytest.raises(ValueError, match="rise"):
        read_noise_sweep(data)
    data.write_text(" 5e8 3.1\n 6e8 -nan\n")
    with pytest.raises(ValueError, match="not a number"):
        read_noise_sweep(data)
