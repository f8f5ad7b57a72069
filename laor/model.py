# ============================================================================
# model.py   Verilog-A model of laor: fit, compile, compare
# ============================================================================
"""The command bench ``model``. At one corner it runs bench/model_blocks.sp
on laor_amp and laor_bias (operating point; DC transfer sweeps of the core
NMOS, with its cascode node probed, and of the PMOS at three V(OUT), the
other ports held; the four-port admittance of G, PG, OUT and the cascode
node at 915 MHz, also at nine gate-bias offsets; the short-circuit output
noise), fits model/laor.va's parameters from those runs alone, compiles it
with OpenVAF, runs the two-tone bench on the model and on the transistors,
and prints both intercepts and their difference. Exits non-zero when any
step fails.

    python3 -m laor.model [--model-only]     (under signoff, as a command bench)
"""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from laor.command import bench_body, ngspice, print_figures, run, signoff_inputs
from laor.ds_benefit import add_probes
from laor.netlist import NetlistError
from laor.traces import transient_traces
from laor.twotone import TwoToneResult, measure_iip3

__all__ = ["SweepError", "Fit", "read_operating_point", "read_sweep", "fit_polynomial",
           "fit_pmos_law", "pmos_law", "taylor", "network_elements", "fit_stage",
           "replica_source_node",
           "model_card", "retune_twotone", "compile_model", "model_twotone",
           "transistor_twotone", "main"]

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------
ROOT          = Path.cwd()
BLOCKS_BENCH  = Path("bench/model_blocks.sp")
GAIN_BENCH    = Path("bench/model_gain.sp")
TWOTONE_BENCH = Path("bench/twotone.sp")
SOURCE        = Path("model/laor.va")
WRAPPER       = Path("model/laor_model.spice")
STAGE_CHOKE   = Path("design/laor.spice")
# Cells of the stage that the model does not stand for: the drawn matching
# capacitors run as the transistors' two-tone has them.
KEPT_CELLS    = ("laor_match",)

FREQUENCY     = 915e6
TONES_HZ      = (910e6, 920e6)
PIN_DBM       = -30.0
SETTLE_S      = 200e-9
WINDOW_S      = 200e-9
STEP_S        = 5e-12
# The model's own two-tone takes 0.5 ps steps: ngspice bounds them by the
# maximum step alone there, and its IIP3 at tt moved from -0.58 dBm (5 ps)
# to -1.12 (2 ps), -0.92 (1 ps), -0.82 (0.5 ps) and -0.77 dBm (0.25 ps).
MODEL_STEP_S  = 0.5e-12
MINUTES       = 20

# Fit windows about the operating point. With two -30 dBm tones the gate
# swings about 40 mV peak and the PMOS V_SG about 80 mV (the gain and drive
# of bench/model_gain.sp); the fit is never taken from the compared two-tone.
WINDOW_NMOS_V = 0.12
WINDOW_PMOS_V = 0.12
MIN_POINTS    = 25

BOLTZMANN     = 1.380649e-23
CHARGE        = 1.602176634e-19


class SweepError(ValueError):
    """A block run's output that is missing, short or garbled."""


# ============================================================================
# Reading the block runs
# ============================================================================

OPERATING_POINT = ("vg0", "vpg0", "vout0", "vc0", "vx0", "iout0", "ig0", "ipg0")


def read_operating_point(path: Path) -> dict[str, float]:
    """The values that bench/model_blocks.sp writes to op.txt."""
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    words = path.read_text().split()
    if len(words) != len(OPERATING_POINT):
        raise SweepError(f"{path}: {len(words)} values, expected {len(OPERATING_POINT)}")
    try:
        values = [float(word) for word in words]
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if not all(math.isfinite(value) for value in values):
        raise SweepError(f"{path}: a value is not finite")
    return dict(zip(OPERATING_POINT, values))


def read_sweep(path: Path, start: float, stop: float, step: float,
               vectors: int = 1) -> tuple[np.ndarray, np.ndarray]:
    """A wrdata file of real vectors against their sweep (each vector's
    columns are the sweep and the value), which must run from start to stop
    in steps of step, every point present. Returns the sweep and an array
    of one column a vector."""
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * vectors:
            raise SweepError(f"{path}:{number}: {len(words)} columns, expected {2 * vectors}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    # ngspice may stop one point short of or past the end by rounding
    expected = abs(stop - start) / step + 1
    if not expected - 1.5 < len(rows) < expected + 1.5:
        raise SweepError(f"{path}: {len(rows)} points, expected {expected:.0f} "
                         f"from {start:.4f} to {stop:.4f} V")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SweepError(f"{path}: a value is not finite")
    if np.any(data[:, 0::2] != data[:, [0]]):
        raise SweepError(f"{path}: the vectors' sweep columns disagree")
    sweep = data[:, 0]
    if abs(sweep[0] - start) > step / 2 or abs(sweep[-1] - stop) > 1.01 * step:
        raise SweepError(f"{path}: sweep runs {sweep[0]:.4f} to {sweep[-1]:.4f} V, "
                         f"expected {start:.4f} to {stop:.4f} V")
    if np.any(np.abs(np.abs(np.diff(sweep)) - step) > step / 100):
        raise SweepError(f"{path}: uneven sweep steps")
    return sweep, data[:, 1::2]


def read_two_sided(folder: Path, name: str, centre: float, span: float, step: float,
                   vectors: int = 1, span_up: float | None = None) -> tuple[np.ndarray, np.ndarray]:
    """The two halves of a sweep that runs outward from centre, span below
    it and span_up (span unless given) above, joined in ascending order."""
    span_up = span if span_up is None else span_up
    low  = read_sweep(folder / f"{name}_low.txt",  centre, centre - span, step, vectors)
    high = read_sweep(folder / f"{name}_high.txt", centre, centre + span_up, step, vectors)
    if np.any(np.abs(low[1][0] - high[1][0]) > 1e-9 + 1e-6 * np.abs(high[1][0])):
        raise SweepError(f"{folder}/{name}: the two halves disagree at the operating point")
    x = np.concatenate([low[0][::-1], high[0][1:]])
    y = np.concatenate([low[1][::-1], high[1][1:]])
    return x, y


PORTS = ("g", "p", "o", "x")        # G, PG, OUT, cascode node


def read_admittance(folder: Path) -> np.ndarray:
    """4x4 admittance (G, PG, OUT, cascode node), current into the stage
    per volt; column j comes from the run with port j driven."""
    size   = len(PORTS)
    matrix = np.zeros((size, size), dtype=complex)
    for column, port in enumerate(PORTS):
        path = folder / f"y_from_{port}.txt"
        if not path.is_file():
            raise SweepError(f"{path}: missing")
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if len(lines) != 1 or len(lines[0]) != 3 * size:
            raise SweepError(f"{path}: expected one line of {3 * size} columns")
        try:
            values = [float(word) for word in lines[0]]
        except ValueError:
            raise SweepError(f"{path}: not a number") from None
        for row in range(size):
            frequency, real, imaginary = values[3 * row:3 * row + 3]
            if abs(frequency - FREQUENCY) > 1:
                raise SweepError(f"{path}: frequency {frequency:g} Hz, expected {FREQUENCY:g}")
            matrix[row, column] = complex(real, imaginary)
    return matrix


def read_bias_table(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """Offsets and the admittances of the three ports (G, PG, OUT) to the
    driven one, one line an offset, as bench/model_blocks.sp echoes them."""
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 7:
            raise SweepError(f"{path}:{number}: {len(words)} columns, expected 7")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SweepError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if len(rows) < 5 or not np.all(np.isfinite(data)) or not np.any(data[:, 0] == 0):
        raise SweepError(f"{path}: expected at least five finite offsets about 0")
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def bias_slopes(offset: np.ndarray, capacitance: np.ndarray) -> tuple[float, float]:
    """c1 and c2 of C(u) - C(0) = c1 u + c2 u^2."""
    change = capacitance - capacitance[offset == 0][0]
    basis  = np.vstack([offset, offset ** 2]).T
    (c1, c2), *_ = np.linalg.lstsq(basis, change, rcond=None)
    return float(c1), float(c2)


def read_value(path: Path) -> float:
    if not path.is_file():
        raise SweepError(f"{path}: missing")
    words = path.read_text().split()
    if len(words) != 1:
        raise SweepError(f"{path}: expected one value")
    try:
        value = float(words[0])
    except ValueError:
        raise SweepError(f"{path}: not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{path}: not finite")
    return value


def deck_parameter(deck: Path, name: str) -> float:
    match = re.search(rf"^\.csparam\s+{name}\s*=\s*(\S+)", deck.read_text(), re.MULTILINE)
    if not match:
        raise SweepError(f"{deck}: no .csparam {name}")
    text  = match.group(1)
    scale = {"m": 1e-3, "u": 1e-6}.get(text[-1].lower(), 1.0)
    return float(text[:-1] if scale != 1.0 else text) * scale


# ============================================================================
# Fitting
# ============================================================================

def fit_polynomial(v: np.ndarray, current: np.ndarray, window: float,
                   order: int = 5) -> np.ndarray:
    """Least-squares coefficients c0..c_order of current against v, over
    |v| <= window."""
    inside = np.abs(v) <= window + 1e-12
    if np.count_nonzero(inside) < max(MIN_POINTS, order + 1):
        raise SweepError(f"{np.count_nonzero(inside)} sweep points inside "
                         f"+-{window} V, too few to fit")
    basis = np.vander(v[inside], order + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    return coefficients


def inversion_law(u, ispec: float, vt: float, slope: float, theta: float, ut: float):
    """Interpolated weak-to-strong inversion current in a gate drive u, as
    model/laor.va has it."""
    f = np.logaddexp(0.0, (np.asarray(u) - vt) / (2 * slope * ut))
    return ispec * f * f / (1 + theta * f)


def pmos_law(v_sg, dv_sd, ispec: float, vt: float, slope: float, theta: float,
             sigma: float, lam: float, ut: float):
    """The PMOS: the inversion law with DIBL and channel-length modulation
    about the operating V_SD."""
    return inversion_law(np.asarray(v_sg) + sigma * dv_sd, ispec, vt, slope, theta, ut) \
        * (1 + lam * dv_sd)


LAW_PARAMETERS  = ("ispec", "vt", "slope", "theta")
PMOS_PARAMETERS = LAW_PARAMETERS + ("sigma", "lambda")


def _fit_relative(function, start, lower, upper, scale) -> tuple[np.ndarray, float]:
    result = least_squares(function, start, bounds=(lower, upper), x_scale=scale,
                           xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise SweepError(f"law fit did not converge: {result.message}")
    return result.x, float(np.sqrt(np.mean(result.fun ** 2)))


def fit_cascode_law(drive: np.ndarray, current: np.ndarray, ut: float) -> dict[str, float]:
    """The cascode's inversion law, fitted in relative error to its current
    against its gate drive."""
    if len(drive) < MIN_POINTS or np.any(current <= 0):
        raise SweepError("cascode current not positive, or too few points, in the fit window")
    values, error = _fit_relative(
        lambda p: inversion_law(drive, *p, ut) / current - 1,
        [1e-2, float(np.median(drive)), 1.3, 0.5], [1e-9, -1.0, 0.5, 0.0], [10.0, 2.0, 5.0, 20.0],
        [1e-2, 0.1, 0.1, 0.1])
    fit = dict(zip(LAW_PARAMETERS, (float(value) for value in values)))
    fit["rms_error"] = error
    return fit


def fit_pmos_law(curves: list[tuple[np.ndarray, float, np.ndarray]], vsg0: float,
                 window: float, ut: float) -> dict[str, float]:
    """The PMOS law's parameters, fitted in relative error to curves of
    (V_SG, V_SD - V_SD0, current) over |v_sg - vsg0| <= window."""
    x, z, y = [], [], []
    for v_sg, dv_sd, current in curves:
        inside = np.abs(v_sg - vsg0) <= window + 1e-12
        if np.count_nonzero(inside) < MIN_POINTS:
            raise SweepError(f"{np.count_nonzero(inside)} PMOS sweep points inside the window")
        x.append(v_sg[inside]); z.append(np.full(np.count_nonzero(inside), dv_sd))
        y.append(current[inside])
    x, z, y = np.concatenate(x), np.concatenate(z), np.concatenate(y)
    if np.any(y <= 0):
        raise SweepError("PMOS current not positive inside the fit window")
    values, error = _fit_relative(
        lambda p: pmos_law(x, z, *p, ut) / y - 1,
        [1e-3, vsg0, 1.3, 0.5, 0.0, 0.0], [1e-9, -1.0, 0.5, 0.0, -1.0, -5.0],
        [1.0, 2.0, 5.0, 20.0, 1.0, 5.0], [1e-3, 0.1, 0.1, 0.1, 0.01, 0.1])
    fit = dict(zip(PMOS_PARAMETERS, (float(value) for value in values)))
    fit["rms_error"] = error
    return fit


def taylor(function, x0: float, span: float = 0.02, order: int = 5) -> np.ndarray:
    """Taylor coefficients of a smooth function at x0, from a dense
    polynomial fit over x0 +- span."""
    x = np.linspace(-span, span, 81)
    return np.polynomial.polynomial.polyfit(x, function(x0 + x), order)


def network_elements(y: np.ndarray) -> dict[str, float]:
    """Split the four-port admittance (G, PG, OUT, cascode node X) into the
    devices' transconductances and a reciprocal passive network.

    The gates' rows carry no transconductance. The NMOS sinks from X under
    G, the cascode carries current from OUT to X under X, the PMOS from OUT
    under PG and OUT: their non-reciprocal parts are taken out, the rest of
    each pair made reciprocal with the gate's or X's row. The gates carry no
    DC current, so the real parts of their couplings at 915 MHz are kept
    apart (g_...) and only those to VSS and between OUT and X are used."""
    omega = 2 * math.pi * FREQUENCY
    g, p, o, x = range(4)
    gm_n = y[x, g] - y[g, x]
    gm_c = y[x, o] - y[o, x]
    gm_p = -(y[o, p] - y[p, o])
    passive = y.copy()
    passive[x, g] = y[g, x]
    passive[o, g] = y[g, o]
    passive[o, p] = y[p, o]
    passive[x, p] = y[p, x]
    passive[o, x] = y[x, o]
    passive[x, x] = y[x, x] - gm_c
    passive[o, o] = y[o, o] - gm_p
    passive[p, g] = passive[g, p] = (y[g, p] + y[p, g]) / 2

    elements = {}
    names = {g: "g", p: "p", o: "o", x: "x"}
    for row in range(4):
        total = passive[row].sum()
        elements[f"c_{names[row]}"] = total.imag / omega
        elements[f"g_{names[row]}"] = total.real
    for first, second in ((g, p), (g, o), (g, x), (p, o), (p, x), (o, x)):
        value = -passive[first, second]
        key   = names[first] + names[second]
        elements[f"c_{key}"] = value.imag / omega
        elements[f"g_{key}"] = value.real
    for name in ("g_g", "g_p"):
        if elements[name] < 0:
            raise SweepError(f"{name} = {elements[name]:.3g} S: a noisy bias feed can't be negative")
    for name, value in (("gm_n", gm_n), ("gm_c", gm_c), ("gm_p", gm_p)):
        elements[f"{name}_real"], elements[f"{name}_imag"] = value.real, value.imag
    elements["output_transfer"] = abs(y[o, x] / y[x, x])
    return elements


@dataclass
class Fit:
    corner:        str
    temperature:   float
    operating:     dict
    nmos:          list           # a0..a5 of the NMOS current about vg0, A/V^k
    cascode:       dict
    pmos:          dict
    pmos_taylor:   list           # b0..b5 in v_sg, A/V^k
    network:       dict
    en:            float          # V/sqrt(Hz) at the NMOS input
    output_noise:  float          # A/sqrt(Hz), OUT shorted


# Couplings of the gates whose real parts are dropped (see network_elements)
GATE_CONDUCTANCES = ("g_gp", "g_go", "g_gx", "g_po", "g_px")


def fit_stage(folder: Path, corner: str, temperature: float,
              cascode_window: float = WINDOW_NMOS_V) -> Fit:
    """Every model parameter from the block runs in folder. The cascode law
    is fitted over the NMOS polynomial's window unless told otherwise."""
    operating = read_operating_point(folder / "op.txt")
    span_g = deck_parameter(ROOT / BLOCKS_BENCH, "span_g")
    span_g_up = deck_parameter(ROOT / BLOCKS_BENCH, "span_g_up")
    span_p = deck_parameter(ROOT / BLOCKS_BENCH, "span_p")
    span_o = deck_parameter(ROOT / BLOCKS_BENCH, "span_o")
    step   = deck_parameter(ROOT / BLOCKS_BENCH, "step")
    vg0, vpg0, vout0 = operating["vg0"], operating["vpg0"], operating["vout0"]
    vx0, vc0 = operating["vx0"], operating["vc0"]
    ut = BOLTZMANN * (temperature + 273.15) / CHARGE

    y       = read_admittance(folder)
    network = network_elements(y)
    for name in GATE_CONDUCTANCES:
        network[name] = 0.0

    # NMOS and cascode. The NMOS is off at the sweep's low end, where the
    # rest of the current into OUT (PMOS, damping resistor) is left. The
    # cascode carries that branch current plus what its own output
    # conductance takes back; the NMOS sinks it less what X's conductance
    # to VSS takes, so that the model's DC transfer is the swept one.
    gate, swept = read_two_sided(folder, "nmos", vg0, span_g, step, vectors=2,
                                 span_up=span_g_up)
    current, node = swept[:, 0], swept[:, 1]
    branch  = current - current[0]
    at_op   = int(np.argmin(np.abs(gate - vg0)))
    if branch[0] > 0.02 * branch[at_op]:
        raise SweepError("the NMOS is not off at the low end of its sweep")
    operating["in0"] = float(branch[at_op])
    rise    = node - vx0
    inside  = np.abs(gate - vg0) <= cascode_window + 1e-12
    cascode = fit_cascode_law(vc0 - node[inside], branch[inside] + network["g_ox"] * rise[inside], ut)
    nmos    = fit_polynomial(gate - vg0, branch - network["g_x"] * rise, WINDOW_NMOS_V)

    # PMOS: off at each sweep's low end of V_SG, where the rest of the
    # current into OUT is left
    curves = []
    for index, offset in ((1, -span_o), (2, 0.0), (3, span_o)):
        pgate, swept = read_two_sided(folder, f"pmos_{index}", vpg0, span_p, step)
        v_sg = vout0 + offset - pgate
        if v_sg.min() > 0:
            raise SweepError(f"pmos_{index}: V_SG never reaches 0, the PMOS is never off")
        curves.append((v_sg, offset, swept[:, 0] - swept[np.argmin(v_sg), 0]))
    vsg0 = vout0 - vpg0
    pmos = fit_pmos_law(curves, vsg0, WINDOW_PMOS_V, ut)
    law  = lambda v, dv=0.0: pmos_law(v, dv, *(pmos[name] for name in PMOS_PARAMETERS), ut)
    pmos_taylor = taylor(law, vsg0)
    # The law's own output conductance comes out of the passive network.
    h = 1e-3
    pmos["g_sd"] = float((law(vsg0, h) - law(vsg0, -h)) / (2 * h))
    network["g_o"] -= pmos["g_sd"]

    # Gate capacitances against bias. The NMOS gate's change goes to its
    # capacitance to VSS; the PMOS gate's splits between its source (the
    # PG current when OUT is driven) and VSS (the rest of PG's own).
    omega = 2 * math.pi * FREQUENCY
    offset, driven = read_bias_table(folder / "bias_g_g.txt")
    network["c_g1"], network["c_g2"] = bias_slopes(offset, driven[:, 0].imag / omega)
    offset, driven = read_bias_table(folder / "bias_p_p.txt")
    offset_out, out_driven = read_bias_table(folder / "bias_p_o.txt")
    if not np.array_equal(offset, offset_out):
        raise SweepError("the PG bias tables have different offsets")
    source = -out_driven[:, 1].imag / omega
    whole  = driven[:, 1].imag / omega
    network["c_po1"], network["c_po2"] = bias_slopes(offset, source)
    network["c_p1"],  network["c_p2"]  = bias_slopes(offset, whole - source)

    noise = read_value(folder / "noise.txt")
    en    = noise / (abs(nmos[1]) * network["output_transfer"])
    return Fit(corner, temperature, operating, [float(c) for c in nmos], cascode, pmos,
               [float(c) for c in pmos_taylor], network, en, noise)


CARD_NETWORK = ("c_g", "g_g", "c_p", "g_p", "c_o", "g_o", "c_x", "g_x",
                "c_gp", "c_go", "c_gx", "c_po", "c_px", "c_ox", "g_ox",
                "c_g1", "c_g2", "c_p1", "c_p2", "c_po1", "c_po2")


def model_card(fit: Fit) -> str:
    """The .model line of laor_card for model/laor_model.spice."""
    op = fit.operating
    values  = [(name, op[name]) for name in ("vg0", "vpg0", "vout0", "vx0", "vc0", "iout0", "in0")]
    values += [(f"a{k}", fit.nmos[k]) for k in range(1, 6)] + [("v_span", WINDOW_NMOS_V)]
    values += [(f"{name}_c", fit.cascode[name]) for name in LAW_PARAMETERS]
    values += [(name, fit.pmos[name]) for name in PMOS_PARAMETERS]
    values += [(name, fit.network[name]) for name in CARD_NETWORK]
    values += [("en", fit.en)]
    lines = [".model laor_card laor_amp_model"]
    lines += [f"+ {name:<8} = {value:.9e}" for name, value in values]
    return "\n".join(lines) + "\n"


def cubic_figures(fit: Fit, gain: float, drive: float) -> dict[str, float]:
    """A, c, the NMOS and PMOS first and third coefficients and the ratio
    a3 / (b3 c^3) that the cancellation wants near 1."""
    a1, a3 = fit.nmos[1], fit.nmos[3]
    b1, b3 = fit.pmos_taylor[1], fit.pmos_taylor[3]
    return {"A": gain, "c": drive, "a1": a1, "a3": a3, "b1": b1, "b3": b3,
            "ratio": a3 / (b3 * drive ** 3)}


# ============================================================================
# Simulating
# ============================================================================

def choke_resistance() -> float:
    match = re.search(r"^rchoke\s+\S+\s+\S+\s+([0-9.eE+-]+)\s", (ROOT / STAGE_CHOKE).read_text(),
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NetlistError(f"{STAGE_CHOKE}: no rchoke line")
    return float(match.group(1))


def compile_model(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "laor.osdi"
    done = subprocess.run(["openvaf", str(ROOT / SOURCE), "-o", str(target)],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not target.is_file():
        raise RuntimeError(f"openvaf failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return target


def kept_cells(cells: str) -> str:
    """The subcircuits of KEPT_CELLS, as the cells that signoff hands the
    bench define them; each must be there once."""
    kept = []
    for name in KEPT_CELLS:
        found = re.findall(rf"^\s*\.subckt\s+{name}\b.*?^\s*\.ends\b[^\n]*$", cells,
                           re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if len(found) != 1:
            raise NetlistError(f"{len(found)} subcircuits {name} in the bench's cells, expected one")
        kept.append(found[0])
    return "\n".join(kept) + "\n"


def model_cells(folder: Path, fit: Fit) -> str:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "laor_card.spice").write_text(model_card(fit))
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return (ROOT / WRAPPER).read_text() + ".include laor_card.spice\n" + kept_cells(cells)


def retune_twotone(body: str, pin_dbm: float, f_low: float, f_high: float,
                   stop: float, step: float) -> str:
    """The two-tone deck at another level, tone pair, length or step; each
    edit must match exactly once."""
    edits = [(r"^(\.param\s+pin_dbm\s*=\s*)\S+", rf"\g<1>{pin_dbm:g}"),
             (r"(sin\(0 \{emf\} )910Meg\)", rf"\g<1>{f_low:.9g})"),
             (r"(sin\(0 \{emf\} )920Meg\)", rf"\g<1>{f_high:.9g})"),
             (r"^(\s*tran\s+)\S+\s+\S+\s+0\s+\S+", rf"\g<1>{step:g} {stop:.9g} 0 {step:g}")]
    for pattern, replacement in edits:
        body, count = re.subn(pattern, replacement, body, flags=re.MULTILINE)
        if count != 1:
            raise NetlistError(f"{count} lines match {pattern!r} in the two-tone deck")
    return body


def twotone(folder: Path, header: str, cells: str, osdi: list[Path], pin_dbm: float,
            tones: tuple[float, float], settle: float, window: float,
            step: float, probes: tuple[str, ...] = ()) -> TwoToneResult:
    """The two-tone bench at a level, tone pair, length and step; probes
    are vectors written to its raw file beside v(rfout)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    body = bench_body(TWOTONE_BENCH, ROOT, cells)
    if (pin_dbm, tones, settle + window, step) != (PIN_DBM, TONES_HZ, SETTLE_S + WINDOW_S, STEP_S):
        body = retune_twotone(body, pin_dbm, *tones, settle + window, step)
    if probes:
        body = add_probes(body, list(probes))
    ngspice(folder, "\n".join([f"laor two-tone, {folder.name}", header,
                               ".include cells.spice", body]), MINUTES, osdi)
    time, output = transient_traces(folder / "twotone.raw", "time", "v(rfout)")
    return measure_iip3(time, output, *tones, pin_dbm, settle, window)


def model_twotone(folder: Path, header: str, fit: Fit, osdi: Path, pin_dbm: float = PIN_DBM,
                  tones: tuple[float, float] = TONES_HZ, settle: float = SETTLE_S,
                  window: float = WINDOW_S, step: float = MODEL_STEP_S) -> TwoToneResult:
    folder.mkdir(parents=True, exist_ok=True)
    return twotone(folder, header, model_cells(folder, fit), [osdi], pin_dbm, tones,
                   settle, window, step)


def transistor_twotone(folder: Path, header: str, cells: str, pin_dbm: float = PIN_DBM,
                       tones: tuple[float, float] = TONES_HZ, settle: float = SETTLE_S,
                       window: float = WINDOW_S, step: float = STEP_S) -> TwoToneResult:
    return twotone(folder, header, cells, [], pin_dbm, tones, settle, window, step)


def gain_and_drive(folder: Path, header: str, cells: str, osdi: list[Path]) -> tuple[float, float]:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    body = bench_body(GAIN_BENCH, ROOT, cells)
    log  = ngspice(folder, "\n".join(["laor gain and drive", header, ".include cells.spice",
                                      body]), MINUTES, osdi)
    figures = dict(re.findall(r"^(gain|drive) = (\S+)$", log, re.MULTILINE))
    if set(figures) != {"gain", "drive"}:
        raise RuntimeError(f"{folder}: gain and drive not printed")
    return float(figures["gain"]), float(figures["drive"])


def cascode_node(cells: str) -> str:
    """The core's cascode node, as the stage instance xamp names it: the
    node between the NMOS with its gate on G and VSS, and the cascode. In an
    extracted laor_amp it is a net of laor_amp; on the schematics, of
    laor_core inside it (instance xcore)."""
    for subckt, prefix in (("laor_amp", "xamp."), ("laor_core", "xamp.xcore.")):
        body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", cells,
                         re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not body:
            continue
        nodes = set()
        for line in body.group(0).splitlines():
            words = line.split()
            if len(words) > 5 and words[0][0] in "xXmM" and words[5].lower() == "sg13_lv_nmos" \
                    and words[2].lower() == "g":
                nodes |= {words[1].lower(), words[3].lower()} - {"vss"}
        if len(nodes) == 1:
            return prefix + nodes.pop()
        if nodes:
            raise NetlistError(f"{subckt}: NMOS with its gate on G reach {sorted(nodes)}")
    raise NetlistError("no NMOS with its gate on G in laor_amp or laor_core")


def replica_source_node(cells: str) -> str:
    """The PMOS replica's source PS, as the stage instance xamp names it: a
    net of laor_amp when it is extracted, of laor_pbias (instance xpbias)
    on the schematics."""
    for subckt, node in (("laor_amp", "xpbias_ps"), ("laor_pbias", "ps")):
        body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", cells,
                         re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if body and re.search(rf"\s{node}(\s|$)", body.group(0), re.MULTILINE | re.IGNORECASE):
            return "xamp." + ("" if subckt == "laor_amp" else "xpbias.") + node
    raise NetlistError("no net PS of the PMOS replica in laor_amp or laor_pbias")


def blocks(folder: Path, header: str, cells: str) -> None:
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.txt"):
        old.unlink()
    (folder / "cells.spice").write_text(cells)
    node   = cascode_node(cells)
    source = replica_source_node(cells)
    body   = bench_body(BLOCKS_BENCH, ROOT, cells)
    ngspice(folder, "\n".join(["laor model blocks", header, ".include cells.spice",
                               f".param rchoke = {choke_resistance():g}",
                               "* cascode node probe and AC hold",
                               f"ecascode xprobe 0 {node} 0 1",
                               f"cforcex  fx_c   {node} 1",
                               "* replica source probe and hold",
                               f"esource  sprobe 0 {source} 0 1",
                               "vforces  fs     0      dc 0",
                               f"rforces  fs     {source} 1e15", body]), MINUTES)


def fit_corner(run_folder: Path, header: str, cells: str) -> tuple[Fit, Path, dict]:
    """Block runs, fit, compiled model and its cubic figures at one corner."""
    corner      = os.environ.get("SIGNOFF_CORNER", "unknown")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    blocks(run_folder / "blocks", header, cells)
    fit  = fit_stage(run_folder / "blocks", corner, temperature)
    osdi = compile_model(run_folder)
    gain, drive = gain_and_drive(run_folder / "model_gain", header,
                                 model_cells(run_folder / "model_gain", fit), [osdi])
    figures = cubic_figures(fit, gain, drive)
    record  = {"corner": corner, **figures, "fit": asdict(fit)}
    (run_folder / "fit.json").write_text(json.dumps(record, indent=2) + "\n")
    return fit, osdi, figures


# ============================================================================
# Bench
# ============================================================================

def main() -> int:
    parser = argparse.ArgumentParser(prog="python3 -m laor.model")
    parser.add_argument("--model-only", action="store_true",
                        help="fit and run the model alone, without the transistors' two-tone")
    args = parser.parse_args()
    run_folder, header, cells = signoff_inputs()
    fit, osdi, figures = fit_corner(run_folder, header, cells)

    runs = {"model": model_twotone(run_folder / "model_twotone", header, fit, osdi)}
    if not args.model_only:
        runs["transistor"] = transistor_twotone(run_folder / "transistor_twotone", header, cells)
    for name, result in runs.items():
        if result.im3_dbc - result.floor_dbc < 20:
            raise RuntimeError(f"{name} two-tone: numeric floor within 20 dB of the IM3")

    model   = runs["model"]
    printed = [("model_iip3_dbm", model.iip3_dbm), ("model_gain_db", model.gain_db)]
    if not args.model_only:
        transistors = runs["transistor"]
        printed += [("transistor_iip3_dbm", transistors.iip3_dbm),
                    ("iip3_error_db",       abs(model.iip3_dbm - transistors.iip3_dbm)),
                    ("transistor_gain_db",  transistors.gain_db)]
    printed += [("gate_to_out_gain",      figures["A"]),
                ("pmos_drive",            figures["c"]),
                ("cubic_ratio",           figures["ratio"]),
                ("pmos_fit_error_pct",    100 * fit.pmos["rms_error"]),
                ("cascode_fit_error_pct", 100 * fit.cascode["rms_error"])]
    print_figures(printed)
    return 0


if __name__ == "__main__":
    run(main, "model")
