"""Tests of the model bench's hop and pull-in figures on synthetic traces and testbench output."""

import re
import subprocess
import time
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from benches import model
from sim import deck, rnm_sim
from model.lock import (LOCKED_STATE, LockError, StateHistory, held_lock_reason, lock_times,
                        read_trace)

CASES = Path(__file__).parent / "cases"
HOP_TRACE = CASES / "hop_trace_good.txt"


def hop_lines(name):
    return rnm_sim.hops((CASES / name).read_text())


def printed(output):
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\S+) = (\S+)$", output, re.M)}


# hop lines

def test_hop_lines_are_read_in_order():
    hops = hop_lines("hop_sequence_good.log")
    assert [(hop.source_n, hop.target_n, hop.searched) for hop in hops] == [
        (13, 25, False), (25, 13, True), (13, 14, False)]
    assert [hop.write_s for hop in hops] == [2e-6, 8e-6, 14e-6]


@pytest.mark.parametrize("line", ["hop from 13 to 25 write_s 2e-6 searched 2",
                                  "hop from 13 to 25 write_s nan searched 0",
                                  "hop from 13 to 25 write_s -1e-6 searched 0",
                                  "hop from 13 to 25 searched 0"])
def test_garbled_hop_line_raises(line):
    with pytest.raises(rnm_sim.SimulationError):
        rnm_sim.hops(line + "\n")


def test_garbled_hop_file_raises():
    with pytest.raises(rnm_sim.SimulationError):
        hop_lines("hop_sequence_garbled.log")


# lock after each start

def test_lock_times_of_a_known_trace():
    time_s, error_s = read_trace(HOP_TRACE)
    times = lock_times(time_s, error_s, [2e-6, 8e-6, 14e-6], hold_s=1e-6)
    # the second hop's first entry at 8.5 us does not count, its last at 9.5 us does
    assert times == pytest.approx([0.8e-6, 1.5e-6, 0.3e-6], abs=1e-12)


def test_lock_times_judges_each_segment_up_to_the_next_start():
    time_s, error_s = read_trace(HOP_TRACE)
    error_s = error_s.copy()
    # outside just before the third write, inside again after it
    error_s[(time_s > 13.75e-6) & (time_s < 14e-6)] = 30e-12
    with pytest.raises(LockError, match="8.000 us"):
        lock_times(time_s, error_s, [2e-6, 8e-6, 14e-6])


def test_lock_times_holds_each_segment():
    time_s, error_s = read_trace(HOP_TRACE)
    error_s = error_s.copy()
    error_s[(time_s >= 8e-6) & (time_s < 13.5e-6)] = 50e-12
    assert lock_times(time_s, error_s, [2e-6, 8e-6, 14e-6], hold_s=0.4e-6)[1] == pytest.approx(
        5.5e-6, abs=1e-12)
    with pytest.raises(LockError):
        lock_times(time_s, error_s, [2e-6, 8e-6, 14e-6], hold_s=1e-6)


@pytest.mark.parametrize("starts", [[], [8e-6, 2e-6], [2e-6, np.nan], [2e-6, 25e-6]])
def test_lock_times_refuses_bad_starts(starts):
    time_s, error_s = read_trace(HOP_TRACE)
    with pytest.raises(LockError):
        lock_times(time_s, error_s, starts)


# hop times

def test_hop_times_of_the_known_trace():
    time_s, error_s = read_trace(HOP_TRACE)
    times = model.hop_times(hop_lines("hop_sequence_good.log"), time_s, error_s, model.HOPS)
    assert {pair: value[0] for pair, value in times.items()} == pytest.approx(
        {(13, 25): 0.8e-6, (25, 13): 1.5e-6, (13, 14): 0.3e-6}, abs=1e-12)
    assert [value[1] for value in times.values()] == [False, True, False]


def test_missing_hop_line_raises():
    time_s, error_s = read_trace(HOP_TRACE)
    with pytest.raises(deck.BenchError):
        model.hop_times(hop_lines("hop_sequence_missing.log"), time_s, error_s, model.HOPS)


def test_hops_out_of_order_raise():
    time_s, error_s = read_trace(HOP_TRACE)
    with pytest.raises(deck.BenchError):
        model.hop_times(hop_lines("hop_sequence_good.log"), time_s, error_s,
                        ((25, 13), (13, 25), (13, 14)))


def test_no_hop_line_raises():
    time_s, error_s = read_trace(HOP_TRACE)
    with pytest.raises(deck.BenchError):
        model.hop_times([], time_s, error_s)


@pytest.mark.parametrize("temp,kelvin", [(25, 20), (125, -20), (-40, 20)])
def test_stale_table_moves_toward_the_middle(temp, kelvin):
    assert model.stale_kelvin(temp) == kelvin


# pull-in walk

def walk(low_mhz, high_mhz, grid=model.PULLIN_GRID_MHZ):
    asked = []

    def pulls_in(mhz):
        asked.append(mhz)
        return -low_mhz <= mhz <= high_mhz

    return model.pullin_limit(pulls_in, grid), asked


def test_walk_stops_where_the_low_side_fails():
    (figure, failed), asked = walk(15, 25)
    assert (figure, failed) == (15, 20)
    assert asked == [5, -5, 10, -10, 15, -15, 20, -20]


def test_walk_stops_where_the_high_side_fails():
    (figure, failed), asked = walk(40, 10)
    assert (figure, failed) == (10, 15)
    # -15 is not run once +15 has failed
    assert asked == [5, -5, 10, -10, 15]


def test_walk_that_fails_at_once_gives_zero():
    assert walk(3, 50)[0] == (0, 5)


def test_walk_to_the_top_of_the_grid():
    assert walk(60, 60)[0] == (50, None)


@pytest.mark.parametrize("grid", [(), (10, 5), (0, 5), (5, 5, 10)])
def test_walk_refuses_a_bad_grid(grid):
    with pytest.raises(deck.BenchError):
        model.pullin_limit(lambda mhz: True, grid)


# whole figures on a stand-in for the testbench

def plusargs_of(arguments):
    return dict(argument.lstrip("+").split("=", 1) for argument in arguments)


def completed(stdout):
    return subprocess.CompletedProcess([], 0, stdout=stdout, stderr="")


def stand_in_executable(workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    return workdir / "stand_in.vvp"


def pullin_stand_in(limits):
    """A pull-in case that pulls in errors inside limits[(via, sign of offset)] = (low, high)."""
    def run(executable, workdir, params_path, arguments):
        args = plusargs_of(arguments)
        assert (args["case"], args["n"]) == ("pullin", "25")
        low, high = limits[args["via"], np.sign(float(args["cp_offset_v"]))]
        if -low <= float(args["handover_mhz"]) <= high:
            return completed("pullin_us = 1.25\ncorrections = 1\ncase pullin: pass\n")
        return completed("case pullin: fail (SEARCH entered after the hand-over)\n")
    return run


@pytest.mark.parametrize("worst", [("search", 1), ("search", -1), ("hop", 1), ("hop", -1)])
def test_pullin_figure_is_the_worst_walk(monkeypatch, capsys, tmp_path, worst):
    limits = {(via, sign): (50, 50) for via in model.PULLIN_VIAS for sign in (1, -1)}
    limits[worst] = (12, 22)
    monkeypatch.setattr(model, "logic_executable", stand_in_executable)
    monkeypatch.setattr(rnm_sim, "run", pullin_stand_in(limits))
    model.pullin_figures(tmp_path / "params.txt", tmp_path, 0.2)
    figures = printed(capsys.readouterr().out)
    assert figures["pullin_offset_mhz"] == 10
    for (via, sign) in limits:
        name = f"pullin_offset_mhz_{via}_{'plus' if sign > 0 else 'minus'}"
        assert figures[name] == (10 if (via, sign) == worst else 50)


@pytest.mark.parametrize("stdout", ["case pullin: pass\n",
                                    "pullin_us = 1.0\ncorrections = 0\n",
                                    "pullin_us = 1.0\ncorrections = 0\ncase pullin: pass\ncase pullin: pass\n"])
def test_pullin_run_without_a_usable_output_raises(monkeypatch, tmp_path, stdout):
    monkeypatch.setattr(rnm_sim, "run", lambda *args: completed(stdout))
    with pytest.raises(deck.BenchError):
        model.pullin_run(tmp_path / "x.vvp", tmp_path, tmp_path / "params.txt", "hop", 0.2, 5)


def hop_stand_in(sequences, search):
    """Hop cases that copy a trace and print hop lines: sequences[stale_k] and search are
    (trace file, output file) pairs."""
    asked = []

    def run(executable, workdir, params_path, arguments):
        args = plusargs_of(arguments)
        asked.append(args)
        trace, log = sequences[int(args["stale_k"])] if args["case"] == "hop_sequence" else search
        Path(args["trace"]).write_text(trace.read_text())
        return completed(log.read_text())
    return run, asked


def search_case(tmp_path):
    log = tmp_path / "search.log"
    log.write_text("hop from 25 to 25 write_s 8.000000e-06 searched 1\ncase hop_search: pass\n")
    return HOP_TRACE, log


@pytest.mark.parametrize("temp,stale", [(25, 20), (125, -20)])
def test_hop_figures_of_the_known_trace(monkeypatch, capsys, tmp_path, temp, stale):
    # the stale sequence settles its first hop at 6 us instead of 2.8 us
    time_s, error_s = read_trace(HOP_TRACE)
    error_s[(time_s >= 2e-6) & (time_s < 6e-6)] = 30e-12
    slow = tmp_path / "slow_trace.txt"
    slow.write_text("time_s phase_error_s\n" + "".join(f"{t:.6e} {e:.6e}\n"
                                                       for t, e in zip(time_s, error_s)))
    good = CASES / "hop_sequence_good.log"
    run, asked = hop_stand_in({0: (HOP_TRACE, good), stale: (slow, good)}, search_case(tmp_path))
    monkeypatch.setattr(model, "logic_executable", stand_in_executable)
    monkeypatch.setattr(rnm_sim, "run", run)
    model.hop_figures(tmp_path / "params.txt", tmp_path, temp)

    output = capsys.readouterr().out
    figures = printed(output)
    assert [args.get("stale_k") for args in asked] == ["0", str(stale), None]
    assert figures["hop_us"] == pytest.approx(1.5)
    assert (figures["hop_worst_from"], figures["hop_worst_to"]) == (25, 13)
    assert figures["hop_stale_us"] == pytest.approx(4.0)
    assert (figures["hop_stale_worst_from"], figures["hop_stale_worst_to"]) == (13, 25)
    assert figures["hop_stale_k"] == stale
    # a lone hop is judged to the end of the trace, so from 8 us to the last entry at 14.3 us
    assert figures["hop_search_us"] == pytest.approx(6.3)
    assert "hop 25 to 13: went through a search" in output


def test_hop_figures_with_a_missing_hop_line_fail(monkeypatch, tmp_path, capsys):
    missing = CASES / "hop_sequence_missing.log"
    run, _ = hop_stand_in({0: (HOP_TRACE, missing), 20: (HOP_TRACE, missing)},
                          search_case(tmp_path))
    monkeypatch.setattr(model, "logic_executable", stand_in_executable)
    monkeypatch.setattr(rnm_sim, "run", run)
    model.hop_figures(tmp_path / "params.txt", tmp_path, 25)
    printed = capsys.readouterr()
    assert "hop_us =" not in printed.out and "hop_stale_us =" not in printed.out
    assert "hop_search_us =" in printed.out
    assert "hop: no figure" in printed.err


def test_hop_case_that_fails_its_own_checks_fails(monkeypatch, tmp_path, capsys):
    failed = tmp_path / "failed.log"
    failed.write_text((CASES / "hop_sequence_good.log").read_text().replace(
        "case hop_sequence: pass", "case hop_sequence: fail (no LOCKED after the hop)"))
    run, _ = hop_stand_in({0: (HOP_TRACE, failed), 20: (HOP_TRACE, failed)},
                          search_case(tmp_path))
    monkeypatch.setattr(model, "logic_executable", stand_in_executable)
    monkeypatch.setattr(rnm_sim, "run", run)
    model.hop_figures(tmp_path / "params.txt", tmp_path, 25)
    printed = capsys.readouterr()
    assert "hop_us =" not in printed.out and "hop_stale_us =" not in printed.out
    assert "no LOCKED" in printed.err


# runs side by side: the figures come out in a fixed order whatever order the runs end in

HELD = StateHistory(search_entries=1, locked_entries=1, locked_at_s=12e-6, end_s=30e-6,
                    final_state=LOCKED_STATE, lost_events=0, harmonic_events=0)


def cold_lock_stand_in(failing=(), lock_us=lambda n: n - 10, histories=None):
    """Cold locks that end in reverse order of N; the lock is lock_us(N) us after EN at 1 us."""
    def run(params_path, n, workdir):
        time.sleep((26 - n) * 0.002)
        if n in failing:
            raise rnm_sim.SimulationError(f"no trace at N = {n}")
        time_s = np.linspace(0, 30e-6, 3001)
        error_s = np.where(time_s < (lock_us(n) + 1) * 1e-6, 50e-12, 1e-12)
        history = (histories or {}).get(n, HELD)
        return rnm_sim.ColdLock(time_s, error_s, 1e-6,
                                {"final_code": n, "final_gain_counts": 20, "final_trim": 7}, history)
    return run


def stand_in_cold_locks(monkeypatch, **options):
    monkeypatch.setattr(deck, "idle_cores", lambda: 8)
    monkeypatch.setattr(model, "logic_executable", stand_in_executable)
    monkeypatch.setattr(rnm_sim, "cold_lock", cold_lock_stand_in(**options))


def test_cold_locks_are_printed_in_channel_order(monkeypatch, capsys, tmp_path):
    stand_in_cold_locks(monkeypatch)
    finals = model.cold_lock(tmp_path / "params.txt", tmp_path)
    output = capsys.readouterr().out
    names = re.findall(r"^cold_lock_us_n(\d+) = ", output, re.M)
    assert [int(n) for n in names] == list(model.CHANNELS)
    figures = printed(output)
    assert figures["cold_lock_us_n13"] == pytest.approx(3.0, abs=0.02)
    assert figures["cold_lock_us"] == pytest.approx(15.0, abs=0.02)
    assert figures["cold_lock_worst_n"] == 25
    assert figures["cold_lock_held_us_n14"] == pytest.approx(4.0, abs=0.02)
    assert figures["cold_lock_held_us"] == pytest.approx(15.0, abs=0.02)
    assert figures["cold_lock_held_worst_n"] == 25
    assert sorted(finals) == list(model.CHANNELS) and finals[14]["final_code"] == 14


@pytest.mark.parametrize("lock_us, worst", [(lambda n: n - 10, 25), (lambda n: 18 - n / 2, 13)])
def test_cold_lock_picks_the_worst_channel_either_way(monkeypatch, capsys, tmp_path, lock_us, worst):
    stand_in_cold_locks(monkeypatch, lock_us=lock_us)
    model.cold_lock(tmp_path / "params.txt", tmp_path)
    figures = printed(capsys.readouterr().out)
    for name in ("cold_lock", "cold_lock_held"):
        assert figures[f"{name}_worst_n"] == worst
        assert figures[f"{name}_us"] == pytest.approx(lock_us(worst), abs=0.02)


def test_a_failed_cold_lock_leaves_out_the_worst_and_keeps_the_finals(monkeypatch, capsys, tmp_path):
    stand_in_cold_locks(monkeypatch, failing=(16,))
    finals = model.cold_lock(tmp_path / "params.txt", tmp_path)
    captured = capsys.readouterr()
    figures = printed(captured.out)
    assert "cold_lock_us" not in figures and "cold_lock_held_us" not in figures
    assert "cold_lock_us_n16" not in figures and figures["cold_lock_us_n17"] == pytest.approx(7.0, abs=0.02)
    assert "cold_lock_n16: no run" in captured.out and "no trace at N = 16" in captured.err
    assert sorted(finals) == [n for n in model.CHANNELS if n != 16]


def test_a_trace_that_ends_outside_leaves_out_the_worst(monkeypatch, capsys, tmp_path):
    stand_in_cold_locks(monkeypatch, lock_us=lambda n: 40 if n == 20 else n - 10)
    finals = model.cold_lock(tmp_path / "params.txt", tmp_path)
    output = capsys.readouterr().out
    assert "cold_lock_n20: no lock time, the phase error ends" in output
    assert re.search(r"^cold_lock_held_n20: not counted, no lock time$", output, re.M)
    assert "cold_lock_us" not in printed(output) and "cold_lock_held_us" not in printed(output)
    assert sorted(finals) == list(model.CHANNELS)


def test_a_lock_that_is_not_held_counts_only_for_the_lock_time(monkeypatch, capsys, tmp_path):
    lost = replace(HELD, search_entries=3, locked_entries=2, lost_events=2, locked_at_s=27e-6)
    stand_in_cold_locks(monkeypatch, histories={19: lost})
    model.cold_lock(tmp_path / "params.txt", tmp_path)
    output = capsys.readouterr().out
    figures = printed(output)
    assert figures["cold_lock_us"] == pytest.approx(15.0, abs=0.02)
    assert "cold_lock_held_us" not in figures and "cold_lock_held_us_n19" not in figures
    assert figures["cold_lock_held_us_n18"] == pytest.approx(8.0, abs=0.02)
    assert re.search(r"^cold_lock_held_n19: not counted, SEARCH entered 3 times, LOCKED entered "
                     r"2 times, lost flag raised$", output, re.M)
    assert "cold_lock_held: no figure, no value at N 19" in output


# held lock on known histories

@pytest.mark.parametrize("change, reason", [
    ({}, ""),
    ({"search_entries": 2}, "SEARCH entered 2 times"),
    ({"locked_entries": 0, "locked_at_s": -1.0, "final_state": 2},
     "LOCKED entered 0 times, state 2 at the end, not LOCKED"),
    ({"locked_entries": 2}, "LOCKED entered 2 times"),
    ({"lost_events": 1}, "lost flag raised"),
    ({"harmonic_events": 3}, "harmonic flag raised"),
    ({"final_state": 4}, "state 4 at the end, not LOCKED"),
    ({"locked_at_s": 20.5e-6}, "in LOCKED for 9.500 us at the end, 10.000 us needed"),
    ({"locked_at_s": 19.5e-6}, ""),
])
def test_held_lock_of_known_histories(change, reason):
    assert held_lock_reason(replace(HELD, **change), 10e-6) == reason


def test_held_lock_refuses_a_bad_hold():
    for hold_s in (0.0, -1e-6, float("nan")):
        with pytest.raises(LockError):
            held_lock_reason(HELD, hold_s)


@pytest.mark.parametrize("change", [{"search_entries": -1}, {"lost_events": 1.5},
                                    {"end_s": float("nan")}, {"locked_at_s": 31e-6},
                                    {"end_s": 0.0}])
def test_garbled_state_history_is_refused(change):
    with pytest.raises(LockError):
        replace(HELD, **change)


COLD_LOCK_OUTPUT = """handover_mhz = -3.28
en_time_s = 5.000000000e-08
locked_at_s = 1.374600100e-05
final_code = 445
final_gain_counts = 56
final_trim = 5
end_s = 3.000200000e-05
final_state = 5
search_entries = 1
locked_entries = 1
lost_events = 0
harmonic_events = 0
case cold_lock: pass
"""


def test_state_history_from_the_testbench_output():
    history = rnm_sim.state_history(completed(COLD_LOCK_OUTPUT))
    assert history == replace(HELD, locked_at_s=13.746001e-6, end_s=30.002e-6)
    assert held_lock_reason(history, model.COLD_LOCK_HELD_S) == ""


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("locked_entries = 1\n", ""),
    lambda text: text.replace("search_entries = 1", "search_entries = one"),
    lambda text: text.replace("lost_events = 0", "lost_events = 0.5"),
    lambda text: text.replace("end_s = 3.000200000e-05", "end_s = nan"),
    lambda text: text.replace("final_state = 5", "final_state = -5"),
])
def test_garbled_testbench_history_fails(edit):
    with pytest.raises(rnm_sim.SimulationError):
        rnm_sim.state_history(completed(edit(COLD_LOCK_OUTPUT)))


def test_pullin_walks_print_in_a_fixed_order(monkeypatch, capsys, tmp_path):
    limits = {(via, sign): (50, 50) for via in model.PULLIN_VIAS for sign in (1, -1)}
    limits["hop", -1] = (12, 22)
    stand_in = pullin_stand_in(limits)

    def slow_first(executable, workdir, params_path, arguments):
        # the first walk's runs end last
        if plusargs_of(arguments)["via"] == "search" and float(plusargs_of(arguments)["cp_offset_v"]) > 0:
            time.sleep(0.01)
        return stand_in(executable, workdir, params_path, arguments)

    monkeypatch.setattr(deck, "idle_cores", lambda: 8)
    monkeypatch.setattr(model, "logic_executable", stand_in_executable)
    monkeypatch.setattr(rnm_sim, "run", slow_first)
    model.pullin_figures(tmp_path / "params.txt", tmp_path, 0.2)
    output = capsys.readouterr().out
    names = re.findall(r"^pullin_offset_mhz_(\w+) = ", output, re.M)
    assert names == ["search_plus", "search_minus", "hop_plus", "hop_minus"]
    runs = re.findall(r"^pull-in via (\w+), offset ([+-])", output, re.M)
    # each walk's runs stay together, in the walks' order
    assert runs == sorted(runs, key=lambda run: (model.PULLIN_VIAS.index(run[0]), run[1] == "-"))
    assert printed(output)["pullin_offset_mhz"] == 10


# cold lock under the pump's offset

def offset_lock_stand_in(static_ps=20.0, lost=(), failing=()):
    """Cold locks that settle 5 us after EN at 1 us to a static phase of static_ps times the
    offset's sign; the runs at (N, sign) in lost end outside LOCKED, those in failing raise."""
    def run(params_path, n, workdir, offset_v=None):
        sign = 1 if offset_v > 0 else -1
        if (n, sign) in failing:
            raise rnm_sim.SimulationError(f"no trace at N = {n}")
        time_s = np.linspace(0, 30e-6, 3001)
        error_s = np.where(time_s < 6e-6 + n * 1e-8, 80e-12, sign * static_ps * 1e-12)
        history = HELD if (n, sign) not in lost else replace(HELD, final_state=3, locked_entries=2)
        return rnm_sim.ColdLock(time_s, error_s, 1e-6, {}, history)
    return run


def test_offset_lock_times_settle_to_the_static_phase(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(deck, "idle_cores", lambda: 8)
    monkeypatch.setattr(model, "logic_executable", stand_in_executable)
    monkeypatch.setattr(rnm_sim, "cold_lock", offset_lock_stand_in())
    model.offset_lock(tmp_path / "params.txt", tmp_path, 0.25)
    output = capsys.readouterr().out
    figures = printed(output)
    assert figures["offset_lock_applied_v"] == pytest.approx(0.25)
    assert figures["offset_lock_final_ps_n13_minus"] == pytest.approx(-20.0)
    assert figures["offset_lock_us_n13_plus"] == pytest.approx(5.13, abs=0.02)
    assert figures["offset_lock_us"] == pytest.approx(5.25, abs=0.02)
    assert "offset_lock_worst: n25_" in output


@pytest.mark.parametrize("options", [{"lost": ((13, -1),)}, {"failing": ((20, 1),)}])
def test_an_offset_lock_that_does_not_count_leaves_out_the_worst(monkeypatch, capsys, tmp_path,
                                                                 options):
    monkeypatch.setattr(deck, "idle_cores", lambda: 8)
    monkeypatch.setattr(model, "logic_executable", stand_in_executable)
    monkeypatch.setattr(rnm_sim, "cold_lock", offset_lock_stand_in(**options))
    model.offset_lock(tmp_path / "params.txt", tmp_path, 0.3)
    output = capsys.readouterr().out
    assert "offset_lock_us" not in printed(output)
    assert "offset_lock: 1 of 26 runs do not count" in output
