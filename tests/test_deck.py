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


def test_equal_parallel_devices_merge_within_a_run_of_lines():
    merged = deck.merge_parallel(NETLIST).splitlines()
    assert "Na D G S S nmos_lvt l=600n nfin=2 m=2" in merged
    # a line between them ends the group, and a different size or offset never merges
    assert "Nc D G S S nmos_lvt l=600n nfin=2" in merged
    assert "Nd D G S S nmos_lvt l=600n nfin=4" in merged
    assert "Ne D G S S nmos_lvt l=600n nfin=2 delvtrand=1e-3" in merged
    assert "Nf D G S S nmos_lvt l=600n nfin=2 delvtrand=2e-3" in merged
    assert "Ng D G S S nmos_lvt l=600n nfin=2" in merged
    assert merged.index("Cw D S 0.15f") > merged.index("Na D G S S nmos_lvt l=600n nfin=2 m=2")


def test_a_kept_device_stays_apart():
    merged = deck.merge_parallel(NETLIST, keep={"nb"}).splitlines()
    assert "Na D G S S nmos_lvt l=600n nfin=2" in merged
    assert "Nb D G S S nmos_lvt l=600n nfin=2" in merged
