"""Tests of the noise runs' tables and of the netlist reading that places them."""

from pathlib import Path

import numpy as np
import pytest

from sim import noise_sources as sources
from model.measure import MeasureError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parent.parent


# noise tables

def test_noise_table_is_read_by_name():
    spectra = sources.read_spectra(CASES / "noise_spectra_good.txt")
    assert spectra["frequency"][-1] == 1e9
    assert spectra["onoise_n.xring.nna0p_1overf"][1] == pytest.approx(4.24559389e-11)


@pytest.mark.parametrize("case", ["noise_spectra_garbled.txt", "noise_spectra_short_row.txt",
                                  "noise_spectra_no_frequency.txt", "noise_spectra_negative.txt",
                                  "no_such_file.txt"])
def test_bad_noise_table_fails(case):
    with pytest.raises(MeasureError):
        sources.read_spectra(CASES / case)


def test_device_totals_and_block_shares():
    f = np.array([1e3, 1e6])
    table = {"frequency": f,
             "onoise_spectrum": np.sqrt(np.array([5.0, 5.0])),
             "onoise_n.xdac.nnu0_0": np.ones(2), "onoise_n.xdac.nnu0_0_id": np.ones(2),
             "onoise_r.xbias.rs": np.sqrt(np.array([2.0, 2.0])),
             "onoise_n.xgm.npa": np.sqrt(np.array([2.0, 2.0])),
             "onoise_n.xgm.npa_1overf": np.ones(2)}
    totals = sources.device_totals(table)
    assert sorted(totals) == ["onoise_n.xdac.nnu0_0", "onoise_n.xgm.npa", "onoise_r.xbias.rs"]
    shares = sources.block_shares(table)
    assert shares == pytest.approx({"bias": 0.4, "dac": 0.2, "gm": 0.4, "mirror": 0.0})
    table["onoise_spectrum"] = np.sqrt(np.array([9.0, 9.0]))
    with pytest.raises(MeasureError):
        sources.block_shares(table)


# netlists

def test_ring_devices_on_the_kicked_node():
    ring = sources.read_subckt(ROOT / "blocks" / "ring.sp", "ring")
    on_node = [(name, drain, source) for name, drain, _, source in ring.devices()
               if sources.KICK_NODE in (drain, source)]
    assert len(on_node) == 4
    assert {source for _, _, source in on_node} == {"VSS", "VRING"}


def test_vioclk_instance_lines():
    parent = sources.vioclk()
    label, nets = sources.instance_nets(parent, "ring")
    assert label == "Xring" and nets[:3] == ["VDD", "0", "VRING"]
    assert sources.top_net(parent, "OUTP") == "outp"
    assert sources.top_net(parent, "P0") == "xpll.p0"


def test_missing_subcircuit_fails():
    with pytest.raises(MeasureError):
        sources.read_subckt(ROOT / "blocks" / "ring.sp", "nothing")
    with pytest.raises(MeasureError):
        sources.instance(sources.vioclk(), "nothing")
