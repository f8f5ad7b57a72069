# ============================================================================
# test_decompose.py   card edits and phasor arithmetic of the IM3 study
# ============================================================================

import cmath
import math

import numpy as np
import pytest

from laor.decompose import (ALL, VARIANTS, CardError, Variant, angle_deg, best_scale,
                            card_values, dbc, edit_card, null_scale, phasors, share_pct,
                            variant_card)
from laor.twotone import tone_spectrum

CARD = """.model laor_card laor_amp_model
+ vg0      = 4.750000000e-01
+ a2       = 2.604000000e-01
+ a3       = 5.119000000e-01
+ a4       = -1.000000000e+00
+ a5       = 3.000000000e+00
+ ispec    = 1.350000000e-03
+ sigma    = 2.700000000e-02
+ lambda   = 2.500000000e-01
+ c_g1     = 1.000000000e-13
+ c_g2     = 2.000000000e-13
+ c_p1     = 3.000000000e-14
+ c_p2     = 4.000000000e-14
+ c_po1    = 5.000000000e-15
+ c_po2    = 6.000000000e-15
"""
SERIES = [1e-4, 1e-3, 1e-2, 5e-2, -0.1, 0.3]


# ----------------------------------------------------------------------------
# Card edits
# ----------------------------------------------------------------------------
def test_values_are_set_scaled_and_the_rest_kept():
    edited = card_values(edit_card(CARD, {"a2": 0.0}, {"ispec": 0.5}))
    original = card_values(CARD)
    assert edited["a2"] == 0.0
    assert edited["ispec"] == pytest.approx(0.5 * original["ispec"])
    assert {k: v for k, v in edited.items() if k not in ("a2", "ispec")} == \
        {k: v for k, v in original.items() if k not in ("a2", "ispec")}


def test_card_without_the_term_fails():
    card = CARD.replace("+ a5       = 3.000000000e+00\n", "")
    with pytest.raises(CardError, match="a5 is not in the card"):
        edit_card(card, {"a5": 0.0})
    with pytest.raises(CardError, match="b7 is not in the card"):
        edit_card(CARD, scales={"b7": 2.0})


def test_added_value_already_there_fails():
    with pytest.raises(CardError, match="already"):
        edit_card(CARD, added={"a3": 1.0})


@pytest.mark.parametrize("card", [CARD.replace(".model laor_card", ".model other"),
                                  CARD + "+ a2 = 1\n",
                                  CARD + "+ a6 = one\n",
                                  CARD + "a7 = 1\n"])
def test_garbled_card_fails(card):
    with pytest.raises(CardError):
        card_values(card)


def test_switch_is_written_as_an_integer():
    text = edit_card(CARD, added={"pmos_series": 1, "b1": 2.5e-3})
    assert "+ pmos_series = 1\n" in text
    assert card_values(text)["b1"] == pytest.approx(2.5e-3)


def test_series_variant_keeps_its_orders_and_zeroes_the_rest():
    variant = Variant("t", "t", zeroed=("a2",), pmos=(1, 3), cascode=ALL)
    values  = card_values(variant_card(CARD, variant, SERIES, SERIES))
    assert values["pmos_series"] == 1 and values["cascode_series"] == 1
    assert [values[f"b{k}"] for k in ALL] == [SERIES[1], 0.0, SERIES[3], 0.0, 0.0]
    assert [values[f"d{k}"] for k in ALL] == SERIES[1:]
    assert values["a2"] == 0.0 and values["a3"] == card_values(CARD)["a3"]


def test_law_variant_adds_no_switch():
    values = card_values(variant_card(CARD, VARIANTS[1], SERIES, SERIES))
    assert "pmos_series" not in values and "cascode_series" not in values
    assert values["ispec"] == pytest.approx(1e-9 * card_values(CARD)["ispec"])


def test_series_too_short_fails():
    with pytest.raises(CardError):
        variant_card(CARD, Variant("t", "t", pmos=ALL), SERIES[:4], SERIES)


def test_every_variant_edits_a_full_card():
    names = [variant.name for variant in VARIANTS]
    assert len(set(names)) == len(names) and names[0] == "whole"
    terms = [variant.term for variant in VARIANTS[1:]]
    assert len(set(terms)) == len(terms)
    for variant in VARIANTS:
        assert variant.reference in names[:names.index(variant.name)] or variant.name == "whole"
        variant_card(CARD, variant, SERIES, SERIES)


# ----------------------------------------------------------------------------
# Phasors
# ----------------------------------------------------------------------------
def test_dbc_and_angle():
    assert dbc(0.01 + 0j, 1j) == pytest.approx(-40.0)
    assert angle_deg(1 + 0j, -1 + 0j) == pytest.approx(180.0)
    assert angle_deg(1j, 1 + 0j) == pytest.approx(90.0)
    assert angle_deg(cmath.rect(1, 3.0), cmath.rect(2, -3.0)) == pytest.approx(
        math.degrees(2 * math.pi - 6.0))
    with pytest.raises(ValueError):
        angle_deg(0j, 1 + 0j)
    with pytest.raises(ValueError):
        dbc(0j, 1 + 0j)


def test_shares_of_a_sum_add_to_one_hundred():
    parts = [2 + 1j, -0.5 + 0.3j, 0.1 - 2j]
    whole = sum(parts)
    assert sum(share_pct(part, whole) for part in parts) == pytest.approx(100.0)
    assert share_pct(1j, 1 + 0j) == pytest.approx(0.0)


def test_null_scale_of_a_straight_line():
    alone, share = 1 + 1j, -0.4 - 0.4j
    assert null_scale(alone, alone + share) == pytest.approx(2.5)
    # a share at right angles leaves the least at scale 0
    assert null_scale(1 + 0j, 1 + 1j) == pytest.approx(0.0)


def test_best_scale_finds_the_null_of_a_quadratic_path():
    scales = np.array([0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0])
    # the lower side, worse at its null, decides
    lower  = 1e-3 * ((1 - scales / 1.3) + 0.02j)
    upper  = 1e-3 * (0.5 * (1 - scales / 1.3) + 0.01j * scales ** 2)
    best, iip3, error = best_scale(scales, lower, upper, -30.0)
    assert best == pytest.approx(1.3, abs=2e-3)
    assert iip3 == pytest.approx(-30 - 10 * math.log10(1e-3 * 0.02), abs=1e-3)
    assert error < 1e-6


def test_best_scale_needs_enough_points():
    with pytest.raises(ValueError):
        best_scale([0, 1, 2], [1, 1, 1], [1, 1, 1], -30.0)


def test_phasors_read_the_tone_and_im3_bins():
    f1, f2, window = 910e6, 920e6, 200e-9
    time = np.linspace(0, window, 400001)
    wave = (0.1 * np.cos(2 * np.pi * f1 * time) + 0.1 * np.cos(2 * np.pi * f2 * time)
            + 1e-4 * np.cos(2 * np.pi * (2 * f1 - f2) * time + 1.0)
            - 2e-4 * np.sin(2 * np.pi * (2 * f2 - f1) * time))
    found = phasors(tone_spectrum(time, wave, f1, f2, 0.0, window))
    assert found.tone[0] == pytest.approx(0.1, abs=1e-6)
    assert found.im3[0] == pytest.approx(cmath.rect(1e-4, 1.0), abs=1e-7)
    assert found.im3[1] == pytest.approx(2e-4j, abs=1e-7)
    assert found.side("upper") == (found.tone[1], found.im3[1])
