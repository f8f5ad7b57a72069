# ============================================================================
# test_twotone.py   two-tone IIP3 against closed-form cases
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))

from laor.twotone import (im3_share_angle_deg, measure_iip3,  # noqa: E402
                          numeric_floor_dbc, tone_amplitudes, tone_spectrum)


# ============================================================================
# Record and closed forms
# ============================================================================

F_LOW    = 910e6
F_HIGH   = 920e6
SETTLE   = 200e-9
WINDOW   = 100e-9          # one beat of 10 MHz
STOP     = 300e-9
SOURCE   = 50.0            # ohm, matched: the input sees half the open-circuit swing
A1       = 10.0


def uneven_time(stop=STOP, max_step=10e-12, seed=7):
    """Time points with uneven steps up to max_step, as ngspice writes them."""
    rng   = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.0, int(2 * stop / max_step)) * max_step
    time  = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def dbm(watts):
    return 10.0 * np.log10(watts) + 30.0


def amplitude_of(pin_dbm, resistance=SOURCE):
    """Peak voltage across a matched input for available power pin_dbm."""
    return np.sqrt(2.0 * resistance * 10.0 ** ((pin_dbm - 30.0) / 10.0))


def iip3_closed_form(a1, a3):
    """Intercept of y = a1 x + a3 x^3: A^2 = 4/3 |a1/a3| per tone."""
    return dbm(4.0 / 3.0 * abs(a1 / a3) / (2.0 * SOURCE))


def iip3_with_compression(a1, a3, pin_dbm):
    """What Pin + (P_fund - P_IM3)/2 gives at a finite drive.

    Fundamental a1 A + 9/4 a3 A^3, IM3 3/4 a3 A^3.
    """
    a = amplitude_of(pin_dbm)
    fund = abs(a1 + 2.25 * a3 * a * a)
    im3  = 0.75 * abs(a3) * a * a
    return pin_dbm + 10.0 * np.log10(fund / im3)


def cubic_record(a1, a3, pin_dbm, f1=F_LOW, f2=F_HIGH, time=None):
    time = uneven_time() if time is None else time
    a = amplitude_of(pin_dbm)
    x = a * np.cos(2 * np.pi * f1 * time) + a * np.cos(2 * np.pi * f2 * time)
    return time, a1 * x + a3 * x ** 3


def tones(time, parts):
    """Sum of cosines given as (frequency, amplitude) pairs."""
    return sum(a * np.cos(2 * np.pi * f * time) for f, a in parts)


# ============================================================================
# Cubic polynomial
# ============================================================================

@pytest.mark.parametrize("a3", [-200.0, 200.0, -35.0, 800.0])
def test_cubic_matches_closed_form(a3):
    exact = iip3_closed_form(A1, a3)
    pin   = exact - 30.0
    time, y = cubic_record(A1, a3, pin)
    result = measure_iip3(time, y, F_LOW, F_HIGH, pin, SETTLE, WINDOW)
    assert abs(result.iip3_dbm - exact) < 0.1
    assert abs(result.iip3_dbm - iip3_with_compression(A1, a3, pin)) < 1e-3
    assert abs(result.iip3_lower_dbm - result.iip3_upper_dbm) < 1e-3
    assert abs(result.im3_dbc - 2.0 * (pin - result.iip3_dbm)) < 1e-9


def test_cubic_factor_two_in_a3_moves_iip3_3db():
    pin = -40.0
    one = measure_iip3(*cubic_record(A1, -200.0, pin), F_LOW, F_HIGH, pin, SETTLE, WINDOW)
    two = measure_iip3(*cubic_record(A1, -400.0, pin), F_LOW, F_HIGH, pin, SETTLE, WINDOW)
    assert abs(one.iip3_dbm - iip3_closed_form(A1, -200.0)) < 0.1
    assert abs(two.iip3_dbm - iip3_closed_form(A1, -400.0)) < 0.1
    assert abs((one.iip3_dbm - two.iip3_dbm) - 10.0 * np.log10(2.0)) < 0.05


@pytest.mark.parametrize("a3", [-200.0, 200.0])
def test_cubic_at_heavy_drive_tracks_compression_sign(a3):
    # 10 dB under the intercept the fundamental moves by 9/4 a3 A^2 / a1 = 0.3:
    # compression reads 1.55 dB low, expansion 1.14 dB high.
    exact = iip3_closed_form(A1, a3)
    pin   = exact - 10.0
    result = measure_iip3(*cubic_record(A1, a3, pin), F_LOW, F_HIGH, pin, SETTLE, WINDOW)
    expected = iip3_with_compression(A1, a3, pin)
    assert abs(result.iip3_dbm - expected) < 0.01
    shift = result.iip3_dbm - exact
    if a3 < 0:
        assert shift == pytest.approx(10 * np.log10(0.7), abs=0.02)
    else:
        assert shift == pytest.approx(10 * np.log10(1.3), abs=0.02)


@pytest.mark.parametrize("load", [50.0, 100.0, 25.0])
def test_gain_and_output_power(load):
    a3  = -200.0
    pin = iip3_closed_form(A1, a3) - 30.0
    result = measure_iip3(*cubic_record(A1, a3, pin), F_LOW, F_HIGH, pin,
                          SETTLE, WINDOW, load_ohm=load)
    a = amplitude_of(pin)
    out_amplitude = abs(A1 * a + 2.25 * a3 * a ** 3)
    assert result.output_dbm == pytest.approx(dbm(out_amplitude ** 2 / (2 * load)), abs=1e-3)
    # 20 log a1 = 20 dB into the source resistance; a larger load takes less power.
    expected_gain = 20 * np.log10(out_amplitude / a) + 10 * np.log10(SOURCE / load)
    assert result.gain_db == pytest.approx(expected_gain, abs=1e-3)
    assert result.iip3_dbm == pytest.approx(iip3_with_compression(A1, a3, pin), abs=1e-3)


def test_swapped_tone_order_same_answer():
    pin  = -40.0
    time, y = cubic_record(A1, -200.0, pin)
    forward = measure_iip3(time, y, F_LOW,  F_HIGH, pin, SETTLE, WINDOW)
    reverse = measure_iip3(time, y, F_HIGH, F_LOW,  pin, SETTLE, WINDOW)
    assert forward == reverse


def test_settle_skips_start_up():
    # A decaying start-up burst must not reach the window.
    pin  = -40.0
    time, y = cubic_record(A1, -200.0, pin)
    clean = measure_iip3(time, y, F_LOW, F_HIGH, pin, SETTLE, WINDOW)
    y = y + 0.5 * np.exp(-time / 5e-9) * np.cos(2 * np.pi * 1.3e9 * time)
    dirty = measure_iip3(time, y, F_LOW, F_HIGH, pin, SETTLE, WINDOW)
    assert abs(dirty.iip3_dbm - clean.iip3_dbm) < 1e-6


# ============================================================================
# Phasors
# ============================================================================

def test_tone_amplitudes_are_peak_volts_per_tone():
    time = uneven_time()
    v = tones(time, [(F_LOW, 0.030), (F_HIGH, 0.020), (IM3_LOW, 0.005)])
    lower, upper = tone_amplitudes(time, v, F_LOW, F_HIGH, SETTLE, WINDOW)
    assert lower == pytest.approx(0.030, rel=1e-4)
    assert upper == pytest.approx(0.020, rel=1e-4)
    swapped = tone_amplitudes(time, v, F_HIGH, F_LOW, SETTLE, WINDOW)
    assert swapped == pytest.approx((lower, upper), rel=1e-9)


def test_phasor_keeps_amplitude_and_sign():
    time = uneven_time()
    v = 0.5 * np.cos(2 * np.pi * IM3_LOW * time + np.radians(40.0)) \
        - 0.2 * np.cos(2 * np.pi * F_HIGH * time)
    spectrum = tone_spectrum(time, v, F_LOW, F_HIGH, SETTLE, WINDOW)
    im3 = spectrum.phasor[spectrum.im3_bins[0]]
    tone = spectrum.phasor[spectrum.tone_bins[1]]
    assert abs(im3) == pytest.approx(0.5, rel=1e-4)
    assert np.degrees(np.angle(im3)) == pytest.approx(40.0, abs=0.05)
    assert tone.real == pytest.approx(-0.2, rel=1e-4)


def im3_record(time, lower, upper):
    """Tones of 1 V with IM3 products given as complex phasors."""
    parts = [(F_LOW, 1.0), (F_HIGH, 1.0)]
    wave = tones(time, parts)
    for frequency, phasor in ((IM3_LOW, lower), (IM3_HIGH, upper)):
        wave = wave + abs(phasor) * np.cos(2 * np.pi * frequency * time + np.angle(phasor))
    return wave


@pytest.mark.parametrize("side, expected", [("lower", 180.0), ("upper", 150.0)])
def test_share_angle_between_two_runs(side, expected):
    # Path one alone: IM3 of 1 mV at 30 degrees on both sides. Both paths:
    # the lower side cut to 0.4 mV in phase (share opposed), the upper side
    # gains 0.5 mV at 30 + 150 degrees.
    time  = uneven_time()
    first = 1e-3 * np.exp(1j * np.radians(30.0))
    share_upper = 0.5e-3 * np.exp(1j * np.radians(180.0))
    alone = tone_spectrum(time, im3_record(time, first, first), F_LOW, F_HIGH, SETTLE, WINDOW)
    both  = tone_spectrum(time, im3_record(time, 0.4 * first, first + share_upper),
                          F_LOW, F_HIGH, SETTLE, WINDOW)
    assert im3_share_angle_deg(alone, both, side) == pytest.approx(expected, abs=0.1)


def test_share_angle_in_phase_reads_zero():
    time  = uneven_time()
    first = 1e-3 + 0j
    alone = tone_spectrum(time, im3_record(time, first, first), F_LOW, F_HIGH, SETTLE, WINDOW)
    both  = tone_spectrum(time, im3_record(time, 2 * first, 2 * first), F_LOW, F_HIGH, SETTLE, WINDOW)
    assert im3_share_angle_deg(alone, both, "lower") == pytest.approx(0.0, abs=0.1)


def test_share_angle_refuses_bad_input():
    time  = uneven_time()
    first = 1e-3 + 0j
    alone = tone_spectrum(time, im3_record(time, first, first), F_LOW, F_HIGH, SETTLE, WINDOW)
    long_time = uneven_time(stop=SETTLE + 2 * WINDOW)
    longer = tone_spectrum(long_time, im3_record(long_time, first, first),
                           F_LOW, F_HIGH, SETTLE, 2 * WINDOW)
    with pytest.raises(ValueError, match="side"):
        im3_share_angle_deg(alone, alone, "middle")
    with pytest.raises(ValueError, match="zero"):
        im3_share_angle_deg(alone, alone, "lower")
    with pytest.raises(ValueError, match="share"):
        im3_share_angle_deg(alone, longer, "lower")


def test_tone_amplitudes_refuse_garbled_record():
    time = uneven_time()
    v = tones(time, [(F_LOW, 0.030), (F_HIGH, 0.020)])
    v[len(v) // 2] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        tone_amplitudes(time, v, F_LOW, F_HIGH, SETTLE, WINDOW)


# ============================================================================
# Unequal sides
# ============================================================================

IM3_LOW  = 2 * F_LOW - F_HIGH
IM3_HIGH = 2 * F_HIGH - F_LOW


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_worse_side_is_upper(order):
    # Lower IM3 is the stronger product, but the upper tone is 6 dB weaker:
    # lower 30.00 dB over pin, upper 28.54 dB. Pairing IM3 with the other
    # tone would pick the lower side at 27.0 dB.
    time = uneven_time()
    y = tones(time, [(F_LOW, 1.0), (F_HIGH, 0.5), (IM3_LOW, 1e-3), (IM3_HIGH, 0.7e-3)])
    f1, f2 = (F_LOW, F_HIGH) if order == "forward" else (F_HIGH, F_LOW)
    result = measure_iip3(time, y, f1, f2, -20.0, SETTLE, WINDOW)
    lower = -20.0 + 20 * np.log10(1.0 / 1e-3) / 2
    upper = -20.0 + 20 * np.log10(0.5 / 0.7e-3) / 2
    assert result.iip3_lower_dbm == pytest.approx(lower, abs=1e-3)
    assert result.iip3_upper_dbm == pytest.approx(upper, abs=1e-3)
    assert result.worse_side == "upper"
    assert result.iip3_dbm == pytest.approx(upper, abs=1e-3)
    assert result.im3_dbc == pytest.approx(20 * np.log10(0.7e-3 / 0.5), abs=1e-3)
    assert result.gain_db == pytest.approx(dbm(0.5 ** 2 / 100) + 20.0, abs=1e-3)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_worse_side_is_lower(order):
    time = uneven_time()
    y = tones(time, [(F_LOW, 0.5), (F_HIGH, 1.0), (IM3_LOW, 0.7e-3), (IM3_HIGH, 1e-3)])
    f1, f2 = (F_LOW, F_HIGH) if order == "forward" else (F_HIGH, F_LOW)
    result = measure_iip3(time, y, f1, f2, -20.0, SETTLE, WINDOW)
    lower = -20.0 + 20 * np.log10(0.5 / 0.7e-3) / 2
    upper = -20.0 + 20 * np.log10(1.0 / 1e-3) / 2
    assert result.iip3_lower_dbm == pytest.approx(lower, abs=1e-3)
    assert result.iip3_upper_dbm == pytest.approx(upper, abs=1e-3)
    assert result.worse_side == "lower"
    assert result.iip3_dbm == pytest.approx(lower, abs=1e-3)


def test_unequal_cubic_sides_pick_worse_side():
    # An extra product on the upper side only: the upper IM3 grows from
    # 3/4 |a3| A^3 to 9/8 |a3| A^3, so its intercept drops by 1.76 dB.
    pin = -40.0
    a3  = -200.0
    time, y = cubic_record(A1, a3, pin)
    a = amplitude_of(pin)
    y = y + 0.375 * a3 * a ** 3 * np.cos(2 * np.pi * IM3_HIGH * time)
    forward = measure_iip3(time, y, F_LOW,  F_HIGH, pin, SETTLE, WINDOW)
    reverse = measure_iip3(time, y, F_HIGH, F_LOW,  pin, SETTLE, WINDOW)
    assert forward == reverse
    assert forward.iip3_lower_dbm == pytest.approx(iip3_with_compression(A1, a3, pin), abs=1e-3)
    assert forward.iip3_lower_dbm - forward.iip3_upper_dbm == pytest.approx(
        10 * np.log10(1.5), abs=1e-3)
    assert forward.worse_side == "upper"
    assert forward.iip3_dbm == forward.iip3_upper_dbm


# ============================================================================
# Numeric floor
# ============================================================================

def test_floor_far_under_im3_on_uneven_steps():
    pin = -40.0
    time, y = cubic_record(A1, -200.0, pin)
    result = measure_iip3(time, y, F_LOW, F_HIGH, pin, SETTLE, WINDOW)
    assert result.floor_dbc < result.im3_dbc - 60.0


def test_floor_reads_a_free_spur_and_ignores_mixing_products():
    # Two beats: bins every 5 MHz, products only on even bins. 905 MHz is free.
    time = uneven_time(stop=400e-9)
    y = tones(time, [(F_LOW, 1.0), (F_HIGH, 1.0), (IM3_LOW, 1e-3),
                     (3 * F_LOW - 2 * F_HIGH, 1e-3), (2 * F_LOW, 1e-2),
                     (905e6, 1e-5)])
    floor = numeric_floor_dbc(time, y, F_LOW, F_HIGH, SETTLE, 200e-9)
    assert floor == pytest.approx(-100.0, abs=0.01)
    result = measure_iip3(time, y, F_LOW, F_HIGH, -30.0, SETTLE, 200e-9)
    assert result.floor_dbc == pytest.approx(-100.0, abs=0.01)


def test_floor_against_weaker_tone():
    time = uneven_time(stop=400e-9)
    y = tones(time, [(F_LOW, 1.0), (F_HIGH, 0.5), (IM3_LOW, 1e-3), (IM3_HIGH, 1e-3),
                     (1.205e9, 1e-5)])
    floor = numeric_floor_dbc(time, y, F_HIGH, F_LOW, SETTLE, 200e-9)
    assert floor == pytest.approx(20 * np.log10(1e-5 / 0.5), abs=0.01)


def test_floor_shows_coarse_linear_steps():
    # 60 ps steps, 18 points per period: the spline still holds the floor down.
    pin = -40.0
    time, y = cubic_record(A1, -200.0, pin, time=uneven_time(max_step=60e-12))
    result = measure_iip3(time, y, F_LOW, F_HIGH, pin, SETTLE, WINDOW)
    assert abs(result.iip3_dbm - iip3_closed_form(A1, -200.0)) < 0.1
    assert result.floor_dbc < result.im3_dbc - 20.0


# ============================================================================
# Refusals
# ============================================================================

@pytest.mark.parametrize("window", [150e-9, 100.5e-9, 99.8e-9, 50e-9])
def test_refuses_partial_beats(window):
    time, y = cubic_record(A1, -200.0, -40.0)
    with pytest.raises(ValueError, match="beat"):
        measure_iip3(time, y, F_LOW, F_HIGH, -40.0, SETTLE - 60e-9, window)


def test_accepts_window_within_tolerance():
    time, y = cubic_record(A1, -200.0, -40.0)
    exact = measure_iip3(time, y, F_LOW, F_HIGH, -40.0, SETTLE, WINDOW)
    near  = measure_iip3(time, y, F_LOW, F_HIGH, -40.0, SETTLE, WINDOW * (1 - 5e-4))
    assert near == exact


@pytest.mark.parametrize("settle, window", [(200e-9, 200e-9), (250e-9, 100e-9),
                                            (0.0, 400e-9)])
def test_refuses_short_record(settle, window):
    time, y = cubic_record(A1, -200.0, -40.0)
    with pytest.raises(ValueError, match="record ends"):
        measure_iip3(time, y, F_LOW, F_HIGH, -40.0, settle, window)


def test_refuses_equal_tones():
    time, y = cubic_record(A1, -200.0, -40.0)
    with pytest.raises(ValueError, match="differ"):
        measure_iip3(time, y, F_LOW, F_LOW, -40.0, SETTLE, WINDOW)


def test_refuses_tones_off_bins():
    time, y = cubic_record(A1, -200.0, -40.0)
    with pytest.raises(ValueError, match="not on a bin"):
        measure_iip3(time, y, 912.5e6, 922.5e6, -40.0, SETTLE, WINDOW)


def test_refuses_coarse_steps():
    time, y = cubic_record(A1, -200.0, -40.0, time=uneven_time(max_step=200e-12))
    with pytest.raises(ValueError, match="time step"):
        measure_iip3(time, y, F_LOW, F_HIGH, -40.0, SETTLE, WINDOW)


def test_linear_record_has_im3_inside_floor():
    time = uneven_time()
    y = tones(time, [(F_LOW, 1.0), (F_HIGH, 1.0)])
    result = measure_iip3(time, y, F_LOW, F_HIGH, -30.0, SETTLE, WINDOW)
    assert result.im3_dbc < result.floor_dbc + 20.0


def test_refuses_empty_bins():
    time = uneven_time()
    with pytest.raises(ValueError, match="empty"):
        measure_iip3(time, np.zeros_like(time), F_LOW, F_HIGH, -30.0, SETTLE, WINDOW)


def test_refuses_backward_time():
    time, y = cubic_record(A1, -200.0, -40.0)
    time = time.copy()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(ValueError, match="monotonic"):
        measure_iip3(time, y, F_LOW, F_HIGH, -40.0, SETTLE, WINDOW)


# ============================================================================
# Command line on a real ngspice transient
# ============================================================================

A3_DECK   = -200.0
PIN_DECK  = float(iip3_closed_form(A1, A3_DECK) - 30.0)

DECK = """\
cubic two-tone
V1    a    mid  0 SIN(0 {vs:.15e} 910e6)
V2    mid  0    0 SIN(0 {vs:.15e} 920e6)
RS    a    in   50
RIN   in   0    50
B1    out  0    V = {a1} * v(in) + ({a3}) * v(in) * v(in) * v(in)
RL    out  0    50
.control
set num_threads=1
op
tran 5p 300n 0 5p
write cubic.raw op1.all tran1.all
.endc
.end
"""

LINE = re.compile(r"^(\w+) = (-?\d+\.\d+)$")


@pytest.fixture(scope="module")
def cubic_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic")
    vs = 2.0 * amplitude_of(PIN_DECK)
    (folder / "cubic.cir").write_text(DECK.format(vs=vs, a1=A1, a3=A3_DECK))
    run = subprocess.run(["ngspice", "-b", "cubic.cir"], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert (folder / "cubic.raw").is_file(), run.stdout + run.stderr
    return folder / "cubic.raw"


def run_cli(*arguments, **variables):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_PIN_DBM"}
    environment.update(PYTHONPATH=str(REPO), **variables)
    return subprocess.run([sys.executable, "-m", "laor.twotone", *map(str, arguments)],
                          capture_output=True, text=True, timeout=120, env=environment)


def cli_figures(run):
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        match = LINE.match(line)
        assert match, f"unparsed line {line!r}"
        figures[match.group(1)] = float(match.group(2))
    return figures


BASE = ["--node", "V(OUT)", "--f1", "920e6", "--f2", "910e6",
        "--pin-dbm", repr(PIN_DECK), "--settle", "200e-9"]


def test_cli_on_ngspice_cubic(cubic_raw):
    figures = cli_figures(run_cli(cubic_raw, *BASE, "--window", "100e-9"))
    assert set(figures) == {"iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm",
                            "gain_db", "output_dbm", "im3_dbc", "floor_dbc",
                            "floor_margin_db"}
    assert abs(figures["iip3_dbm"] - iip3_closed_form(A1, A3_DECK)) < 0.1
    assert abs(figures["iip3_dbm"] - iip3_with_compression(A1, A3_DECK, PIN_DECK)) < 0.01
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["im3_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert figures["floor_dbc"] < figures["im3_dbc"] - 20.0
    assert figures["floor_margin_db"] == pytest.approx(figures["im3_dbc"] - figures["floor_dbc"], abs=0.02)


def test_cli_takes_input_power_from_signoff(cubic_raw):
    plain   = cli_figures(run_cli(cubic_raw, *BASE, "--window", "100e-9"))
    swept   = cli_figures(run_cli(cubic_raw, *BASE, "--window", "100e-9",
                                  SIGNOFF_PIN_DBM=repr(PIN_DECK - 10.0)))
    assert swept["iip3_dbm"] == pytest.approx(plain["iip3_dbm"] - 10.0, abs=0.011)
    assert swept["gain_db"]  == pytest.approx(plain["gain_db"] + 10.0, abs=0.011)


def test_cli_prefix_and_load(cubic_raw):
    figures = cli_figures(run_cli(cubic_raw, *BASE, "--window", "100e-9",
                                  "--load", "100", "--prefix", "typical"))
    assert all(name.startswith("typical_") for name in figures)
    assert figures["typical_gain_db"] == pytest.approx(20.0 - 10 * np.log10(2), abs=0.05)


@pytest.mark.parametrize("change", [["--window", "150e-9"],
                                    ["--window", "200e-9"],
                                    ["--window", "100e-9", "--node", "v(nowhere)"],
                                    ["--window", "100e-9", "--f2", "920e6"]])
def test_cli_fails_without_figures(cubic_raw, change):
    run = run_cli(cubic_raw, *BASE, *change)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.strip()


def test_cli_fails_on_truncated_raw(cubic_raw, tmp_path):
    blob = cubic_raw.read_bytes()
    cut  = tmp_path / "cut.raw"
    cut.write_bytes(blob[:len(blob) - 1000])
    run = run_cli(cut, *BASE, "--window", "100e-9")
    assert run.returncode != 0
    assert run.stdout == ""
    assert f"twotone: {cut}: " in run.stderr and "truncated" in run.stderr


def test_cli_fails_on_missing_file(tmp_path):
    run = run_cli(tmp_path / "absent.raw", *BASE, "--window", "100e-9")
    assert run.returncode != 0
    assert run.stdout == ""
