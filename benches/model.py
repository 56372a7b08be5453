#!/usr/bin/env python3
"""model bench: every block fitted at the corner, cold lock of the logic with the real-number
models, and the sampled loop at the channels' ends with the trim that the logic chose."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck, rnm_sim  # noqa: E402
from model import fit, noise  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model.lock import LockError, lock_time  # noqa: E402
from model.measure import MeasureError  # noqa: E402

CHANNELS = range(13, 26)
LOOP_CHANNELS = (13, 25)


def cold_lock(params_path, folder):
    """Lock time of every channel from EN, taken from the model's phase error, and the logic's
    code, gain and trim at the end of each run."""
    # one folder, so the RTL and the models compile once for every channel
    workdir = folder / "cold_lock"
    try:
        rnm_sim.compile(workdir)
    except rnm_sim.SimulationError as error:
        raise deck.BenchError(f"the RTL with the models does not compile: {error}") from error

    times, finals, failures = {}, {}, []
    for n in CHANNELS:
        try:
            time_s, phase_error_s, en_time_s, finals[n] = rnm_sim.cold_lock(params_path, n, workdir)
            locked = float(lock_time(time_s, phase_error_s, en_time_s))
        except (rnm_sim.SimulationError, LockError) as error:
            failures.append(f"N = {n}: {error}")
            continue
        if not np.isfinite(locked) or locked < 0:
            failures.append(f"N = {n}: lock time {locked} s")
            continue
        times[n] = locked
        print(f"cold_lock_us_n{n} = {times[n] * 1e6:.3f}")

    if failures:
        raise deck.BenchError("cold lock fails on " + "; ".join(failures))
    worst = max(times, key=times.get)
    print(f"cold_lock_us = {times[worst] * 1e6:.3f}")
    print(f"cold_lock_worst_n = {worst}")
    return finals


def loop_figures(params, finals):
    """Bandwidth and peaking of the sampled loop at each end of the range, after trim; returns
    the loops."""
    bandwidths, peakings, loops = {}, {}, {}
    for n in LOOP_CHANNELS:
        state = finals[n]
        kfine, kpd = loop_model.at_code(params, state["final_code"])
        try:
            loop = loops[n] = loop_model.from_params(params, kfine, state["final_trim"], kpd=kpd)
            bandwidths[n] = loop_model.bandwidth(loop)
            peakings[n] = loop_model.peaking_db(loop)
            crossover, margin = loop_model.phase_margin(loop)
        except loop_model.LoopError as error:
            raise deck.BenchError(f"the loop at N = {n} gives no figure: {error}") from error
        print(f"loop_n{n}: code {state['final_code']}, gain {state['final_gain_counts']} counts, "
              f"trim {state['final_trim']}, kfine {kfine / 1e9:.3f} GHz/V, kpd {kpd:.3f} V/rad")
        print(f"bw_mhz_n{n} = {bandwidths[n] / 1e6:.3f}")
        print(f"peaking_db_n{n} = {peakings[n]:.3f}")
        print(f"crossover_mhz_n{n} = {crossover / 1e6:.3f}")
        print(f"phase_margin_deg_n{n} = {margin:.1f}")
    print(f"bw_min_mhz = {min(bandwidths.values()) / 1e6:.3f}")
    print(f"bw_max_mhz = {max(bandwidths.values()) / 1e6:.3f}")
    print(f"peaking_max_db = {max(peakings.values()):.3f}")
    return loops


def jitter(corner, params, loop):
    """The random-jitter estimate at 6.25 GHz through the loop that the logic trimmed at N = 25."""
    try:
        figures = noise.estimate(corner, params, loop, corner.directory)
    except (MeasureError, loop_model.LoopError) as error:
        raise deck.BenchError(f"the noise estimate gives no figure: {error}") from error
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def main():
    corner = deck.Corner.from_environment()
    params_path, _ = fit.fit_at_corner(corner, "model")
    finals = cold_lock(params_path, corner.directory)
    params = fit.read_params(params_path)
    loops = loop_figures(params, finals)
    jitter(corner, params, loops[25])


if __name__ == "__main__":
    deck.run_command_bench("model", main)
