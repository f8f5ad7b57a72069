# ============================================================================
# decompose.py   the model's IM3 taken apart by its terms
# ============================================================================
"""The command bench ``decompose``. At one corner it fits the Verilog-A
model as the model bench does, then runs the model's two-tone once with
its card as fitted and once for each variant of the card in VARIANTS, each
a copy in the bench's run folder: the PMOS removed (ispec x 1e-9); the
NMOS terms a2, a3, a5, and a4 with a5, set to zero; the bias-dependent gate
capacitances and the PMOS's V_SD terms set to zero; and the PMOS and
cascode laws replaced by their own Taylor series about the bias (the
model's switches pmos_series and cascode_series, coefficients b and d) with
orders left out. Three runs on the series make a ladder: the cubic balance
alone (every second-order and fifth-order term out, the gate charge's
second-order term too), and the second-order and the fifth-order terms of
all devices taken out together. With the cascode linear, a2 and the PMOS
are taken out once more, for the NMOS a2 against the network alone and
for the balance without the cascode node's own distortion.

The IM3 phasor of a run is the complex amplitude at the output at
2 f1 - f2 or 2 f2 - f1, on the side where the whole model's IIP3 is worse.
A term's share is the IM3 of the run that holds it less that of the run
without it. Levels are in dB against the whole model's tone on that side
(dBc); shares also as their projection on the whole model's IM3 (percent,
signed, so that shares that cancel each other sum past 100). The PMOS
share is the whole model less the NMOS alone, and its angle to the NMOS
alone is 180 degrees in exact opposition. From the whole run it also
prints the tone, beat (f2 - f1) and second-harmonic voltages at G, PG, OUT
and the cascode node X, which meet the devices' second-order terms.

With --scaling it runs the whole model with the PMOS law's ispec scaled
from 0.25 to 2 instead, and prints each IIP3, the scale of best IIP3
(interpolated in the complex IM3 over the scales), the PMOS current that
it gives, and the scales that the cubic balance a3 = b3 c^3 and the first
order of the IM3 phasor in the PMOS (its null) predict.

    python3 -m laor.decompose [--scaling]    (under signoff, as a command bench)
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from laor.command import print_figures, run, signoff_inputs
from laor.model import (MODEL_STEP_S, PIN_DBM, SETTLE_S, TONES_HZ, WINDOW_S,
                        WRAPPER, Fit, fit_corner, inversion_law, kept_cells, model_card,
                        taylor, twotone)
from laor.traces import transient_traces
from laor.twotone import TwoToneResult, ToneSpectrum, tone_spectrum

__all__ = ["CardError", "Variant", "VARIANTS", "SCALES", "card_values", "edit_card",
           "variant_card", "Phasors", "phasors", "dbc", "angle_deg", "share_pct",
           "null_scale", "best_scale", "main"]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
ROOT          = Path.cwd()
REMOVED       = 1e-9              # ispec scale that stands for the PMOS removed
SCALES        = (0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0)
MIN_MARGIN_DB = 20.0              # IM3 above the numeric floor, every decomposition run
SCALE_GRID    = 2001

# Stage nodes as the two-tone bench names them around the model; X is the
# model instance's internal node, as ngspice names it.
NODES = {"g":   "v(xdut.g)",
         "pg":  "v(xdut.xamp.pg)",
         "out": "v(xdut.out)",
         "x":   "v(n.xdut.xamp.nstage#x)"}


class CardError(ValueError):
    """A model card edit that finds its parameter missing, doubled or
    already there."""


# ============================================================================
# Variants
# ============================================================================

@dataclass(frozen=True)
class Variant:
    name:      str                                   # run folder and figure names
    term:      str                                   # what it removes, in share names
    zeroed:    tuple[str, ...] = ()                  # card values set to zero
    scaled:    tuple[tuple[str, float], ...] = ()    # card values scaled
    pmos:      tuple[int, ...] | None = None         # PMOS law as these orders of its series
    cascode:   tuple[int, ...] | None = None         # cascode law likewise; None keeps the law
    reference: str = "whole"                         # the run this one is taken from


ALL           = (1, 2, 3, 4, 5)
GATE_CHARGE   = ("c_g1", "c_g2", "c_p1", "c_p2", "c_po1", "c_po2")
# the capacitances' first slopes give a charge of second order
GATE_SECOND   = ("c_g1", "c_p1", "c_po1")

VARIANTS = (
    Variant("whole",               ""),
    Variant("nmos",                "pmos",           scaled=(("ispec", REMOVED),)),
    Variant("without_a2",          "a2",             zeroed=("a2",)),
    Variant("without_a3",          "a3",             zeroed=("a3",)),
    Variant("without_fifth",       "fifth",          zeroed=("a4", "a5")),
    Variant("without_a5",          "a5",             zeroed=("a5",)),
    Variant("without_gate_caps",   "gate_caps",      zeroed=GATE_CHARGE),
    Variant("without_sd",          "sd",             zeroed=("sigma", "lambda")),
    Variant("series",              "series",         pmos=ALL, cascode=ALL),
    Variant("without_b2",          "b2",             pmos=(1, 3, 4, 5), cascode=ALL,
            reference="series"),
    Variant("without_b3",          "b3",             pmos=(1, 2, 4, 5), cascode=ALL,
            reference="series"),
    Variant("without_pmos_fifth",  "pmos_fifth",     pmos=(1, 2, 3), cascode=ALL,
            reference="series"),
    Variant("pmos_linear",         "pmos_nonlinear", pmos=(1,), cascode=ALL,
            reference="series"),
    Variant("without_d2",          "d2",             pmos=ALL, cascode=(1, 3, 4, 5),
            reference="series"),
    Variant("without_d3",          "d3",             pmos=ALL, cascode=(1, 2, 4, 5),
            reference="series"),
    Variant("cascode_linear",      "cascode_nonlinear", pmos=ALL, cascode=(1,),
            reference="series"),
    Variant("without_second",      "second",         zeroed=("a2",) + GATE_SECOND,
            pmos=(1, 3, 4, 5), cascode=(1, 3, 4, 5), reference="series"),
    Variant("without_all_fifth",   "all_fifth",      zeroed=("a4", "a5"),
            pmos=(1, 2, 3), cascode=(1, 2, 3), reference="series"),
    Variant("cubic_only",          "not_cubic",      zeroed=("a2", "a4", "a5") + GATE_SECOND,
            pmos=(1, 3), cascode=(1, 3), reference="series"),
    Variant("cubic_nmos",          "cubic_pmos",     zeroed=("a2", "a4", "a5") + GATE_SECOND,
            scaled=(("ispec", REMOVED),), pmos=(), cascode=(1, 3), reference="cubic_only"),
    Variant("linear_cascode_without_a2", "a2_network", zeroed=("a2",), pmos=ALL, cascode=(1,),
            reference="cascode_linear"),
    Variant("linear_cascode_nmos", "linear_cascode_pmos", scaled=(("ispec", REMOVED),),
            pmos=(), cascode=(1,), reference="cascode_linear"),
)


# ============================================================================
# Card edits
# ============================================================================

_CARD_HEAD = ".model laor_card laor_amp_model"
_CARD_LINE = re.compile(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$")


def card_values(card: str) -> dict[str, float]:
    """The values of a card as model_card writes it; each name once."""
    lines = card.strip().splitlines()
    if not lines or lines[0].strip() != _CARD_HEAD:
        raise CardError(f"card does not start with {_CARD_HEAD!r}")
    values: dict[str, float] = {}
    for line in lines[1:]:
        match = _CARD_LINE.match(line)
        if not match:
            raise CardError(f"not a card line: {line!r}")
        name, text = match.groups()
        if name in values:
            raise CardError(f"{name} twice in the card")
        try:
            values[name] = float(text)
        except ValueError:
            raise CardError(f"{name}: not a number: {text!r}") from None
    return values


def _card_line(name: str, value: float | int) -> str:
    text = f"{value:d}" if isinstance(value, int) else f"{value:.9e}"
    return f"+ {name:<8} = {text}"


def edit_card(card: str, values: dict[str, float] | None = None,
              scales: dict[str, float] | None = None,
              added: dict[str, float | int] | None = None) -> str:
    """The card with values set, values scaled and lines added. A set or
    scaled name must be in the card; an added one must not."""
    values, scales, added = values or {}, scales or {}, added or {}
    present = card_values(card)
    for name in [*values, *scales]:
        if name not in present:
            raise CardError(f"{name} is not in the card")
    for name in added:
        if name in present:
            raise CardError(f"{name} is in the card already")
    lines = [card.strip().splitlines()[0]]
    for name, value in present.items():
        if name in values:
            value = values[name]
        if name in scales:
            value = value * scales[name]
        lines.append(_card_line(name, value))
    lines += [_card_line(name, value) for name, value in added.items()]
    return "\n".join(lines) + "\n"


def variant_card(card: str, variant: Variant, pmos: list[float],
                 cascode: list[float]) -> str:
    """The card of one variant; pmos and cascode hold the series
    coefficients of the two laws, from order 0 to 5 at least."""
    added: dict[str, float | int] = {}
    for switch, letter, orders, series in (("pmos_series", "b", variant.pmos, pmos),
                                           ("cascode_series", "d", variant.cascode, cascode)):
        if orders is None:
            continue
        if len(series) <= max(ALL) or not set(orders) <= set(ALL):
            raise CardError(f"{switch}: orders {orders} of {len(series)} coefficients")
        added[switch] = 1
        for order in ALL:
            added[f"{letter}{order}"] = float(series[order]) if order in orders else 0.0
    return edit_card(card, {name: 0.0 for name in variant.zeroed}, dict(variant.scaled), added)


# ============================================================================
# Phasors
# ============================================================================

@dataclass(frozen=True)
class Phasors:
    """Output phasors of one run, lower and upper side, V peak."""
    tone: tuple[complex, complex]
    im3:  tuple[complex, complex]

    def side(self, side: str) -> tuple[complex, complex]:
        index = {"lower": 0, "upper": 1}[side]
        return self.tone[index], self.im3[index]


def phasors(spectrum: ToneSpectrum) -> Phasors:
    return Phasors(tuple(complex(spectrum.phasor[k]) for k in spectrum.tone_bins),
                   tuple(complex(spectrum.phasor[k]) for k in spectrum.im3_bins))


def dbc(value: complex, reference: complex) -> float:
    """|value| against |reference|, dB."""
    if reference == 0:
        raise ValueError("reference phasor is zero")
    if value == 0:
        raise ValueError("phasor is zero; no level in dB")
    return 20 * math.log10(abs(value) / abs(reference))


def angle_deg(first: complex, second: complex) -> float:
    """Angle between two phasors, 0 to 180 degrees."""
    if first == 0 or second == 0:
        raise ValueError("phasor is zero; no angle can be taken")
    return abs(math.degrees(np.angle(second / first)))


def share_pct(part: complex, whole: complex) -> float:
    """Projection of part on whole, percent of whole."""
    if whole == 0:
        raise ValueError("whole phasor is zero")
    return 100 * (part * whole.conjugate()).real / abs(whole) ** 2


def null_scale(alone: complex, whole: complex) -> float:
    """Scale s of the second path at which |alone + s (whole - alone)| is
    least, when its share grows in proportion to s."""
    share = whole - alone
    if share == 0:
        raise ValueError("the second path adds nothing; no null")
    return -(alone * share.conjugate()).real / abs(share) ** 2


def best_scale(scales, lower, upper, pin_dbm: float,
               degree: int = 3) -> tuple[float, float, float]:
    """The scale of best IIP3 between the first and last scale, from each
    side's complex IM3 over tone ratio fitted as a polynomial in the scale;
    returns the scale, its IIP3 and the fit's largest IIP3 error at the
    given scales (dB)."""
    scales = np.asarray(scales, dtype=float)
    if len(scales) < degree + 2:
        raise ValueError(f"{len(scales)} scales, at least {degree + 2} needed")
    grid = np.linspace(scales.min(), scales.max(), SCALE_GRID)
    worst_grid = np.full(len(grid), np.inf)
    error = 0.0
    for ratios in (np.asarray(lower, dtype=complex), np.asarray(upper, dtype=complex)):
        if np.any(ratios == 0):
            raise ValueError("an IM3 ratio is zero")
        real = np.polynomial.polynomial.polyfit(scales, ratios.real, degree)
        imag = np.polynomial.polynomial.polyfit(scales, ratios.imag, degree)
        fitted = lambda s: (np.polynomial.polynomial.polyval(s, real)
                            + 1j * np.polynomial.polynomial.polyval(s, imag))
        given = pin_dbm - 10 * np.log10(np.abs(ratios))
        error = max(error, float(np.max(np.abs(pin_dbm - 10 * np.log10(np.abs(fitted(scales)))
                                               - given))))
        worst_grid = np.minimum(worst_grid, pin_dbm - 10 * np.log10(np.abs(fitted(grid))))
    best = int(np.argmax(worst_grid))
    return float(grid[best]), float(worst_grid[best]), error


# ============================================================================
# Runs
# ============================================================================

@dataclass(frozen=True)
class Outcome:
    result:   TwoToneResult
    phasors:  Phasors
    spectrum: ToneSpectrum


def run_card(folder: Path, header: str, card: str, osdi: Path,
             probes: tuple[str, ...] = ()) -> Outcome:
    """The model's two-tone with one card, as the model bench runs it."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "laor_card.spice").write_text(card)
    cells   = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    wrapped = (ROOT / WRAPPER).read_text() + ".include laor_card.spice\n" + kept_cells(cells)
    result  = twotone(folder, header, wrapped, [osdi], PIN_DBM, TONES_HZ, SETTLE_S, WINDOW_S,
                      MODEL_STEP_S, probes)
    time, output = transient_traces(folder / "twotone.raw", "time", "v(rfout)")
    spectrum = tone_spectrum(time, output, *TONES_HZ, SETTLE_S, WINDOW_S)
    return Outcome(result, phasors(spectrum), spectrum)


def node_figures(folder: Path, side: str) -> list[tuple[str, float]]:
    """Tone, beat and second-harmonic voltages of the whole run at G, PG,
    OUT and X, and of the PMOS V_SG, mV peak."""
    traces = transient_traces(folder / "twotone.raw", "time", *NODES.values())
    time, waves = traces[0], dict(zip(NODES, traces[1:]))
    waves["sg"] = waves["out"] - waves["pg"]
    figures = []
    for name, wave in waves.items():
        spectrum = tone_spectrum(time, wave, *TONES_HZ, SETTLE_S, WINDOW_S)
        low, high = spectrum.tone_bins
        tone = low if side == "lower" else high
        beat, second = high - low, 2 * tone
        figures += [(f"{name}_tone_mv",   1e3 * abs(spectrum.phasor[tone])),
                    (f"{name}_beat_mv",   1e3 * abs(spectrum.phasor[beat])),
                    (f"{name}_second_mv", 1e3 * abs(spectrum.phasor[second]))]
    return figures


def cubic_terms(fit: Fit, drive: float) -> list[tuple[str, float]]:
    """The polynomial terms that the balance weighs, and the device currents."""
    a1, a2, a3 = fit.nmos[1], fit.nmos[2], fit.nmos[3]
    b1, b2, b3 = fit.pmos_taylor[1], fit.pmos_taylor[2], fit.pmos_taylor[3]
    return [("a1", a1), ("a2", a2), ("a3", a3), ("a3_over_a1", a3 / a1),
            ("b1", b1), ("b2", b2), ("b3", b3), ("b3_over_b1", b3 / b1),
            ("pmos_drive", drive), ("cubic_ratio", a3 / (b3 * drive ** 3)),
            ("nmos_current_ma", 1e3 * fit.operating["in0"]),
            ("pmos_current_ua", 1e6 * pmos_current(fit))]


def thermal_voltage(fit: Fit) -> float:
    return 1.380649e-23 * (fit.temperature + 273.15) / 1.602176634e-19


def pmos_current(fit: Fit) -> float:
    """The PMOS law's current at the operating point, A."""
    vsg0 = fit.operating["vout0"] - fit.operating["vpg0"]
    p = fit.pmos
    return float(inversion_law(vsg0, p["ispec"], p["vt"], p["slope"], p["theta"],
                               thermal_voltage(fit)))


def cascode_series(fit: Fit) -> list[float]:
    """d0..d5 of the cascode law in vx0 - V(X), about the operating point."""
    c, ut = fit.cascode, thermal_voltage(fit)
    law = lambda u: inversion_law(u, c["ispec"], c["vt"], c["slope"], c["theta"], ut)
    return [float(value) for value in
            taylor(law, fit.operating["vc0"] - fit.operating["vx0"])]


def decomposition(folder: Path, header: str, fit: Fit, osdi: Path,
                  drive: float) -> tuple[list[tuple[str, float]], dict]:
    card    = model_card(fit)
    cascode = cascode_series(fit)
    runs: dict[str, Outcome] = {}
    for variant in VARIANTS:
        probes = tuple(NODES.values()) if variant.name == "whole" else ()
        edited = variant_card(card, variant, fit.pmos_taylor, cascode)
        runs[variant.name] = run_card(folder / variant.name, header, edited, osdi, probes)
        margin = runs[variant.name].result.im3_dbc - runs[variant.name].result.floor_dbc
        if margin < MIN_MARGIN_DB:
            raise RuntimeError(f"{variant.name}: numeric floor within {margin:.1f} dB of the IM3")

    whole = runs["whole"]
    side  = whole.result.worse_side
    tone, total = whole.phasors.side(side)
    im3  = {name: outcome.phasors.side(side)[1] for name, outcome in runs.items()}
    nmos = im3["nmos"]
    pmos = total - nmos
    cubic_nmos = im3["cubic_nmos"]
    cubic_pmos = im3["cubic_only"] - cubic_nmos
    # the ladder: cubic balance, plus the second-order and fifth-order shares
    second = im3["series"] - im3["without_second"]
    fifth  = im3["series"] - im3["without_all_fifth"]
    rest   = im3["series"] - im3["cubic_only"] - second - fifth
    linear_nmos = im3["linear_cascode_nmos"]
    linear_pmos = im3["cascode_linear"] - linear_nmos

    figures = [("iip3_whole_dbm",        whole.result.iip3_dbm),
               ("iip3_nmos_dbm",         runs["nmos"].result.iip3_dbm),
               ("iip3_gain_db",          whole.result.iip3_dbm - runs["nmos"].result.iip3_dbm),
               ("im3_whole_dbc",         dbc(total, tone)),
               ("im3_nmos_dbc",          dbc(nmos, tone)),
               ("im3_pmos_dbc",          dbc(pmos, tone)),
               ("im3_angle_deg",         angle_deg(nmos, pmos)),
               ("im3_cubic_dbc",         dbc(im3["cubic_only"], tone)),
               ("im3_cubic_nmos_dbc",    dbc(cubic_nmos, tone)),
               ("im3_cubic_pmos_dbc",    dbc(cubic_pmos, tone)),
               ("cubic_angle_deg",       angle_deg(cubic_nmos, cubic_pmos)),
               ("cubic_share_pct",       share_pct(im3["cubic_only"], total)),
               ("im3_second_dbc",        dbc(second, tone)),
               ("second_share_pct",      share_pct(second, total)),
               ("im3_all_fifth_dbc",     dbc(fifth, tone)),
               ("all_fifth_share_pct",   share_pct(fifth, total)),
               ("crossed_share_pct",     share_pct(rest, total)),
               ("im3_linear_cascode_dbc",      dbc(im3["cascode_linear"], tone)),
               ("im3_linear_cascode_nmos_dbc", dbc(linear_nmos, tone)),
               ("im3_linear_cascode_pmos_dbc", dbc(linear_pmos, tone)),
               ("linear_cascode_angle_deg",    angle_deg(linear_nmos, linear_pmos)),
               ("series_error_pct",      100 * abs(im3["series"] - total) / abs(total))]
    shares: dict[str, dict] = {}
    for variant in VARIANTS[1:]:
        part = im3[variant.reference] - im3[variant.name]
        shares[variant.term] = {"im3_without": im3[variant.name], "share": part}
        figures += [(f"im3_{variant.name}_dbc",   dbc(im3[variant.name], tone)),
                    (f"{variant.term}_share_pct", share_pct(part, total)),
                    (f"iip3_{variant.name}_dbm",  runs[variant.name].result.iip3_dbm)]
    figures += node_figures(folder / "whole", side)
    figures += cubic_terms(fit, drive)
    figures.append(("min_floor_margin_db",
                    min(o.result.im3_dbc - o.result.floor_dbc for o in runs.values())))

    record = {"corner": fit.corner, "side": side, "tone": _pair(tone),
              "runs": {name: {"im3": _pair(im3[name]),
                              "iip3_dbm": outcome.result.iip3_dbm,
                              "gain_db": outcome.result.gain_db}
                       for name, outcome in runs.items()},
              "shares": {term: {key: _pair(value) for key, value in entry.items()}
                         for term, entry in shares.items()},
              "cascode_series": cascode, "pmos_series": list(fit.pmos_taylor)}
    return figures, record


def scaling(folder: Path, header: str, fit: Fit, osdi: Path,
            drive: float) -> tuple[list[tuple[str, float]], dict]:
    card = model_card(fit)
    runs: dict[float, Outcome] = {}
    for scale in (REMOVED, *SCALES):
        name = "nmos" if scale == REMOVED else f"ispec_{round(100 * scale)}pct"
        runs[scale] = run_card(folder / name, header, edit_card(card, scales={"ispec": scale}),
                               osdi)
    whole = runs[1.0]
    side  = whole.result.worse_side
    ratio = lambda outcome, which: outcome.phasors.side(which)[1] / outcome.phasors.side(which)[0]
    scales = [0.0 if scale == REMOVED else scale for scale in runs]
    best, best_iip3, error = best_scale(scales, [ratio(o, "lower") for o in runs.values()],
                                        [ratio(o, "upper") for o in runs.values()], PIN_DBM)
    current = pmos_current(fit)
    cubic   = dict(cubic_terms(fit, drive))
    null    = null_scale(ratio(runs[REMOVED], side), ratio(whole, side))
    figures = [(f"iip3_ispec_{round(100 * scale)}pct_dbm", runs[scale].result.iip3_dbm)
               for scale in SCALES]
    figures += [("iip3_nmos_dbm",         runs[REMOVED].result.iip3_dbm),
                ("best_scale",            best),
                ("best_iip3_dbm",         best_iip3),
                ("best_fit_error_db",     error),
                ("best_pmos_current_ua",  1e6 * best * current),
                ("null_scale",            null),
                ("cubic_scale",           cubic["cubic_ratio"]),
                ("best_over_cubic",       best / cubic["cubic_ratio"]),
                ("cubic_pmos_current_ua", 1e6 * cubic["cubic_ratio"] * current)]
    figures += list(cubic.items())
    figures.append(("min_floor_margin_db",
                    min(o.result.im3_dbc - o.result.floor_dbc for o in runs.values())))
    record = {"corner": fit.corner, "side": side,
              "points": [{"scale": scale, "iip3_dbm": outcome.result.iip3_dbm,
                          "lower": _pair(ratio(outcome, "lower")),
                          "upper": _pair(ratio(outcome, "upper"))}
                         for scale, outcome in zip(scales, runs.values())]}
    return figures, record


def unique(figures: list[tuple[str, float]]) -> list[tuple[str, float]]:
    """Figures with each name once; a name given twice must agree."""
    seen: dict[str, float] = {}
    for name, value in figures:
        if name in seen and seen[name] != value:
            raise ValueError(f"{name} given twice: {seen[name]} and {value}")
        seen.setdefault(name, value)
    return list(seen.items())


def _pair(value: complex) -> list[float]:
    return [value.real, value.imag]


# ============================================================================
# Bench
# ============================================================================

def main() -> int:
    parser = argparse.ArgumentParser(prog="python3 -m laor.decompose")
    parser.add_argument("--scaling", action="store_true",
                        help="scale the PMOS law's ispec from 0.25 to 2 instead")
    args = parser.parse_args()
    run_folder, header, cells = signoff_inputs()
    fit, osdi, cubic = fit_corner(run_folder, header, cells)
    work = scaling if args.scaling else decomposition
    figures, record = work(run_folder, header, fit, osdi, cubic["c"])
    name = "scaling.json" if args.scaling else "decomposition.json"
    (run_folder / name).write_text(json.dumps(record, indent=2) + "\n")
    print_figures(unique(figures))
    return 0


if __name__ == "__main__":
    run(main, "decompose")
