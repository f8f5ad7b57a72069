# ============================================================================
# test_traces.py   transient traces of real ngspice raw files
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from laor.traces import RawFileError, transient_traces  # noqa: E402

DECK = REPO / "tests" / "cases" / "traces_divider.spice"

# bench.raw holds the transient alone, as the two-tone bench writes it;
# plots.raw holds operating point, transient and AC.
FILES = ("bench", "plots")


@pytest.fixture(scope="module")
def raw_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(DECK, folder / "divider.spice")
    run = subprocess.run(["ngspice", "-b", "divider.spice"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in (*FILES, "ascii"):
        assert (folder / f"{name}.raw").is_file(), run.stdout + run.stderr
    return folder


def damaged(tmp_path, blob):
    path = tmp_path / "damaged.raw"
    path.write_bytes(blob)
    return path


def refused(path, what="", match=None):
    with pytest.raises(RawFileError, match=match) as error:
        transient_traces(path, "time", "v(out)")
        pytest.fail(f"{what} read without error")
    assert str(path) in str(error.value)


# ============================================================================
# Good files
# ============================================================================

@pytest.mark.parametrize("name", FILES)
def test_divider_output(raw_dir, name):
    time, out = transient_traces(raw_dir / f"{name}.raw", "TIME", "V(OUT)")
    assert time[0] == 0.0 and time[-1] == pytest.approx(2e-6, rel=1e-12)
    assert np.all(np.diff(time) > 0.0)
    np.testing.assert_allclose(out, (3.0 + np.sin(2e6 * np.pi * time)) / 3.0, atol=1e-9)


# ============================================================================
# Missing, truncated and garbled files
# ============================================================================

def test_missing_file_and_trace(raw_dir, tmp_path):
    refused(tmp_path / "absent.raw")
    with pytest.raises(RawFileError, match=r"no trace v\(nowhere\)"):
        transient_traces(raw_dir / "bench.raw", "v(nowhere)")


@pytest.mark.parametrize("name", FILES)
def test_truncated_raises(raw_dir, tmp_path, name):
    blob   = (raw_dir / f"{name}.raw").read_bytes()
    tran   = blob.index(b"Plotname: Transient")
    marker = blob.index(b"Binary:\n", tran) + len(b"Binary:\n")
    cuts   = {"empty": 0, "first header": 20, "transient header": tran + 5,
              "after data marker": marker, "transient data": marker + 100,
              "last bytes": len(blob) - 3}
    if b"Plotname: AC" in blob:
        cuts["AC header"] = blob.index(b"Plotname: AC") + 40
    for where, offset in cuts.items():
        refused(damaged(tmp_path, blob[:offset]), f"cut at {where}")


@pytest.mark.parametrize("name", FILES)
def test_garbled_raises(raw_dir, tmp_path, name):
    blob   = (raw_dir / f"{name}.raw").read_bytes()
    tran   = blob.index(b"Plotname: Transient")
    count  = blob.index(b"No. Points:", tran)
    line   = blob[count:blob.index(b"\n", count)]
    points = int(line.split(b":")[1])

    def points_line(text):
        return blob[:count] + text + blob[count + len(line):]

    garbled = {"points plus one":    points_line(b"No. Points: %d" % (points + 1)),
               "points minus one":   points_line(b"No. Points: %d" % (points - 1)),
               "points not a count": points_line(b"No. Points: many"),
               "no plot name":       blob.replace(b"Plotname: Transient Analysis\n", b""),
               "complex flag":       blob.replace(b"Flags: real", b"Flags: complex"),
               "trailing bytes":     blob + b"\x00\x01garbage\n"}
    for what, bad in garbled.items():
        refused(damaged(tmp_path, bad), what)


def test_ascii_refused(raw_dir):
    refused(raw_dir / "ascii.raw", match="not binary")
