"""Tests that the bench decks and the netlists agree on the IP's ports."""

from pathlib import Path

import numpy as np
import pytest

from sim import deck
from sim import noise_sources as sources
from sim.mismatch import seed_netlist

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


# runs side by side only while a core is idle

def test_idle_cores_from_the_runnable_count(tmp_path):
    import os
    cores = len(os.sched_getaffinity(0))
    loadavg = tmp_path / "loadavg"
    loadavg.write_text("7.80 7.10 5.00 3/412 12345\n")
    # three runnable tasks, the reader among them
    assert deck.idle_cores(loadavg, interval=0) == max(0, cores - 2)
    loadavg.write_text(f"9.00 9.00 9.00 {cores + 4}/412 12345\n")
    assert deck.idle_cores(loadavg, interval=0) == 0


def test_idle_cores_that_cannot_be_read_are_none(tmp_path):
    assert deck.idle_cores(tmp_path / "missing", interval=0) == 0
    garbled = tmp_path / "loadavg"
    garbled.write_text("7.80 7.10\n")
    assert deck.idle_cores(garbled, interval=0) == 0


def most_at_once(idle, runs=6, workers=3):
    import threading
    import time
    from concurrent.futures import ThreadPoolExecutor

    gate = deck.CoreGate(idle=idle, poll_s=0.01)
    state = {"now": 0, "most": 0}
    lock = threading.Lock()

    def run(_):
        with gate.slot():
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            time.sleep(0.02)
            with lock:
                state["now"] -= 1

    with ThreadPoolExecutor(max_workers=workers) as pool:
        list(pool.map(run, range(runs)))
    return state["most"]


def test_a_busy_machine_runs_one_at_a_time():
    assert most_at_once(lambda: 0) == 1


def test_an_idle_machine_runs_side_by_side():
    assert most_at_once(lambda: 8) == 3


NETLIST = """* two subcircuits
.subckt unit D G S
Na D G S S nmos_lvt l=600n nfin=2
Nb D G S S nmos_lvt l=600n nfin=2
Cw D S 0.15f
Nc D G S S nmos_lvt l=600n nfin=2
Nd D G S S nmos_lvt l=600n nfin=4
Ne D G S S nmos_lvt l=600n nfin=2 delvtrand=1e-3
Nf D G S S nmos_lvt l=600n nfin=2 delvtrand=2e-3
.ends
.subckt other D G S
Ng D G S S nmos_lvt l=600n nfin=2
.ends
"""


def test_equal_parallel_devices_of_a_subcircuit_merge():
    merged = deck.merge_parallel(NETLIST).splitlines()
    # equal lines anywhere in the subcircuit form one group, at its first line, and an
    # unseeded member counts as a zero offset
    assert "Na D G S S nmos_lvt l=600n nfin=2 delvtrand=6.000000e-04 m=5" in merged
    assert "Nd D G S S nmos_lvt l=600n nfin=4" in merged
    assert "Ng D G S S nmos_lvt l=600n nfin=2" in merged
    assert not any(line.startswith(("Nb ", "Nc ", "Ne ", "Nf ")) for line in merged)
    assert merged.index("Cw D S 0.15f") > merged.index(
        "Na D G S S nmos_lvt l=600n nfin=2 delvtrand=6.000000e-04 m=5")


def test_an_unseeded_group_merges_without_an_offset():
    text = NETLIST.replace(" delvtrand=1e-3", "").replace(" delvtrand=2e-3", "")
    assert "Na D G S S nmos_lvt l=600n nfin=2 m=5" in deck.merge_parallel(text).splitlines()


def test_continuation_lines_join_before_the_merge():
    text = ".subckt u D G S\nNa D G S S nmos_lvt l=600n\n+ nfin=2\nNb D G S S nmos_lvt l=600n nfin=2\n.ends\n"
    assert "Na D G S S nmos_lvt l=600n nfin=2 m=2" in deck.merge_parallel(text).splitlines()


def test_a_kept_device_stays_apart():
    merged = deck.merge_parallel(NETLIST, keep={"nb"}).splitlines()
    assert "Na D G S S nmos_lvt l=600n nfin=2 delvtrand=7.500000e-04 m=4" in merged
    assert "Nb D G S S nmos_lvt l=600n nfin=2" in merged


# a seeded group, merged, against its drawn devices on a known device law

GROUP = 16
SIGMA = 0.01
DRAWS = 400
N_UT = 0.031
V_OV = 0.15
GROUP_NETLIST = (".subckt unit D G S\n"
                 + "".join(f"Nu{k} D G S S nmos_lvt l=600n nfin=2\n" for k in range(GROUP))
                 + "Cw D S 0.15f\n.ends unit\n")


def weak(offset):
    return np.exp(offset / N_UT)


def strong(offset):
    return (V_OV + offset) ** 2


def merged_group(text):
    (line,) = [line for line in text.splitlines() if line.startswith("N")]
    words = dict(word.split("=") for word in line.split() if "=" in word)
    return float(words["delvtrand"]), int(words["m"])


def draws(merge=lambda offsets: offsets.mean()):
    """Drawn offsets of the group over many seeds, and the merged offset and size of each."""
    drawn, merged = [], []
    for seed in range(1, DRAWS + 1):
        text, offsets = seed_netlist(GROUP_NETLIST, seed, SIGMA, cells=("unit",))
        offset, count = merged_group(deck.merge_parallel(text))
        assert count == GROUP
        drawn.append(offsets)
        merged.append(merge(offsets) if merge else offset)
    return np.array(drawn), np.array(merged)


def agreement(law, drawn, merged):
    """Relative gap of each draw's merged current to its drawn one, and the ratio of the
    spreads of the two currents over the draws."""
    current_drawn = law(drawn).sum(axis=1)
    current_merged = GROUP * law(merged)
    gap = current_merged / current_drawn - 1
    return gap, np.std(current_merged) / np.std(current_drawn)


def second_order(law):
    """The drawn group's excess current over the merged one, from the spread about the mean."""
    spread = SIGMA ** 2 * (1 - 1 / GROUP)
    return spread / (2 * N_UT ** 2) if law is weak else spread / V_OV ** 2


@pytest.mark.parametrize("law", [weak, strong])
def test_a_merged_seeded_group_is_the_drawn_group_to_first_order(law):
    drawn, merged = draws(merge=None)
    # to the printed digits of the offsets
    assert merged == pytest.approx(drawn.mean(axis=1), abs=1e-8)
    # the group's offset spreads as sigma over the root of its size
    assert np.std(merged) == pytest.approx(SIGMA / np.sqrt(GROUP), rel=0.1)
    gap, spread = agreement(law, drawn, merged)
    # each draw is the same die, short of the second order by its own spread
    assert np.mean(gap) == pytest.approx(-second_order(law), rel=0.25)
    assert np.max(np.abs(gap)) < 3 * second_order(law)
    # the spreads agree to the second order too
    assert spread == pytest.approx(1.0, abs=2 * second_order(law))


@pytest.mark.parametrize("wrong", [
    lambda offsets: 2 * offsets.mean(),
    lambda offsets: np.random.default_rng(int(abs(offsets[0]) * 1e9)).normal(0, SIGMA / np.sqrt(GROUP)),
])
def test_a_wrong_merge_fails_the_same_checks(wrong):
    drawn, merged = draws(merge=wrong)
    gap, spread = agreement(strong, drawn, merged)
    assert not (np.max(np.abs(gap)) < 3 * second_order(strong)
                and abs(spread - 1) <= 2 * second_order(strong))


# the DAC written for a static code

DAC = (ROOT / "blocks" / "dac.sp").read_text()


def dac_devices(text):
    body = text.split(".subckt dac", 1)[1].split(".ends", 1)[0]
    return [line for line in body.splitlines() if line.startswith("N")]


@pytest.mark.parametrize("code", [0, 555, 1023])
def test_the_units_of_one_level_merge_for_a_static_code(code):
    written = deck.merge_parallel(deck.dac_for_code(DAC, code))
    unary = code >> deck.BINARY_BITS
    groups = {}
    for line in dac_devices(written):
        words = line.split()
        if words[0].startswith("Nns"):
            groups.setdefault(words[2], {})["switch"] = line
        elif words[0].startswith("Nnu"):
            groups.setdefault(words[1], {})["unit"] = line
    counts = sorted(int(line.rsplit("m=", 1)[1]) if " m=" in line else 1
                    for lines in groups.values() for line in lines.values() if "nfin=16" in line)
    assert counts == sorted(count for count in (unary, deck.UNARY_UNITS - unary) if count)
    # every wire load stays, on its group's node
    assert written.count("Cw_U") == DAC.count("Cw_U")
    assert len(dac_devices(written)) < len(dac_devices(deck.merge_parallel(DAC)))


def test_the_written_dac_keeps_its_ports_and_binary_units():
    written = deck.dac_for_code(DAC, 555)
    header = [line for line in written.splitlines() if line.startswith(".subckt dac")]
    assert header == [line for line in DAC.splitlines() if line.startswith(".subckt dac")]
    assert [line for line in dac_devices(written) if "B" in line.split()[2]] == \
        [line for line in dac_devices(DAC) if "B" in line.split()[2]]


def test_a_netlist_without_the_unary_switches_is_refused():
    with pytest.raises(deck.BenchError):
        deck.dac_for_code(DAC.replace("Nns3 IDAC T3", "Nns3 IDAC X3"), 555)


def test_the_code_lines_of_one_level_share_a_driver():
    nets, drivers = deck.static_drivers(deck.Controls(code=555))
    assert set(nets.values()) == {"CODE_HIGH", "CODE_LOW"}
    assert sum(line.startswith("X") for line in drivers) == 2
    assert nets["T16"] == "CODE_HIGH" and nets["T17"] == "CODE_LOW" and nets["B2"] == "CODE_LOW"
    nets, drivers = deck.static_drivers(deck.Controls(code=0))
    assert {nets[name] for name in deck.code_lines(0)} == {"CODE_LOW"}
    assert sum(line.startswith("X") for line in drivers) == 2


# the buffer's duty trim

OUTBUF = (ROOT / "blocks" / "outbuf.sp").read_text()


def bank_devices(text):
    body = text.split(".subckt outbuf", 1)[1].split(".ends", 1)[0]
    return [line for line in body.splitlines() if line.startswith(("Nl", "Ns"))]


def test_the_trim_lines_follow_the_signed_trim():
    levels = deck.duty_lines(5)
    assert [levels[f"DTP{k}"] for k in range(5)] == [1, 0, 1, 0, 0]
    assert [levels[f"DTPB{k}"] for k in range(5)] == [0, 1, 0, 1, 1]
    assert all(levels[f"DTN{k}"] == 0 and levels[f"DTNB{k}"] == 1 for k in range(5))
    levels = deck.duty_lines(-31)
    assert all(levels[f"DTN{k}"] == 1 and levels[f"DTNB{k}"] == 0 for k in range(5))
    assert all(levels[f"DTP{k}"] == 0 and levels[f"DTPB{k}"] == 1 for k in range(5))


@pytest.mark.parametrize("duty", [32, -32])
def test_a_trim_outside_the_range_is_refused(duty):
    with pytest.raises(deck.BenchError):
        deck.Controls(code=0, duty=duty).levels()


def test_the_controls_hold_the_detector_idle():
    levels = deck.Controls(code=555).levels()
    assert (levels["DCLK"], levels["SWAP"], levels["SWAPB"]) == (0, 0, 1)
    assert all(levels[f"DTPB{k}"] == 1 and levels[f"DTNB{k}"] == 1 for k in range(5))


def test_the_trim_and_detector_ports_sit_before_the_outputs():
    ports = deck.top_ports()
    assert ports[-4:] == ["DIV16", "OUTP", "OUTN", "DEC"]
    start = ports.index("B4") + 1
    assert ports[start:start + 23] == deck.duty_ports() + ["DCLK", "SWAP", "SWAPB"]
    buffer = sources.read_subckt(ROOT / "blocks" / "outbuf.sp", "outbuf")
    assert buffer.ports[7:] == deck.duty_ports()
    _, nets = sources.instance_nets(sources.vioclk(), "outbuf")
    assert nets[7:] == deck.duty_ports()


def test_the_banks_are_drawn_as_unit_legs_and_switches():
    devices = bank_devices(OUTBUF)
    assert len(devices) == 4 * 2 * 31
    assert all(" nfin=1 " in line for line in devices)
    merged = bank_devices(deck.merge_parallel(OUTBUF))
    assert len(merged) == 4 * 2 * 5


@pytest.mark.parametrize("duty, count", [(0, 8), (5, 12), (-31, 8)])
def test_the_units_of_one_level_merge_for_a_static_trim(duty, count):
    written = deck.merge_parallel(deck.outbuf_for_duty(OUTBUF, duty))
    devices = bank_devices(written)
    assert len(devices) == count
    fins = {}
    for line in devices:
        bank = line.split()[0][:3]
        fins[bank] = fins.get(bank, 0) + (int(line.rsplit("m=", 1)[1]) if " m=" in line else 1)
    assert fins == {f"N{kind}{bank}": 31 for kind in "ls" for bank in "abcd"}
    assert written.count("Cw_S") == OUTBUF.count("Cw_S")


def test_the_written_trim_switches_follow_their_lines():
    written = deck.merge_parallel(deck.outbuf_for_duty(OUTBUF, 5))
    on = [line for line in bank_devices(written) if line.startswith("Nsc") and " m=5" in line]
    assert len(on) == 1 and on[0].split()[2] == "DTP0"


def test_a_buffer_without_the_trim_switches_is_refused():
    with pytest.raises(deck.BenchError):
        deck.outbuf_for_duty(OUTBUF.replace(" DTP3 VSS VSS", " X3 VSS VSS"), 0)


def test_the_trim_and_detector_lines_share_the_code_drivers():
    nets, drivers = deck.static_drivers(deck.Controls(code=555, duty=-7))
    assert sum(line.startswith("X") for line in drivers) == 2
    assert nets["DTN2"] == "CODE_HIGH" and nets["DTNB2"] == "CODE_LOW"
    assert nets["SWAPB"] == "CODE_HIGH" and nets["DCLK"] == "CODE_LOW"


def test_a_netlist_without_the_banks_is_left_alone():
    stand_ins = (ROOT / "sim" / "behavioural" / "stand_ins.sp").read_text()
    assert deck.outbuf_for_duty(stand_ins, 7) == stand_ins


# gate tunnelling

@pytest.fixture
def dac_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(DAC)
    return deck.Corner(name="ss", vdd=0.665, temp=125, directory=tmp_path,
                       header=tmp_path / "header.spice", netlist=netlist)


def plain_deck(corner, **keywords):
    return deck.top_deck(corner, "test", deck.Controls(code=697), ref_first_edge=2e-9,
                         stop=10e-9, saves=["v(xpll.p0)"], **keywords)


def test_gate_tunnelling_is_off_unless_asked(dac_corner):
    default = plain_deck(dac_corner)
    on = plain_deck(dac_corner, gate_tunnelling=True)
    for line in deck.GATE_TUNNELLING_OFF:
        assert default.splitlines().count(line) == 1
        assert line not in on
    assert "altermod" not in on
    # nothing else differs
    assert [line for line in default.splitlines()
            if line not in deck.GATE_TUNNELLING_OFF] == on.splitlines()
    assert plain_deck(dac_corner, gate_tunnelling=False) == default
