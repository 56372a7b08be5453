#!/usr/bin/env python3
"""relock bench: fit and filter leakage at the corner, then wake-up from standby in the RTL."""

import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import characterise, deck, leakage, rnm_sim  # noqa: E402
from model import fit, loop, standby  # noqa: E402
from model.lock import LockError, lock_time, read_trace  # noqa: E402

N = 25
STANDBY_CYCLES = leakage.STANDBY_CYCLES
STANDBY_S = leakage.STANDBY_S
MONITOR_WINDOW_CYCLES = 256
# the settled phase must hold over two monitor windows at the end of the run
SETTLED_S = 2 * MONITOR_WINDOW_CYCLES * deck.T_REF
# The stopped ring keeps no phase, so the restart phase is searched for the slowest relock:
# 32 phases at each lock level, then three zooms of 16 steps around the slowest of them all,
# down to 1/16384 cycle (0.01 ps at 6.25 GHz). A zoom at every level would cost about 6 CPU
# minutes more.
COARSE_PHASES = 32
ZOOM_LEVELS = 3
ZOOM_POINTS = 16
# the model's own droop must match the arithmetic within this share
MODEL_AGREEMENT = 0.01


def wake_up(executable, params_path, workdir, levels):
    """The standby case over the restart phases with the leakage of each level; returns
    {level: one dict of figures a phase}, the coarse phases first."""
    results = {item.level: [] for item in levels}
    currents = {item.level: item for item in levels}
    for level in results:
        (workdir / level).mkdir(parents=True, exist_ok=True)

    def relock_at(level, phase):
        runs = results[level]
        runs.append(wake_once(executable, params_path, workdir / level, len(runs), phase,
                              currents[level].c1_a, currents[level].vctrl_effective_a))
        return runs[-1]["relock_s"]

    try:
        standby.worst_phase_over(relock_at, list(results), COARSE_PHASES, ZOOM_LEVELS,
                                 ZOOM_POINTS)
    except rnm_sim.SimulationError as error:
        raise deck.BenchError(str(error)) from error
    return results


def wake_once(executable, params_path, workdir, index, phase, c1_leak_a, vctrl_leak_a):
    trace = workdir / f"wake_{index:03d}.txt"
    completed = rnm_sim.run(executable, workdir, params_path,
                            ["+case=standby_wake", f"+n={N}", f"+standby_cycles={STANDBY_CYCLES}",
                             f"+wake_phase={phase:.9f}", f"+c1_leak_a={c1_leak_a:.6e}",
                             f"+vctrl_leak_a={vctrl_leak_a:.6e}", f"+trace={trace}"])
    passed, reason = rnm_sim.verdict(completed, "standby_wake")
    if not passed:
        raise deck.BenchError(f"wake-up at restart phase {phase:.9f}: {reason}")
    wake_s = rnm_sim.figure(completed, "wake_s")
    try:
        time_s, error_s = read_trace(trace)
        relock_s = lock_time(time_s, error_s, wake_s, hold_s=SETTLED_S)
    except LockError as error:
        raise deck.BenchError(f"wake-up at restart phase {phase:.9f}: {error}") from error
    after = time_s >= wake_s
    figures = {name: rnm_sim.figure(completed, name)
               for name in ("relock_code", "relock_trim", "relock_gain_counts", "c1_droop_v",
                            "vctrl_move_v")}
    return {"phase": phase, "relock_s": float(relock_s), "first_error_s": float(error_s[after][0]),
            **figures}


def check_model(results, c1_droop_v, vctrl_move_v):
    """The model's own droop and VCTRL move must be the arithmetic's, so the leakage was applied."""
    for name, expected in (("c1_droop_v", c1_droop_v), ("vctrl_move_v", vctrl_move_v)):
        for result in results:
            if abs(result[name] - expected) > MODEL_AGREEMENT * abs(expected) + 1e-9:
                raise deck.BenchError(f"the model's {name} is {result[name]:.4e} V against "
                                      f"{expected:.4e} V at restart phase {result['phase']:.4f}")


def moved_runs(results, name):
    """Runs whose setting differs from the one that most runs ended at.

    A wake-up whose droop is large can end at a neighbouring code, through the frequency check
    or a search, and still relock in phase; its relock time counts as any other's, so the bench
    counts such runs rather than stopping on them."""
    values = [int(result[name]) for result in results]
    common = max(sorted(set(values)), key=values.count)
    return sum(value != common for value in values)


@dataclass
class LevelRelock:
    """The wake-ups with the leakage of one lock level."""
    currents: leakage.Standby
    results: list
    c1_droop_v: float
    wake_step_v: float
    code: int
    trim: int
    gain: int

    def slowest(self):
        return slowest_restart(self.results)


def slowest_restart(results):
    """The run that relocked last; the first of equal times."""
    if not results:
        raise deck.BenchError("no wake-up ran")
    times = [result["relock_s"] for result in results]
    if not all(np.isfinite(times)):
        raise deck.BenchError("a wake-up has no finite relock time")
    return results[int(np.argmax(times))]


def slowest_level(relocks):
    """The level whose slowest restart relocked last; the first of equal times."""
    if not relocks:
        raise deck.BenchError("no lock level ran")
    times = [relock.slowest()["relock_s"] for relock in relocks]
    return relocks[int(np.argmax(times))]


def relock_at_level(currents, results, result):
    """One level's wake-ups, checked against the arithmetic."""
    c1_droop_v = standby.droop(currents.c1_a, STANDBY_S, result.lpf_c1)
    check_model(results, c1_droop_v, currents.vctrl_move_v)
    # the settings are those of the run that sets the level's figure
    slowest = slowest_restart(results)
    return LevelRelock(currents, results, c1_droop_v,
                       standby.shared_step(result.lpf_c1, -c1_droop_v, result.lpf_c2,
                                           currents.vctrl_move_v),
                       int(slowest["relock_code"]), int(slowest["relock_trim"]),
                       int(slowest["relock_gain_counts"]))


def print_level(relock):
    level = relock.currents.level
    slowest = relock.slowest()
    print(f"relock_at_{level}_us = {slowest['relock_s'] * 1e6:.3f}")
    print(f"relock_worst_phase_at_{level} = {slowest['phase']:.6f}")
    print(f"relock_runs_at_{level} = {len(relock.results)}")
    print(f"c1_droop_at_{level}_mv = {relock.c1_droop_v * 1e3:.4f}")
    print(f"wake_step_at_{level}_mv = {relock.wake_step_v * 1e3:.4f}")
    print(f"relock_code_at_{level} = {relock.code}")
    print(f"relock_trim_at_{level} = {relock.trim}")
    print(f"relock_code_moved_runs_at_{level} = {moved_runs(relock.results, 'relock_code')}")


def main():
    corner = deck.Corner.from_environment()
    params_path, result = characterise.fit_at_corner(corner, "relock")
    print(f"ring_restart_ns = {result.ring_restart * 1e9:.2f}")

    # leakage in hold at each lock level
    measured, without = leakage.measure(corner, result)
    levels = leakage.standby_currents(measured, result.lpf_c2)
    leakage.print_figures(measured, without, levels)

    # wake-up in the RTL at each level
    started = deck.child_cpu_minutes()
    workdir = corner.directory / "relock"
    try:
        executable = rnm_sim.compile(workdir)
    except rnm_sim.SimulationError as error:
        raise deck.BenchError(str(error)) from error
    results = wake_up(executable, params_path, workdir, levels)
    relocks = [relock_at_level(currents, results[currents.level], result) for currents in levels]
    wake_minutes = deck.child_cpu_minutes() - started
    for relock in relocks:
        print_level(relock)
    worst_level = slowest_level(relocks)
    worst = worst_level.slowest()
    code, trim = worst_level.code, worst_level.trim

    # droop and bandwidth at the code in use
    params = fit.read_params(params_path)
    table = np.array(params["dco"])
    kfine = float(np.interp(code, table[:, 0], table[:, 2]))
    try:
        bandwidth = loop.bandwidth(loop.from_params(params, kfine, trim))
        boosted = loop.bandwidth(loop.from_params(params, kfine, trim, boost=True))
    except loop.LoopError as error:
        raise deck.BenchError(f"no bandwidth at code {code}, trim {trim}: {error}") from error

    # the level that gave the slowest relock
    currents = worst_level.currents
    print(f"standby_us = {STANDBY_S * 1e6:.1f}")
    print(f"relock_worst_level_v = {currents.volts:.4f}")
    print(f"vctrl_leak_effective_pa = {currents.vctrl_effective_a * 1e12:.3f}")
    print(f"c1_droop_mv = {worst_level.c1_droop_v * 1e3:.4f}")
    print(f"c1_droop_mhz = {worst_level.c1_droop_v * kfine / 1e6:.4f}")
    print(f"vctrl_move_mv = {currents.vctrl_move_v * 1e3:.4f}")
    print(f"wake_step_mv = {worst_level.wake_step_v * 1e3:.4f}")
    print(f"wake_error_mhz = {worst_level.wake_step_v * kfine / 1e6:.4f}")
    print(f"relock_code = {code}")
    print(f"relock_trim = {trim}")
    print(f"relock_gain_counts = {worst_level.gain}")
    print(f"kfine_ghz_per_v = {kfine / 1e9:.4f}")
    print(f"bw_mhz = {bandwidth / 1e6:.3f}")
    print(f"bw_boost_mhz = {boosted / 1e6:.3f}")

    coarse = [item["relock_s"] for item in worst_level.results[:COARSE_PHASES]]
    print(f"relock_runs = {sum(len(relock.results) for relock in relocks)}")
    print(f"relock_coarse_median_us = {statistics.median(coarse) * 1e6:.3f}")
    print(f"relock_coarse_max_us = {max(coarse) * 1e6:.3f}")
    print(f"relock_worst_phase = {worst['phase']:.6f}")
    print(f"relock_worst_first_error_ps = {worst['first_error_s'] * 1e12:.1f}")
    print(f"wake_cpu_minutes = {wake_minutes:.2f}")
    print(f"relock_us = {worst['relock_s'] * 1e6:.3f}")


if __name__ == "__main__":
    deck.run_command_bench("relock", main)
