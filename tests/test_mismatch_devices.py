# ============================================================================
# test_mismatch_devices.py   device listing, sigmas and alters of the bench
# ============================================================================

import math
from pathlib import Path

import pytest

from laor.mismatch_devices import (card_sigmas, figure_of, mos_devices, perturbed, sigma_of,
                                   spice_number)
from laor.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
DECK  = (CASES / "mismatch_devices_deck.spice").read_text()


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
def test_devices_are_listed_with_their_paths_cells_and_sizes():
    devices = mos_devices(DECK)
    assert [d.path for d in devices] == ["xdut.xone.xma", "xdut.xone.xmb",
                                         "xdut.xtwo.xma", "xdut.xtwo.xmb"]
    assert {d.cell for d in devices} == {"leaf"}
    second = devices[1]
    assert (second.model, second.w_um, second.l_um, second.m) == ("sg13_lv_pmos", 2, 4, 2)
    assert second.element == "n.xdut.xone.xmb.nsg13_lv_pmos"


def test_multiplier_on_a_subcircuit_fails():
    with pytest.raises(NetlistError, match="m on subcircuit leaf"):
        mos_devices(DECK.replace("xone A B 0 leaf", "xone A B 0 leaf m=2"))


def test_unknown_kit_device_fails():
    with pytest.raises(NetlistError, match="no mismatch card"):
        mos_devices(DECK.replace("sg13_lv_pmos", "sg13_hv_pmos"))


def test_numbers_take_their_suffixes():
    assert spice_number("32u") == pytest.approx(32e-6)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    assert spice_number("2e-9") == pytest.approx(2e-9)
    with pytest.raises(NetlistError):
        spice_number("{w*2}")


# ----------------------------------------------------------------------------
# Sigmas
# ----------------------------------------------------------------------------
def test_sigma_is_the_card_value_over_the_root_of_the_area():
    cards  = card_sigmas((CASES / "mismatch_cards.lib").read_text())
    first, second = mos_devices(DECK)[:2]
    assert sigma_of(first, "delvto", cards) == pytest.approx(0.004 / math.sqrt(32 * 0.13))
    assert sigma_of(second, "factuo", cards) == pytest.approx(0.003 / math.sqrt(2 * 2 * 4))


def test_card_without_the_term_fails():
    cards = card_sigmas((CASES / "mismatch_cards_missing.lib").read_text())
    pmos  = mos_devices(DECK)[1]
    with pytest.raises(KeyError, match="sg13g2_lv_pmos_delvto_mm"):
        sigma_of(pmos, "delvto", cards)


# ----------------------------------------------------------------------------
# Alters and figures
# ----------------------------------------------------------------------------
def test_alter_goes_first_in_the_control_section_and_is_read_back():
    device = mos_devices(DECK)[0]
    lines  = perturbed(DECK, device, "delvto", 0.002).splitlines()
    start  = lines.index(".control")
    assert lines[start + 1] == "alter @n.xdut.xone.xma.nsg13_lv_nmos[delvto] = 2.000000e-03"
    assert lines[start + 2] == "let altered = @n.xdut.xone.xma.nsg13_lv_nmos[delvto]"
    assert lines[start + 4] == "op"


def test_bench_without_one_control_section_fails():
    device = mos_devices(DECK)[0]
    with pytest.raises(NetlistError, match="2 .control"):
        perturbed(DECK.replace(".endc", ".endc\n.control\n.endc"), device, "delvto", 0.0)


def test_figure_must_be_printed_once():
    assert figure_of("id_core_ma = 3.5\n", "id_core_ma") == 3.5
    with pytest.raises(RuntimeError, match="0 lines"):
        figure_of("vg_bias = 0.47\n", "id_core_ma")
    with pytest.raises(RuntimeError, match="2 lines"):
        figure_of("id_core_ma = 3.5\nid_core_ma = 3.6\n", "id_core_ma")
