"""Tests of the pump bench's kit look-up."""

import pytest

from sim import deck
from sim.pump import kit_card


def test_card_comes_from_pdk_root(tmp_path):
    card = tmp_path / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    card.parent.mkdir(parents=True)
    card.write_text("* tt card\n")
    assert kit_card(str(tmp_path)) == card


def test_nokit_fails(tmp_path):
    with pytest.raises(deck.BenchError, match="missing"):
        kit_card(str(tmp_path / "nokit"))


def test_unset_pdk_root_fails():
    with pytest.raises(deck.BenchError, match="PDK_ROOT"):
        kit_card(None)
    with pytest.raises(deck.BenchError, match="PDK_ROOT"):
        kit_card("")
