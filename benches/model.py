#!/usr/bin/env python3
"""model bench: every block fitted at the corner, then cold lock of the logic with the real-number models."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck, rnm_sim  # noqa: E402
from model import fit  # noqa: E402
from model.lock import LockError, lock_time  # noqa: E402

CHANNELS = range(13, 26)


def cold_lock(params_path, folder):
    """Lock time of every channel from EN, taken from the model's phase error."""
    # one folder, so the RTL and the models compile once for every channel
    workdir = folder / "cold_lock"
    try:
        rnm_sim.compile(workdir)
    except rnm_sim.SimulationError as error:
        raise deck.BenchError(f"the RTL with the models does not compile: {error}") from error

    times, failures = {}, []
    for n in CHANNELS:
        try:
            time_s, phase_error_s, en_time_s = rnm_sim.cold_lock(params_path, n, workdir)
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


def main():
    corner = deck.Corner.from_environment()
    params_path = corner.directory / "params.txt"
    result = fit.characterise(corner)
    fit.write_params(params_path, result, "bench model through signoff, " + fit.describe_run(corner))
    for name, value in fit.figures(result).items():
        print(f"{name} = {value:.4g}")
    print(f"fit_cpu_minutes = {deck.child_cpu_minutes():.1f}")
    cold_lock(params_path, corner.directory)


if __name__ == "__main__":
    deck.run_command_bench("model", main)
