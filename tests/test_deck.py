"""Tests that the bench decks and the netlists agree on the IP's ports."""

from pathlib import Path

from benches import deck
from benches import noise_sources as sources

ROOT = Path(__file__).resolve().parent.parent


def test_top_ports_follow_the_vioclk_port_order():
    parent = sources.vioclk()
    ports = deck.top_ports()
    assert len(ports) == len(parent.ports)
    assert [sources.RAILS.get(port, port) for port in parent.ports] == ports


def test_every_control_drives_a_port():
    levels = deck.Controls(code=0).levels()
    assert set(levels) <= set(deck.top_ports())
    assert levels["FAST"] == 0


def test_fast_reaches_the_dac_after_en():
    dac = sources.read_subckt(ROOT / "blocks" / "dac.sp", "dac")
    assert dac.ports[2:4] == ["EN", "FAST"]
    _, nets = sources.instance_nets(sources.vioclk(), "dac")
    assert dict(zip(dac.ports, nets))["FAST"] == "FAST"
