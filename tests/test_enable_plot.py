# ============================================================================
# test_enable_plot.py   enable waveforms: reading, plot, bad files
# ============================================================================

import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from laor.enable_plot import (MAX_BYTES, WAVES_FILE, EnableWavesError,  # noqa: E402
                              main, read_waves, resolve_source)

CASES   = REPO / "tests" / "cases"
SMALL   = CASES / "enable_waves_small.dat"
GARBLED = CASES / "enable_waves_garbled.dat"


# ============================================================================
# Reading
# ============================================================================

def test_small_file_reads_its_known_values():
    waves = read_waves(SMALL, "tt")
    assert waves.label == "tt"
    np.testing.assert_allclose(waves.after_ns, [-1.0, 1.0, 2.0, 3.0])
    np.testing.assert_allclose(waves.idd_ma, [1.5e-5, 0.2, 4.0, 3.6])
    np.testing.assert_allclose(waves.rfout_rms_mv, [0.38, 4.0, 40.0, 36.0])
    np.testing.assert_allclose(waves.vsg_mv, [7e-3, 50.0, 300.0, 350.0])


def test_garbled_file_fails_naming_file_and_line():
    with pytest.raises(EnableWavesError, match=r"enable_waves_garbled\.dat:4: 3 fields"):
        read_waves(GARBLED, "tt")


def test_missing_file_fails_naming_it(tmp_path):
    with pytest.raises(EnableWavesError, match=r"none\.dat: no such file"):
        read_waves(tmp_path / "none.dat", "tt")


@pytest.mark.parametrize("text, message", [
    ("", "header is not"),
    ("time idd_ma rfout_rms_mv vsg_mv\n0 1 2 3\n1 1 2 3\n", "header is not"),
    ("after_enable_ns idd_ma rfout_rms_mv vsg_mv\n0 1 2 3\n", "1 rows"),
    ("after_enable_ns idd_ma rfout_rms_mv vsg_mv\n0 1 2 3\n1 1 x 3\n", "not a number"),
    ("after_enable_ns idd_ma rfout_rms_mv vsg_mv\n0 1 2 3\n1 1 nan 3\n", "not finite"),
    ("after_enable_ns idd_ma rfout_rms_mv vsg_mv\n1 1 2 3\n0 1 2 3\n", "does not rise"),
])
def test_bad_forms_fail(tmp_path, text, message):
    path = tmp_path / WAVES_FILE
    path.write_text(text)
    with pytest.raises(EnableWavesError, match=message):
        read_waves(path, "tt")


def test_folder_source_takes_its_waves_file_and_name(tmp_path):
    folder = tmp_path / "ss_cold"
    folder.mkdir()
    shutil.copy(SMALL, folder / WAVES_FILE)
    assert resolve_source(str(folder)) == ("ss_cold", folder / WAVES_FILE)
    assert resolve_source(f"slow={SMALL}") == ("slow", SMALL)


# ============================================================================
# Command line
# ============================================================================

def test_plot_of_two_corners_is_a_small_png(tmp_path):
    out = tmp_path / "enable.png"
    assert main(["--out", str(out), f"tt={SMALL}", f"ff_hot={SMALL}"]) == 0
    data = out.read_bytes()
    assert data.startswith(b"\x89PNG\r\n\x1a\n")
    assert len(data) < MAX_BYTES


def test_garbled_source_fails_the_command(tmp_path, capsys):
    out = tmp_path / "enable.png"
    assert main(["--out", str(out), f"tt={SMALL}", f"ss_cold={GARBLED}"]) == 1
    assert "enable_waves_garbled.dat" in capsys.readouterr().err
    assert not out.exists()


def test_folder_without_waves_fails_the_command(tmp_path, capsys):
    (tmp_path / "tt").mkdir()
    assert main(["--out", str(tmp_path / "enable.png"), str(tmp_path / "tt")]) == 1
    assert f"{tmp_path / 'tt' / WAVES_FILE}: no such file" in capsys.readouterr().err


def test_label_twice_fails(tmp_path, capsys):
    assert main(["--out", str(tmp_path / "enable.png"), f"tt={SMALL}", f"tt={SMALL}"]) == 1
    assert "given twice" in capsys.readouterr().err
