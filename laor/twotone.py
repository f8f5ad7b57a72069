# ============================================================================
# twotone.py   two-tone IIP3 from a transient record
# ============================================================================
"""Two-tone third-order intercept from an ngspice transient.

The record is cut to a window of a whole number of beat periods
1/|f2 - f1| after a settle time, resampled onto a uniform grid with a cubic
spline (ngspice time steps are not uniform) and transformed with a
rectangular window. The window is coherent, so each tone and each IM3
product sits on one exact bin and no leakage correction is needed.

For each side the intercept is taken with the fundamental of that side:

    IIP3_lower = Pin + (P(f_low)  - P(2 f_low  - f_high)) / 2
    IIP3_upper = Pin + (P(f_high) - P(2 f_high - f_low )) / 2

and the reported IIP3 is the lower of the two. Pin is the available power
per tone at the input. Gain and output power are those of the weaker tone.

The numeric floor is the largest bin that no mixing product m f1 + n f2 of
order |m| + |n| <= floor_order (7) can reach, so harmonics and IM2 of a real
circuit do not count as floor. A window of two or more beats leaves free
bins right beside the IM3 products.

    python3 -m laor.twotone RAW --node 'v(rfout)' --f1 910e6 --f2 920e6 \\
        --pin-dbm -30 --settle 200e-9 --window 100e-9 [--load 50] [--prefix NAME]
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from laor.traces import RawFileError, transient_traces

__all__ = ["TwoToneResult", "ToneSpectrum", "tone_spectrum", "measure_iip3",
           "numeric_floor_dbc", "spectrum_floor_dbc", "tone_amplitudes",
           "im3_share_angle_deg", "main"]


# ============================================================================
# Limits
# ============================================================================

BEAT_TOLERANCE       = 1e-3     # periods; window and tones must sit on bins
END_TOLERANCE        = 1e-6     # of the window; last time point vs settle + window
POINTS_PER_PERIOD    = 8        # native samples per period of the top IM3, at least
OVERSAMPLE           = 2        # uniform grid points per native point
FLOOR_ORDER          = 7        # mixing orders up to this are signal, not floor


# ============================================================================
# Types
# ============================================================================

@dataclass(frozen=True)
class ToneSpectrum:
    """One-sided power spectrum into the load, one bin per 1/window."""
    frequency:  np.ndarray      # Hz
    power_dbm:  np.ndarray      # dBm into load_ohm
    phasor:     np.ndarray      # V peak, cosine at the window start
    tone_bins:  tuple[int, int] # lower, upper fundamental
    im3_bins:   tuple[int, int] # 2 f_low - f_high, 2 f_high - f_low
    load_ohm:   float


@dataclass(frozen=True)
class TwoToneResult:
    iip3_dbm:          float    # worse side
    iip3_lower_dbm:    float
    iip3_upper_dbm:    float
    worse_side:        str      # "lower" or "upper"
    gain_db:           float    # weaker tone output minus pin
    output_dbm:        float    # weaker tone output into the load
    im3_dbc:           float    # worse side, IM3 against its own tone
    fund_lower_dbm:    float
    fund_upper_dbm:    float
    im3_lower_dbm:     float
    im3_upper_dbm:     float
    floor_dbc:         float    # against the weaker tone


# ============================================================================
# Spectrum
# ============================================================================

def tone_spectrum(time, voltage, f1: float, f2: float, settle: float,
                  window: float, load_ohm: float = 50.0) -> ToneSpectrum:
    """Coherent spectrum of ``voltage`` over [settle, settle + window)."""
    f_low, f_high = _check_tones(f1, f2)
    if not (math.isfinite(settle) and settle >= 0.0):
        raise ValueError(f"settle time {settle!r} must be finite and >= 0")
    if not (math.isfinite(window) and window > 0.0):
        raise ValueError(f"window {window!r} must be finite and > 0")
    if not (math.isfinite(load_ohm) and load_ohm > 0.0):
        raise ValueError(f"load {load_ohm!r} ohm must be finite and > 0")

    beats = window * (f_high - f_low)
    if round(beats) < 1 or abs(beats - round(beats)) > BEAT_TOLERANCE:
        raise ValueError(f"window {window:g} s holds {beats:.6f} beat periods "
                         f"of {f_high - f_low:g} Hz, not a whole number")
    # Snap to the exact whole-beat window so the tones land on bins.
    window = round(beats) / (f_high - f_low)
    k_low  = _bin_of(f_low,  window)
    k_high = _bin_of(f_high, window)
    im3_low, im3_high = 2 * k_low - k_high, 2 * k_high - k_low
    if im3_low < 1:
        raise ValueError(f"lower IM3 product 2*{f_low:g} - {f_high:g} Hz "
                         "is not above DC")

    t, v = _clean_record(time, voltage)
    stop = settle + window
    if t[0] > settle:
        raise ValueError(f"record starts at {t[0]:g} s, after the settle "
                         f"time {settle:g} s")
    if t[-1] < stop - END_TOLERANCE * window:
        raise ValueError(f"record ends at {t[-1]:g} s, before settle + window "
                         f"= {stop:g} s")

    # Spline over the window plus a few native points either side.
    first = max(int(np.searchsorted(t, settle, side="right")) - 3, 0)
    last  = min(int(np.searchsorted(t, stop,   side="left"))  + 3, len(t))
    t_fit, v_fit = t[first:last], v[first:last]
    if len(t_fit) < 4:
        raise ValueError("fewer than 4 time points in the window")
    inside = (t_fit >= settle) & (t_fit <= stop)
    step   = float(np.max(np.diff(t_fit)))
    limit  = 1.0 / (POINTS_PER_PERIOD * im3_high / window)
    if step > limit:
        raise ValueError(f"time step {step:g} s in the window exceeds "
                         f"{limit:g} s ({POINTS_PER_PERIOD} points per period "
                         "of the upper IM3); set a smaller .tran max step")

    count = max(OVERSAMPLE * int(np.count_nonzero(inside)), 16 * im3_high)
    count += count % 2
    grid    = settle + window * np.arange(count) / count
    uniform = CubicSpline(t_fit, v_fit)(grid)

    spectrum  = np.fft.rfft(uniform) / count
    phasor    = 2.0 * spectrum
    phasor[0]  /= 2.0
    phasor[-1] /= 2.0
    amplitude = np.abs(phasor)
    power_w = amplitude ** 2 / (2.0 * load_ohm)
    power_w[0]  *= 2.0
    power_w[-1] *= 2.0
    with np.errstate(divide="ignore"):
        power_dbm = 10.0 * np.log10(power_w) + 30.0

    return ToneSpectrum(frequency = np.arange(len(power_dbm)) / window,
                        power_dbm = power_dbm,
                        phasor    = phasor,
                        tone_bins = (k_low, k_high),
                        im3_bins  = (im3_low, im3_high),
                        load_ohm  = load_ohm)


def _check_tones(f1: float, f2: float) -> tuple[float, float]:
    for f in (f1, f2):
        if not (math.isfinite(f) and f > 0.0):
            raise ValueError(f"tone frequency {f!r} must be finite and > 0")
    if f1 == f2:
        raise ValueError(f"tones must differ, both are {f1:g} Hz")
    return min(f1, f2), max(f1, f2)


def _bin_of(frequency: float, window: float) -> int:
    periods = frequency * window
    if abs(periods - round(periods)) > BEAT_TOLERANCE:
        raise ValueError(f"tone {frequency:g} Hz is not on a bin: the "
                         f"{window:g} s window holds {periods:.6f} of its "
                         "periods; the tones must be multiples of their spacing")
    return int(round(periods))


def _clean_record(time, voltage) -> tuple[np.ndarray, np.ndarray]:
    t = np.asarray(time,    dtype=float)
    v = np.asarray(voltage, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time {t.shape} and voltage {v.shape} must be "
                         "1-D arrays of one length")
    if len(t) < 4:
        raise ValueError(f"record has {len(t)} points, fewer than 4")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("record holds non-finite values")
    step = np.diff(t)
    if np.any(step < 0.0):
        raise ValueError("time is not monotonic")
    # ngspice may repeat a time point at a breakpoint; keep the later sample.
    keep = np.append(step > 0.0, True)
    return t[keep], v[keep]


# ============================================================================
# Measurements
# ============================================================================

def measure_iip3(time, voltage, f1: float, f2: float, pin_dbm: float,
                 settle: float, window: float, load_ohm: float = 50.0,
                 floor_order: int = FLOOR_ORDER) -> TwoToneResult:
    """IIP3 of both sides, the worse of them, gain and numeric floor."""
    pin_dbm = float(pin_dbm)
    if not math.isfinite(pin_dbm):
        raise ValueError(f"input power {pin_dbm!r} dBm must be finite")
    spectrum = tone_spectrum(time, voltage, f1, f2, settle, window, load_ohm)
    power = spectrum.power_dbm
    fund_low, fund_high = (float(power[k]) for k in spectrum.tone_bins)
    im3_low,  im3_high  = (float(power[k]) for k in spectrum.im3_bins)
    for label, value in (("lower tone",  fund_low), ("upper tone",  fund_high),
                         ("lower IM3",   im3_low),  ("upper IM3",   im3_high)):
        if not math.isfinite(value):
            raise ValueError(f"{label} bin is empty; no IIP3 can be taken")

    iip3_low  = pin_dbm + (fund_low  - im3_low)  / 2.0
    iip3_high = pin_dbm + (fund_high - im3_high) / 2.0
    worse     = "lower" if iip3_low <= iip3_high else "upper"
    output    = min(fund_low, fund_high)

    return TwoToneResult(iip3_dbm       = min(iip3_low, iip3_high),
                         iip3_lower_dbm = iip3_low,
                         iip3_upper_dbm = iip3_high,
                         worse_side     = worse,
                         gain_db        = output - pin_dbm,
                         output_dbm     = output,
                         im3_dbc        = max(im3_low - fund_low,
                                              im3_high - fund_high),
                         fund_lower_dbm = fund_low,
                         fund_upper_dbm = fund_high,
                         im3_lower_dbm  = im3_low,
                         im3_upper_dbm  = im3_high,
                         floor_dbc      = spectrum_floor_dbc(spectrum, floor_order))


def numeric_floor_dbc(time, voltage, f1: float, f2: float, settle: float,
                      window: float, floor_order: int = FLOOR_ORDER,
                      band_hz: float | None = None) -> float:
    """Largest free bin against the weaker tone, in dBc."""
    spectrum = tone_spectrum(time, voltage, f1, f2, settle, window)
    return spectrum_floor_dbc(spectrum, floor_order, band_hz)


def spectrum_floor_dbc(spectrum: ToneSpectrum, floor_order: int = FLOOR_ORDER,
                       band_hz: float | None = None) -> float:
    """Largest bin no product of order <= floor_order reaches, in dBc.

    The search runs from DC to band_hz, by default twice the upper IM3
    frequency: the baseband, the tones and the second-harmonic zone.
    """
    if floor_order < 3:
        raise ValueError(f"floor order {floor_order} must be at least 3")
    k_low, k_high = spectrum.tone_bins
    window = 1.0 / spectrum.frequency[1]
    top = 2 * spectrum.im3_bins[1] if band_hz is None else int(band_hz * window)
    top = min(top, len(spectrum.power_dbm) - 1)

    free = np.ones(top + 1, dtype=bool)
    for m in range(-floor_order, floor_order + 1):
        for n in range(-(floor_order - abs(m)), floor_order - abs(m) + 1):
            k = abs(m * k_low + n * k_high)
            if k <= top:
                free[k] = False
    if not np.any(free):
        raise ValueError(f"no free bin up to {top / window:g} Hz for the floor")

    reference = min(spectrum.power_dbm[k_low], spectrum.power_dbm[k_high])
    return float(np.max(spectrum.power_dbm[:top + 1][free]) - reference)


# ============================================================================
# Phasors
# ============================================================================

def tone_amplitudes(time, voltage, f1: float, f2: float, settle: float,
                    window: float) -> tuple[float, float]:
    """Peak amplitude of ``voltage`` at the lower and upper tone, in V."""
    spectrum = tone_spectrum(time, voltage, f1, f2, settle, window)
    return tuple(float(abs(spectrum.phasor[k])) for k in spectrum.tone_bins)


def im3_share_angle_deg(alone: ToneSpectrum, both: ToneSpectrum,
                        side: str) -> float:
    """Angle between one path's IM3 and what a second path adds to it.

    ``alone`` is the output with the first path only, ``both`` with both
    paths, on the same window and time origin. The second path's share is
    the phasor difference. 180 means exact opposition.
    """
    if side not in ("lower", "upper"):
        raise ValueError(f"side {side!r} must be 'lower' or 'upper'")
    if alone.im3_bins != both.im3_bins or len(alone.phasor) != len(both.phasor):
        raise ValueError("the two spectra do not share tones and window")
    k = both.im3_bins[0 if side == "lower" else 1]
    first = complex(alone.phasor[k])
    share = complex(both.phasor[k]) - first
    if not (abs(first) > 0.0 and abs(share) > 0.0):
        raise ValueError(f"{side} IM3 phasor is zero; no angle can be taken")
    return float(abs(np.degrees(np.angle(share / first))))


# ============================================================================
# Command line
# ============================================================================

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m laor.twotone",
        description="Two-tone IIP3 from an ngspice transient raw file.")
    parser.add_argument("raw",                                   help="ngspice raw file")
    parser.add_argument("--node",    required=True,              help="output vector, e.g. v(rfout)")
    parser.add_argument("--f1",      required=True, type=float,  help="tone 1, Hz")
    parser.add_argument("--f2",      required=True, type=float,  help="tone 2, Hz")
    parser.add_argument("--pin-dbm", required=True, type=float,  help="available input power per tone, dBm;"
                                                                      " SIGNOFF_PIN_DBM overrides it")
    parser.add_argument("--settle",  required=True, type=float,  help="time skipped before the window, s")
    parser.add_argument("--window",  required=True, type=float,  help="window, whole beat periods, s")
    parser.add_argument("--load",    default=50.0,  type=float,  help="load resistance, ohm")
    parser.add_argument("--prefix",  default="",                 help="names print as PREFIX_name")
    args = parser.parse_args(argv)

    # signoff sim --at pin_dbm=... sets the deck's parameter and this variable.
    if os.environ.get("SIGNOFF_PIN_DBM"):
        args.pin_dbm = float(os.environ["SIGNOFF_PIN_DBM"])

    try:
        time, output = transient_traces(args.raw, "time", args.node)
        result = measure_iip3(time, output, args.f1, args.f2, args.pin_dbm,
                              args.settle, args.window, args.load)
        figures = [("iip3_dbm",       result.iip3_dbm),
                   ("iip3_lower_dbm", result.iip3_lower_dbm),
                   ("iip3_upper_dbm", result.iip3_upper_dbm),
                   ("gain_db",        result.gain_db),
                   ("output_dbm",     result.output_dbm),
                   ("im3_dbc",        result.im3_dbc),
                   ("floor_dbc",      result.floor_dbc),
                   ("floor_margin_db", result.im3_dbc - result.floor_dbc)]
        for name, value in figures:
            if not math.isfinite(value):
                raise ValueError(f"{name} is not finite ({value})")
    except ValueError as error:
        # A raw file error names the file itself.
        where = "" if isinstance(error, RawFileError) else f"{args.raw}: "
        print(f"twotone: {where}{error}", file=sys.stderr)
        return 1

    prefix = f"{args.prefix}_" if args.prefix else ""
    for name, value in figures:
        print(f"{prefix}{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
