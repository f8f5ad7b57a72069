# ============================================================================
# test_rawfile.py   ngspice raw reader against real ngspice output
# ============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from laor.rawfile import RawFileError, read_raw, vector  # noqa: E402


# ============================================================================
# Deck
# ============================================================================

# Divider in/3 for .op and .tran; a separate 1k-1n low pass for .ac.
DECK = """\
divider and low pass
V1    in  0    DC 3 AC 1 SIN(3 1 1meg)
R1    in  out  2k
R2    out 0    1k
R3    in  cap  1k
C1    cap 0    1n
.control
set num_threads=1
op
tran 10n 2u
ac dec 5 1k 10meg
write binary.raw op1.all tran1.all ac1.all
set filetype=ascii
write ascii.raw op1.all tran1.all ac1.all
.endc
.end
"""

FORMATS = ("binary", "ascii")


@pytest.fixture(scope="module")
def raw_dir(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    (folder / "divider.cir").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "divider.cir"], cwd=folder,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    for name in FORMATS:
        assert (folder / f"{name}.raw").is_file(), run.stdout + run.stderr
    return folder


def raw_bytes(raw_dir, name):
    return (raw_dir / f"{name}.raw").read_bytes()


def write(tmp_path, blob):
    path = tmp_path / "damaged.raw"
    path.write_bytes(blob)
    return path


# ============================================================================
# Good files
# ============================================================================

@pytest.mark.parametrize("name", FORMATS)
def test_plots_and_layout(raw_dir, name):
    plots = read_raw(raw_dir / f"{name}.raw")
    assert [p.name for p in plots] == ["Operating Point", "Transient Analysis",
                                       "AC Analysis"]
    assert [p.is_complex for p in plots] == [False, False, True]
    assert plots[0].title == "divider and low pass"
    assert plots[1].variables[:1] == ["time"]
    assert "v(out)" in plots[1].variables and "i(v1)" in plots[1].variables
    for plot in plots:
        assert set(plot.data) == set(plot.variables)
        assert all(len(plot.data[v]) == plot.points for v in plot.variables)


@pytest.mark.parametrize("name", FORMATS)
def test_operating_point_divider(raw_dir, name):
    op = read_raw(raw_dir / f"{name}.raw")[0]
    assert op.points == 1
    assert vector(op, "v(in)")[0]  == pytest.approx(3.0, abs=1e-9)
    assert vector(op, "V(OUT)")[0] == pytest.approx(1.0, abs=1e-9)
    assert vector(op, "v(cap)")[0] == pytest.approx(3.0, abs=1e-9)
    # 1 mA through the divider, 0 through the capacitor; source current flows in.
    assert vector(op, "i(v1)")[0]  == pytest.approx(-1e-3, rel=1e-9)


@pytest.mark.parametrize("name", FORMATS)
def test_transient_divider(raw_dir, name):
    tran = read_raw(raw_dir / f"{name}.raw")[1]
    time = vector(tran, "time")
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(2e-6, rel=1e-12)
    assert np.all(np.diff(time) > 0.0)
    expected_in = 3.0 + np.sin(2.0 * np.pi * 1e6 * time)
    np.testing.assert_allclose(vector(tran, "v(in)"),  expected_in,       atol=1e-9)
    np.testing.assert_allclose(vector(tran, "v(out)"), expected_in / 3.0, atol=1e-9)


@pytest.mark.parametrize("name", FORMATS)
def test_ac_low_pass(raw_dir, name):
    ac = read_raw(raw_dir / f"{name}.raw")[2]
    frequency = vector(ac, "frequency")
    assert np.iscomplexobj(frequency)
    assert np.all(frequency.imag == 0.0)
    assert frequency.real[0] == pytest.approx(1e3) and frequency.real[-1] == pytest.approx(1e7)
    expected = 1.0 / (1.0 + 2j * np.pi * frequency.real * 1e3 * 1e-9)
    np.testing.assert_allclose(vector(ac, "v(cap)"), expected, rtol=1e-9, atol=1e-12)
    np.testing.assert_allclose(vector(ac, "v(out)"), 1.0 / 3.0, rtol=1e-9)
    # Sign check: the pole lags, at 159 kHz the phase is -45 degrees.
    assert np.all(np.angle(vector(ac, "v(cap)")) < 0.0)


def test_binary_and_ascii_agree(raw_dir):
    binary = read_raw(raw_dir / "binary.raw")
    ascii_ = read_raw(raw_dir / "ascii.raw")
    for b, a in zip(binary, ascii_, strict=True):
        assert b.variables == a.variables
        for v in b.variables:
            np.testing.assert_allclose(a.data[v], b.data[v], rtol=1e-13, atol=1e-300)


def test_vector_lookup(raw_dir):
    op = read_raw(raw_dir / "binary.raw")[0]
    np.testing.assert_array_equal(vector(op, "I(V1)"), op.data["i(v1)"])
    with pytest.raises(KeyError):
        vector(op, "v(nowhere)")


def test_batch_raw_output(tmp_path):
    (tmp_path / "divider.cir").write_text(
        "divider\nV1 in 0 DC 3\nR1 in out 2k\nR2 out 0 1k\n"
        ".options num_threads=1\n.op\n.tran 10n 1u\n.end\n")
    run = subprocess.run(["ngspice", "-b", "-r", "batch.raw", "divider.cir"],
                         cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    plots = read_raw(tmp_path / "batch.raw")
    assert [p.name for p in plots] == ["Operating Point", "Transient Analysis"]
    np.testing.assert_allclose(vector(plots[1], "v(out)"), 1.0, atol=1e-9)


# ============================================================================
# Truncated files
# ============================================================================

def cut_points(blob, name):
    """Offsets to cut at, each named by where the cut falls."""
    tran   = blob.index(b"Plotname: Transient")
    ac     = blob.index(b"Plotname: AC")
    marker = b"Binary:\n" if name == "binary" else b"Values:\n"
    first  = blob.index(marker) + len(marker)
    last   = blob.rindex(marker) + len(marker)
    return {"first header":            20,
            "inside Plotname":         tran + 5,
            "before data marker":      blob.index(marker, tran) - 3,
            "after data marker":       blob.index(marker, tran) + len(marker),
            "first data block":        first + 5,
            "middle of last data":     (last + len(blob)) // 2,
            "last bytes":              len(blob) - 3,
            "before AC header ends":   ac + 40}


@pytest.mark.parametrize("name", FORMATS)
def test_truncated_raises(raw_dir, tmp_path, name):
    blob = raw_bytes(raw_dir, name)
    for where, offset in cut_points(blob, name).items():
        path = write(tmp_path, blob[:offset])
        with pytest.raises(RawFileError):
            read_raw(path)
            pytest.fail(f"cut at {where} ({offset}) read without error")


def test_ascii_cut_on_line_boundary_raises(raw_dir, tmp_path):
    blob = raw_bytes(raw_dir, "ascii").rstrip(b"\n") + b"\n"
    # Drop whole lines: complete-looking numbers but missing points.
    for lines in (1, 3, 4, 5):
        cut = blob
        for _ in range(lines):
            cut = cut[:cut.rstrip(b"\n").rindex(b"\n") + 1]
        with pytest.raises(RawFileError):
            read_raw(write(tmp_path, cut))


def test_empty_file_raises(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, b""))
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, b"\n\n"))


def test_error_is_value_error():
    assert issubclass(RawFileError, ValueError)


# ============================================================================
# Garbled files
# ============================================================================

def replace_once(blob, old, new):
    assert old in blob, old
    return blob.replace(old, new, 1)


@pytest.mark.parametrize("name", FORMATS)
def test_garbled_header_raises(raw_dir, tmp_path, name):
    blob  = raw_bytes(raw_dir, name)
    tran  = blob.index(b"Plotname: Transient")
    count = blob.index(b"No. Points:", tran)
    line  = blob[count:blob.index(b"\n", count)]
    points = int(line.split(b":")[1])
    declared  = blob.index(b"No. Variables:", tran)
    vline     = blob[declared:blob.index(b"\n", declared)]
    nvars     = int(vline.split(b":")[1])
    damaged = {
        "unknown header": blob[:tran] + b"Color: red\n" + blob[tran:],
        "points plus one": blob[:count] + b"No. Points: %d" % (points + 1)
                           + blob[count + len(line):],
        "points minus one": blob[:count] + b"No. Points: %d" % (points - 1)
                            + blob[count + len(line):],
        "variables plus one": blob[:declared] + b"No. Variables: %d" % (nvars + 1)
                              + blob[declared + len(vline):],
        "variables minus one": blob[:declared] + b"No. Variables: %d" % (nvars - 1)
                               + blob[declared + len(vline):],
        "bad points count": blob[:count] + b"No. Points: many"
                            + blob[count + len(line):],
        "bad flags": replace_once(blob, b"Flags: real", b"Flags: sorted"),
        "bad variable index": replace_once(blob, b"\t2\tv(in)", b"\t7\tv(in)"),
        "no plotname": replace_once(blob, b"Plotname: Operating Point\n", b""),
    }
    for what, bad in damaged.items():
        with pytest.raises(RawFileError):
            read_raw(write(tmp_path, bad))
            pytest.fail(f"{what} read without error")


def test_garbled_ascii_values_raise(raw_dir, tmp_path):
    blob = raw_bytes(raw_dir, "ascii")
    values = blob.index(b"Values:", blob.index(b"Plotname: Transient"))
    start  = blob.index(b"\t", blob.index(b"\n 3\t", values) + 2) + 1
    end    = blob.index(b"\n", start)
    number = blob[start:end]
    float(number)
    damaged = {
        "bad number":       number.replace(b"e", b"x"),
        "two numbers":      number + b" " + number,
        "complex in real":  number + b"," + number,
        "empty text":       b"volts",
    }
    for what, text in damaged.items():
        with pytest.raises(RawFileError):
            read_raw(write(tmp_path, blob[:start] + text + blob[end:]))
            pytest.fail(f"{what} read without error")

    ac = blob.index(b"Values:", blob.index(b"Plotname: AC"))
    start = blob.index(b"\t", blob.index(b"\n 2\t", ac) + 2) + 1
    end   = blob.index(b"\n", start)
    real_only = blob[start:end].split(b",")[0]
    with pytest.raises(RawFileError):
        read_raw(write(tmp_path, blob[:start] + real_only + blob[end:]))


def test_trailing_garbage_raises(raw_dir, tmp_path):
    for name in FORMATS:
        blob = raw_bytes(raw_dir, name)
        with pytest.raises(RawFileError):
            read_raw(write(tmp_path, blob + b"\x00\x01garbage\n"))
