#!/usr/bin/env python3
"""relock bench: fit and filter leakage at the corner, then wake-up from standby in the RTL."""

import statistics
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck, leakage, rnm_sim  # noqa: E402
from benches.logic import verdict  # noqa: E402
from model import fit, loop, standby  # noqa: E402
from model.lock import LockError, lock_time, read_trace  # noqa: E402

N = 25
STANDBY_CYCLES = 25000
STANDBY_S = STANDBY_CYCLES * deck.T_REF
MONITOR_WINDOW_CYCLES = 256
# the settled phase must hold over two monitor windows at the end of the run
SETTLED_S = 2 * MONITOR_WINDOW_CYCLES * deck.T_REF
# The stopped ring keeps no phase, so the restart phase is searched for the slowest relock:
# 32 phases, then three zooms of 16 steps, down to 1/16384 cycle (0.01 ps at 6.25 GHz).
COARSE_PHASES = 32
ZOOM_LEVELS = 3
ZOOM_POINTS = 16
# the model's own droop must match the arithmetic within this share
MODEL_AGREEMENT = 0.01


def effective_leak(table, vmid, c2_f):
    """The constant VCTRL discharge current that gives the same move over standby as the sweep,
    starting from VMID with C2 alone on the node."""
    move = standby.node_move(table["vctrl"], table["vctrl_total"], vmid, c2_f, STANDBY_S)
    return -move * c2_f / STANDBY_S, move


def wake_up(params_path, workdir, c1_leak_a, vctrl_leak_a):
    """The standby case over the restart phases; returns one dict of figures a phase."""
    results = []

    def relock_at(phase):
        results.append(wake_once(executable, params_path, workdir, len(results), phase,
                                 c1_leak_a, vctrl_leak_a))
        return results[-1]["relock_s"]

    try:
        executable = rnm_sim.compile(workdir)
        standby.worst_phase(relock_at, COARSE_PHASES, ZOOM_LEVELS, ZOOM_POINTS)
    except rnm_sim.SimulationError as error:
        raise deck.BenchError(str(error)) from error
    return results


def wake_once(executable, params_path, workdir, index, phase, c1_leak_a, vctrl_leak_a):
    trace = workdir / f"wake_{index:03d}.txt"
    completed = rnm_sim.run(executable, workdir, params_path,
                            ["+case=standby_wake", f"+n={N}", f"+standby_cycles={STANDBY_CYCLES}",
                             f"+wake_phase={phase:.9f}", f"+c1_leak_a={c1_leak_a:.6e}",
                             f"+vctrl_leak_a={vctrl_leak_a:.6e}", f"+trace={trace}"])
    passed, reason = verdict(completed, "standby_wake")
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


def one_setting(results, name):
    values = {int(result[name]) for result in results}
    if len(values) != 1:
        raise deck.BenchError(f"{name} differs between runs: {sorted(values)}")
    return values.pop()


def main():
    corner = deck.Corner.from_environment()
    params_path, result = fit.fit_at_corner(corner, "relock")
    print(f"ring_restart_ns = {result.ring_restart * 1e9:.2f}")

    # leakage in hold
    measured, without = leakage.measure(corner, result)
    leakage.print_figures(measured, without)
    c1_leak_a = standby.worst_signed(measured.table["c1"])
    vctrl_leak_a, vctrl_move_v = effective_leak(measured.table, result.vmid, result.lpf_c2)
    c1_droop_v = standby.droop(c1_leak_a, STANDBY_S, result.lpf_c1)
    print(f"vctrl_leak_effective_pa = {vctrl_leak_a * 1e12:.3f}")

    # wake-up in the RTL
    results = wake_up(params_path, corner.directory / "relock", c1_leak_a, vctrl_leak_a)
    check_model(results, c1_droop_v, vctrl_move_v)
    code = one_setting(results, "relock_code")
    trim = one_setting(results, "relock_trim")
    gain = one_setting(results, "relock_gain_counts")

    # droop and bandwidth at the code in use
    params = fit.read_params(params_path)
    table = np.array(params["dco"])
    kfine = float(np.interp(code, table[:, 0], table[:, 2]))
    wake_step_v = standby.shared_step(result.lpf_c1, -c1_droop_v, result.lpf_c2, vctrl_move_v)
    try:
        bandwidth = loop.bandwidth(loop.from_params(params, kfine, trim))
        boosted = loop.bandwidth(loop.from_params(params, kfine, trim, boost=True))
    except loop.LoopError as error:
        raise deck.BenchError(f"no bandwidth at code {code}, trim {trim}: {error}") from error

    print(f"standby_us = {STANDBY_S * 1e6:.1f}")
    print(f"c1_droop_mv = {c1_droop_v * 1e3:.4f}")
    print(f"c1_droop_mhz = {c1_droop_v * kfine / 1e6:.4f}")
    print(f"vctrl_move_mv = {vctrl_move_v * 1e3:.4f}")
    print(f"wake_step_mv = {wake_step_v * 1e3:.4f}")
    print(f"wake_error_mhz = {wake_step_v * kfine / 1e6:.4f}")
    print(f"relock_code = {code}")
    print(f"relock_trim = {trim}")
    print(f"relock_gain_counts = {gain}")
    print(f"kfine_ghz_per_v = {kfine / 1e9:.4f}")
    print(f"bw_mhz = {bandwidth / 1e6:.3f}")
    print(f"bw_boost_mhz = {boosted / 1e6:.3f}")

    coarse = [item["relock_s"] for item in results[:COARSE_PHASES]]
    worst = max(results, key=lambda item: item["relock_s"])
    print(f"relock_runs = {len(results)}")
    print(f"relock_coarse_median_us = {statistics.median(coarse) * 1e6:.3f}")
    print(f"relock_coarse_max_us = {max(coarse) * 1e6:.3f}")
    print(f"relock_worst_phase = {worst['phase']:.6f}")
    print(f"relock_worst_first_error_ps = {worst['first_error_s'] * 1e12:.1f}")
    print(f"relock_us = {worst['relock_s'] * 1e6:.3f}")


if __name__ == "__main__":
    deck.run_command_bench("relock", main)
