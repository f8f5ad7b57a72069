# ============================================================================
# test_model.py   fit of the Verilog-A model from block runs
# ============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from laor.model import (SweepError, bias_slopes, cascode_node, fit_pmos_law, replica_source_node,
                        fit_polynomial, inversion_law, network_elements, pmos_law,
                        read_sweep, read_two_sided, retune_twotone, taylor)
from laor.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
UT    = 1.380649e-23 * 300.15 / 1.602176634e-19
OMEGA = 2 * math.pi * 915e6


def write_sweep(path: Path, start: float, stop: float, step: float, function) -> None:
    count = int(round(abs(stop - start) / step)) + 1
    x = np.linspace(start, stop, count)
    path.write_text("".join(f" {a:.8e}  {b:.12e} \n" for a, b in zip(x, function(x))))


# ----------------------------------------------------------------------------
# NMOS polynomial
# ----------------------------------------------------------------------------

def test_known_quintic_is_recovered_exactly():
    exact = np.array([3.1e-3, 0.05, 0.30, 0.75, -0.6, -7.5])
    v = np.arange(-0.25, 0.25 + 1e-9, 0.002)
    current = np.polynomial.polynomial.polyval(v, exact)
    fitted = fit_polynomial(v, current, window=0.12)
    assert fitted == pytest.approx(exact, rel=1e-7, abs=1e-12)


def test_weak_inversion_coefficients_are_positive_and_near_taylor():
    # i = I0 exp(v / (n U_T)): every Taylor coefficient I0 / (k! (n U_T)^k) > 0
    scale = 1.4 * UT
    v = np.arange(-0.25, 0.25 + 1e-9, 0.002)
    fitted = fit_polynomial(v, 1e-3 * np.exp(v / scale), window=0.04)
    for k, value in enumerate(fitted[:4]):
        assert value > 0, f"a{k} has the wrong sign"
        assert value == pytest.approx(1e-3 / math.factorial(k) / scale ** k, rel=0.05)


def test_polynomial_needs_points_in_its_window():
    v = np.linspace(-0.25, 0.25, 11)
    with pytest.raises(SweepError):
        fit_polynomial(v, v, window=0.05)


# ----------------------------------------------------------------------------
# PMOS and cascode laws
# ----------------------------------------------------------------------------

def test_pmos_law_parameters_and_signs_are_recovered():
    truth = dict(ispec=1.35e-3, vt=0.445, slope=1.33, theta=0.78, sigma=0.027, lam=0.25)
    vsg0 = 0.352
    curves = []
    for dv_sd in (-0.15, 0.0, 0.15):
        v_sg = np.arange(-0.05, 0.75, 0.002)
        curves.append((v_sg, dv_sd, pmos_law(v_sg, dv_sd, *truth.values(), UT)))
    fit = fit_pmos_law(curves, vsg0, window=0.12, ut=UT)
    assert fit["ispec"] == pytest.approx(truth["ispec"], rel=1e-3)
    assert fit["vt"] == pytest.approx(truth["vt"], abs=1e-4)
    assert fit["sigma"] == pytest.approx(truth["sigma"], abs=1e-4)
    assert fit["lambda"] == pytest.approx(truth["lam"], rel=1e-3)
    b = taylor(lambda v: pmos_law(v, 0.0, fit["ispec"], fit["vt"], fit["slope"], fit["theta"],
                                  fit["sigma"], fit["lambda"], UT), vsg0)
    assert b[0] > 0 and b[1] > 0 and b[2] > 0 and b[3] > 0


def test_inversion_law_is_exponential_then_square():
    low  = inversion_law(np.array([0.0, 0.01]), 1e-3, 0.4, 1.3, 0.0, UT)
    high = inversion_law(np.array([1.4, 1.6]), 1e-3, 0.4, 1.3, 0.0, UT)
    assert low[1] / low[0] == pytest.approx(math.exp(0.01 / (1.3 * UT)), rel=1e-3)
    square = ((1.6 - 0.4) / (1.4 - 0.4)) ** 2
    assert high[1] / high[0] == pytest.approx(square, rel=0.02)


def test_pmos_fit_refuses_a_current_that_is_not_positive():
    v_sg = np.arange(0.2, 0.5, 0.002)
    with pytest.raises(SweepError):
        fit_pmos_law([(v_sg, 0.0, -np.ones_like(v_sg))], 0.35, 0.12, UT)


def test_bias_slopes_of_a_known_capacitance():
    offset = np.linspace(-0.04, 0.04, 9)
    c1, c2 = bias_slopes(offset, 2e-12 + 1.1e-12 * offset - 3e-13 * offset ** 2)
    assert c1 == pytest.approx(1.1e-12, rel=1e-9)
    assert c2 == pytest.approx(-3e-13, rel=1e-6)


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def test_whole_sweep_reads_back(tmp_path):
    write_sweep(tmp_path / "s_low.txt", 0.4755, 0.2255, 0.002, lambda x: 10 * x)
    write_sweep(tmp_path / "s_high.txt", 0.4755, 0.7255, 0.002, lambda x: 10 * x)
    x, y = read_two_sided(tmp_path, "s", 0.4755, 0.25, 0.002)
    assert np.all(np.diff(x) > 0)
    assert y[:, 0] == pytest.approx(10 * x)


def test_sweep_with_a_shorter_upper_half_reads_back(tmp_path):
    write_sweep(tmp_path / "s_low.txt", 0.4755, 0.2255, 0.002, lambda x: 10 * x)
    write_sweep(tmp_path / "s_high.txt", 0.4755, 0.6755, 0.002, lambda x: 10 * x)
    x, _ = read_two_sided(tmp_path, "s", 0.4755, 0.25, 0.002, span_up=0.20)
    assert x[0] == pytest.approx(0.2255) and x[-1] == pytest.approx(0.6755)
    with pytest.raises(SweepError):
        read_two_sided(tmp_path, "s", 0.4755, 0.25, 0.002)


def test_truncated_sweep_fails():
    with pytest.raises(SweepError, match="points"):
        read_sweep(CASES / "model_sweep_truncated.txt", 0.4755, 0.7255, 0.002)


def test_sweep_with_a_missing_column_fails():
    with pytest.raises(SweepError, match="columns"):
        read_sweep(CASES / "model_sweep_missing_column.txt", 0.4755, 0.5155, 0.002)


def test_sweep_with_a_garbled_value_fails(tmp_path):
    write_sweep(tmp_path / "s.txt", 0.0, 0.1, 0.002, lambda x: x)
    lines = (tmp_path / "s.txt").read_text().splitlines()
    lines[7] = " 1.4000e-02  nan(ind)"
    (tmp_path / "s.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SweepError):
        read_sweep(tmp_path / "s.txt", 0.0, 0.1, 0.002)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        read_sweep(tmp_path / "none.txt", 0.0, 0.1, 0.002)


# ----------------------------------------------------------------------------
# Network split
# ----------------------------------------------------------------------------

def test_network_split_recovers_elements_and_transconductances():
    # ports G, PG, OUT, X; a reciprocal network of capacitors and
    # conductances plus the three devices' transconductances
    mutual = {(0, 1): 2.1e-14, (0, 2): 1.6e-15, (0, 3): 5.3e-13, (1, 2): 8.9e-14,
              (1, 3): 0.0, (2, 3): 2.0e-13}
    ground = {0: 9.4e-13, 1: 7.9e-14, 2: 4.7e-13, 3: 1.0e-12}
    conductance = {0: 2.5e-3, 1: 2.0e-5, 2: 7e-4, 3: 4.6e-3}
    y = np.zeros((4, 4), dtype=complex)
    for (a, b), c in mutual.items():
        y[a, b] -= 1j * OMEGA * c
        y[b, a] -= 1j * OMEGA * c
        y[a, a] += 1j * OMEGA * c
        y[b, b] += 1j * OMEGA * c
    for a in range(4):
        y[a, a] += conductance[a] + 1j * OMEGA * ground[a]
    gm_n, gm_c, gm_p = 0.055, 0.044, 0.0015
    y[3, 0] += gm_n                 # NMOS sinks from X under G
    y[2, 3] -= gm_c                 # cascode from OUT to X under X
    y[3, 3] += gm_c
    y[2, 1] -= gm_p                 # PMOS from OUT under v_sg
    y[2, 2] += gm_p
    elements = network_elements(y)
    assert elements["gm_n_real"] == pytest.approx(gm_n)
    assert elements["gm_c_real"] == pytest.approx(gm_c)
    assert elements["gm_p_real"] == pytest.approx(gm_p)
    for (a, b), c in mutual.items():
        key = "gpox"[a] + "gpox"[b]
        assert elements[f"c_{key}"] == pytest.approx(c, abs=1e-20)
    for a, name in enumerate("gpox"):
        assert elements[f"c_{name}"] == pytest.approx(ground[a], rel=1e-9)
        assert elements[f"g_{name}"] == pytest.approx(conductance[a], rel=1e-9)


def test_network_split_refuses_a_negative_bias_feed():
    y = np.eye(4, dtype=complex) * 1e-3
    y[0, 0] = -1e-3
    with pytest.raises(SweepError):
        network_elements(y)


# ----------------------------------------------------------------------------
# Netlist edits
# ----------------------------------------------------------------------------

EXTRACTED = """.subckt laor_amp G OUT NREF PREF ENB CANCELB TRIM2 TRIM1 TRIM0 VDD VSS
X0 OUT vc xcore_x VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=250
X1 VSS G xcore_x VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=500
X2 xpbias_replica_drain xpbias_pr xpbias_ps xpbias_ps sg13_lv_pmos w=2u l=0.13u ng=1 m=44
.ends laor_amp
"""
SCHEMATIC = """.subckt laor_core G PG OUT VC VDD VSS
XMN X G VSS VSS sg13_lv_nmos w=1000u l=0.13u ng=500 m=1
XMC OUT VC X VSS sg13_lv_nmos w=500u l=0.13u ng=250 m=1
.ends
.subckt laor_pbias PREF OUT PG TRIM2 TRIM1 TRIM0 ENB CANCELB VDD VSS
XMR REPLICA_DRAIN PR PS PS sg13_lv_pmos w=88u l=0.13u ng=44 m=1
.ends
.subckt laor_amp G OUT NREF PREF ENB CANCELB TRIM2 TRIM1 TRIM0 VDD VSS
xcore G PG OUT VC VDD VSS laor_core
xpbias PREF OUT PG TRIM2 TRIM1 TRIM0 ENB CANCELB VDD VSS laor_pbias
.ends laor_amp
"""


def test_cascode_node_in_either_view():
    assert cascode_node(EXTRACTED) == "xamp.xcore_x"
    assert cascode_node(SCHEMATIC) == "xamp.xcore.x"


def test_replica_source_node_in_either_view():
    assert replica_source_node(EXTRACTED) == "xamp.xpbias_ps"
    assert replica_source_node(SCHEMATIC) == "xamp.xpbias.ps"


def test_replica_source_node_missing_fails():
    with pytest.raises(NetlistError):
        replica_source_node(EXTRACTED.replace("xpbias_ps", "xpbias_pq"))


def test_cascode_node_missing_fails():
    with pytest.raises(NetlistError):
        cascode_node(SCHEMATIC.replace(" G VSS VSS sg13_lv_nmos", " NB VSS VSS sg13_lv_nmos"))


TWOTONE = """.param pin_dbm = -30
vtone1   src1   0      dc 0 sin(0 {emf} 910Meg)
vtone2   src2   src1   dc 0 sin(0 {emf} 920Meg)
.control
tran 5p 400n 0 5p
.endc
"""


def test_retune_twotone_edits_level_tones_and_length():
    body = retune_twotone(TWOTONE, -45, 914.5e6, 915.5e6, 2.2e-6, 5e-12)
    assert ".param pin_dbm = -45" in body
    assert "sin(0 {emf} 914500000)" in body and "sin(0 {emf} 915500000)" in body
    assert "tran 5e-12 2.2e-06 0 5e-12" in body


def test_retune_twotone_fails_without_its_tone():
    with pytest.raises(NetlistError):
        retune_twotone(TWOTONE.replace("920Meg", "921Meg"), -45, 914.5e6, 915.5e6, 2.2e-6, 5e-12)


# ----------------------------------------------------------------------------
# Model sweeps
# ----------------------------------------------------------------------------

def test_sweep_windows_hold_whole_beats_of_at_least_200_ns():
    from laor.model_sweep import window_for
    for spacing, window in ((1e6, 1e-6), (2e6, 500e-9), (5e6, 200e-9), (10e6, 200e-9),
                            (40e6, 200e-9), (3e6, 1 / 3e6)):
        assert window_for(spacing) == pytest.approx(window)


def test_spacing_tones_are_whole_multiples_of_their_spacing():
    from laor.model_sweep import points
    for point in points("spacing"):
        spacing, (low, high) = point.value, point.tones
        step = spacing * 1e6
        assert high - low == pytest.approx(step)
        assert low / step == pytest.approx(round(low / step), abs=1e-9)
        assert abs((low + high) / 2 - 915e6) <= step / 2 + 1


def test_step_and_window_sweeps_set_only_their_own_knob():
    from laor.model_sweep import points
    steps = [p for p in points("step") if p.source == "model"]
    assert [p.step for p in steps] == pytest.approx([v * 1e-12 for v in (5, 4, 3, 2, 1, 0.5, 0.25)])
    assert all(p.level == -30 and p.tones == (910e6, 920e6) for p in points("step"))
    windows = points("window")
    assert [p.cascode_window for p in windows if p.source == "model"] == [0.12, 0.05]
    assert [p.value for p in windows if p.source == "transistors"] == [None]


def test_unknown_sweep_fails():
    from laor.model_sweep import points
    with pytest.raises(ValueError):
        points("phase")


def test_sweep_table_lists_points_and_shallow_floors(tmp_path):
    import json
    from laor.records import sweep_table
    folder = tmp_path / "spec/model_level/tt"
    folder.mkdir(parents=True)
    (folder / "sweep.json").write_text(json.dumps({"corner": "tt", "kind": "level", "points": [
        {"source": "model", "pin_dbm": -50, "iip3_dbm": -0.81, "floor_margin_db": 12.0},
        {"source": "transistors", "pin_dbm": -30, "iip3_dbm": 0.14, "floor_margin_db": 63.0}]}))
    lines = sweep_table(tmp_path, "level")
    assert "Corner  Source       pin_dbm  iip3_dbm" in lines
    assert any(line.split()[:4] == ["tt", "model", "-50", "-0.81"] for line in lines)
    assert any("tt model pin_dbm=-50 (12.0 dB)" in line for line in lines)
    assert not any("pin_dbm=-30" in line for line in lines)


def test_sweep_table_prints_a_dash_where_no_value_applies(tmp_path):
    import json
    from laor.records import sweep_table
    folder = tmp_path / "spec/model_window/tt"
    folder.mkdir(parents=True)
    (folder / "sweep.json").write_text(json.dumps({"corner": "tt", "kind": "window", "points": [
        {"source": "transistors", "cascode_window_v": None, "iip3_dbm": 0.14,
         "floor_margin_db": 63.0}]}))
    assert any(line.split() == ["tt", "transistors", "-", "0.14"]
               for line in sweep_table(tmp_path, "window"))


def test_sweep_table_without_runs_fails(tmp_path):
    from laor.records import sweep_table
    with pytest.raises(ValueError):
        sweep_table(tmp_path, "spacing")
