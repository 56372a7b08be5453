#!/usr/bin/env python3
"""model bench: every block and the pump's offset at the corner, then the logic with the
real-number models (cold lock, rate hops, pull-in, cold lock under the pump's offset), and the
sampled loop at the channels' ends."""

import sys
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import characterise, deck, phase_noise, pump_offset, rnm_sim  # noqa: E402
from model import fit  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model.lock import (LockError, held_lock_reason, lock_time, lock_times,  # noqa: E402
                        read_trace)
from model.measure import MeasureError  # noqa: E402

CHANNELS = range(13, 26)
LOOP_CHANNELS = (13, 25)

# a cold lock counts as held where LOCKED lasts this long to the end of the 30 us run
COLD_LOCK_HELD_S = 10e-6

OFFSET_SIGMAS = 2
# the pump's offset at which every channel must still lock, and the seeds that give its sigma
LOCK_OFFSET_SIGMAS = 3
PUMP_OFFSET_SEEDS = 32
# a die's offset leaves a static phase, taken as the mean over the run's last microsecond
FINAL_PHASE_S = 1e-6

HOPS = ((13, 25), (25, 13), (13, 14))
HOP_HOLD_S = 1e-6
# the stale table is calibrated this far from the corner, toward the middle of -40 to 125 C
STALE_KELVIN = 20
MIDDLE_TEMP_C = 42.5

PULLIN_N = 25
PULLIN_GRID_MHZ = (5, 10, 15, 20, 25, 30, 40, 50)
PULLIN_VIAS = ("search", "hop")

# The channels' cold locks and the four pull-in walks are independent single-threaded Icarus
# runs, so two may run at a time, the second only while a core is idle (deck.CoreGate), as the
# fit's DCO decks do; their figures are printed in a fixed order whatever order the runs end in
RTL_WORKERS = 2


def logic_executable(workdir):
    try:
        return rnm_sim.compile(workdir)
    except rnm_sim.SimulationError as error:
        raise deck.BenchError(f"the RTL with the models does not compile: {error}") from error


def pump_offset_sigma(corner):
    """The pump's input-offset sigma over PUMP_OFFSET_SEEDS seeds at the corner, the largest over
    the trims and both BOOST levels."""
    missing = [name for name in ("vtsigma",) if name not in corner.params]
    if missing:
        raise deck.BenchError("no corner parameter " + ", ".join(missing) + " for the mismatch seeds")
    started = deck.child_cpu_minutes()
    # 32 seeds, not the corner's short run: the first 8 gave sigmas up to 28 % below
    # those of 32 on both pumps (hand runs at tt)
    offsets = pump_offset.measure(corner.directory / "pump_offset", corner.header,
                                  corner.netlist.read_text(), corner.params["vtsigma"],
                                  range(1, PUMP_OFFSET_SEEDS + 1))
    sigmas = pump_offset.spread(offsets)
    for (trim, boost), sigma in sigmas.items():
        print(f"pump_offset_sigma_v_trim_{trim}_boost_{boost} = {sigma:.4f}")
    sigma = max(sigmas.values())
    print(f"pump_offset_sigma_v = {sigma:.4f}")
    print(f"pump_offset_applied_v = {OFFSET_SIGMAS * sigma:.4f}")
    print(f"pump_offset_cpu_minutes = {deck.child_cpu_minutes() - started:.2f}")
    return sigma


def cold_lock(params_path, folder):
    """Lock time of every channel from EN, taken from the model's phase error, the same figure
    for the runs that hold LOCKED to their end, and the logic's code, gain and trim at the end
    of each run. A channel that gives no figure leaves out the worst of that figure, so its row
    fails as not measured, while the runs' finals still serve the loop figures."""
    # one folder, so the RTL and the models compile once for every channel
    workdir = folder / "cold_lock"
    logic_executable(workdir)

    gate = deck.CoreGate()

    def one(n):
        with gate.slot():
            return rnm_sim.cold_lock(params_path, n, workdir)

    runs = {}
    pool = ThreadPoolExecutor(max_workers=RTL_WORKERS)
    try:
        futures = {n: pool.submit(one, n) for n in CHANNELS}
        for n in CHANNELS:
            try:
                runs[n] = futures[n].result()
            except rnm_sim.SimulationError as error:
                print(f"cold lock at N {n}: {error}", file=sys.stderr)
    finally:
        pool.shutdown(cancel_futures=True)

    times, held = {}, {}
    for n in CHANNELS:
        if n not in runs:
            print(f"cold_lock_n{n}: no run (see the bench's error output)")
            continue
        run = runs[n]
        reasons = [held_lock_reason(run.history, COLD_LOCK_HELD_S)]
        try:
            times[n] = float(lock_time(run.time_s, run.phase_error_s, run.en_time_s))
            print(f"cold_lock_us_n{n} = {times[n] * 1e6:.3f}")
        except LockError as error:
            print(f"cold_lock_n{n}: no lock time, {error}")
            reasons.append("no lock time")
        reason = ", ".join(reason for reason in reasons if reason)
        if reason:
            print(f"cold_lock_held_n{n}: not counted, {reason}")
        else:
            held[n] = times[n]
            print(f"cold_lock_held_us_n{n} = {held[n] * 1e6:.3f}")

    print_worst("cold_lock", times)
    print_worst("cold_lock_held", held)
    return {n: run.finals for n, run in runs.items()}


def print_worst(name, times):
    """The worst of a figure over the channels, printed only when every channel gave one."""
    missing = [n for n in CHANNELS if n not in times]
    if missing:
        print(f"{name}: no figure, no value at N " + ", ".join(str(n) for n in missing))
        return
    worst = max(times, key=times.get)
    print(f"{name}_us = {times[worst] * 1e6:.3f}")
    print(f"{name}_worst_n = {worst}")


# rate hops

def stale_kelvin(temp_c):
    return STALE_KELVIN if temp_c < MIDDLE_TEMP_C else -STALE_KELVIN


def hop_times(hops, time_s, error_s, expected=None):
    """{(F, T): (seconds, searched)}: each hop from its write of N to the phase error staying
    within 10 ps for HOP_HOLD_S, judged on the trace up to the next write. With expected, the
    hops must be exactly those, in that order."""
    pairs = [(hop.source_n, hop.target_n) for hop in hops]
    if not pairs:
        raise deck.BenchError("the run printed no hop line")
    if expected is not None and pairs != list(expected):
        raise deck.BenchError(f"the run hopped {pairs}, not {list(expected)}")
    if len(set(pairs)) != len(pairs):
        raise deck.BenchError(f"the run hopped {pairs}, with a pair twice")
    try:
        times = lock_times(time_s, error_s, [hop.write_s for hop in hops], hold_s=HOP_HOLD_S)
    except LockError as error:
        raise deck.BenchError(str(error)) from error
    return {pair: (float(seconds), hop.searched) for pair, seconds, hop in zip(pairs, times, hops)}


def hop_case(executable, workdir, params_path, case, name, plusargs=()):
    """One hop case of the testbench; returns its hop lines and phase-error trace."""
    trace = workdir / f"{name}.txt"
    try:
        completed = rnm_sim.run(executable, workdir, params_path,
                                [f"+case={case}", f"+trace={trace}", *plusargs])
        passed, reason = rnm_sim.verdict(completed, case)
        if not passed:
            raise deck.BenchError(f"{name}: {reason}")
        return (rnm_sim.hops(completed.stdout), *read_trace(trace))
    except (rnm_sim.SimulationError, LockError) as error:
        raise deck.BenchError(f"{name}: {error}") from error


def hop_figures(params_path, folder, temp_c):
    """Hop time of each rate change from the stored table, with the table calibrated at the
    corner's temperature and 20 K off it, and through the search of an entry 300 MHz off."""
    workdir = folder / "hop"
    executable = logic_executable(workdir)

    stale = stale_kelvin(temp_c)
    print(f"hop_stale_k = {stale}")
    for label, kelvin in (("hop", 0), ("hop_stale", stale)):
        name = f"hop_sequence_k{kelvin}"
        with unjudged(label):
            hops, time_s, error_s = hop_case(executable, workdir, params_path, "hop_sequence", name,
                                             [f"+stale_k={kelvin}"])
            try:
                times = hop_times(hops, time_s, error_s, HOPS)
            except deck.BenchError as error:
                raise deck.BenchError(f"{name}: {error}") from error
            for (source, target), (seconds, searched) in times.items():
                print(f"{label}_us_{source}_to_{target} = {seconds * 1e6:.3f}")
                if searched:
                    print(f"{label} {source} to {target}: went through a search")
            (source, target), (seconds, _) = max(times.items(), key=lambda item: item[1][0])
            print(f"{label}_us = {seconds * 1e6:.3f}")
            print(f"{label}_worst_from = {source}")
            print(f"{label}_worst_to = {target}")

    with unjudged("hop_search"):
        hops, time_s, error_s = hop_case(executable, workdir, params_path, "hop_search", "hop_search")
        if len(hops) != 1 or not hops[0].searched:
            raise deck.BenchError(f"hop_search: one hop through a search expected, the run gave {hops}")
        try:
            seconds, _ = hop_times(hops, time_s, error_s)[hops[0].source_n, hops[0].target_n]
        except deck.BenchError as error:
            raise deck.BenchError(f"hop_search: {error}") from error
        print(f"hop_search_us = {seconds * 1e6:.3f}")


@contextmanager
def unjudged(label):
    """A hop or pull-in case that fails leaves its figures out, so their rows fail as not
    measured, while the fit, cold lock, loop and noise figures of the same run still count."""
    try:
        yield
    except (deck.BenchError, rnm_sim.SimulationError, LockError) as error:
        print(f"{label}: no figure: {error}", file=sys.stderr)
        print(f"{label}: no figure (see the bench's error output)")


# pull-in under the pump's offset

def pullin_limit(pulls_in, grid=PULLIN_GRID_MHZ):
    """The last grid value at which a hand-over error of either sign pulls in, walking up the
    grid to the first value at which one does not (0 if that is the first), and that value
    (None if every one pulls in). pulls_in(signed MHz) is not asked about -X once +X fails."""
    grid = list(grid)
    if not grid or grid[0] <= 0 or any(high <= low for low, high in zip(grid, grid[1:])):
        raise deck.BenchError(f"the pull-in grid must be positive and rise: {grid}")
    reached = 0
    for value in grid:
        if not (pulls_in(value) and pulls_in(-value)):
            return reached, value
        reached = value
    return reached, None


def pullin_run(executable, workdir, params_path, via, offset_v, handover_mhz, lines=None):
    """Hand-over at N = 25 with the given error, after a search or a hop, the pump's transfer
    shifted by offset_v; True when the loop pulls in without a new search. The run's line is
    printed, or kept in lines to be printed later."""
    what = f"pull-in via {via}, offset {offset_v:+.4f} V, error {handover_mhz:+g} MHz"
    plusargs = ["+case=pullin", f"+n={PULLIN_N}", f"+handover_mhz={handover_mhz:g}",
                f"+cp_offset_v={offset_v:.6f}", f"+via={via}"]
    try:
        completed = rnm_sim.run(executable, workdir, params_path, plusargs)
        passed, reason = rnm_sim.verdict(completed, "pullin")
        if passed:
            outcome = (f"pass, {rnm_sim.figure(completed, 'pullin_us'):.3f} us, "
                       f"{rnm_sim.figure(completed, 'corrections'):.0f} corrections")
        else:
            outcome = f"fail ({reason})"
    except rnm_sim.SimulationError as error:
        raise deck.BenchError(f"{what}: {error}") from error
    if lines is None:
        print(f"{what}: {outcome}")
    else:
        lines.append(f"{what}: {outcome}")
    return passed


def pullin_walk(executable, workdir, params_path, via, offset_v, gate):
    """One walk up the grid, each run through the gate; returns its figure and the lines of its
    runs."""
    lines = []

    def pulls_in(handover_mhz):
        with gate.slot():
            return pullin_run(executable, workdir, params_path, via, offset_v, handover_mhz,
                              lines=lines)

    figure, _ = pullin_limit(pulls_in)
    return figure, lines


def pullin_figures(params_path, folder, offset_v):
    """The largest hand-over error of either sign that pulls in, the worst over the offset's two
    signs and over the hand-over after a search and after a hop."""
    workdir = folder / "pullin"
    executable = logic_executable(workdir)
    walks = [(via, sign, label) for via in PULLIN_VIAS
             for sign, label in ((1, "plus"), (-1, "minus"))]
    figures = {}
    pool = ThreadPoolExecutor(max_workers=RTL_WORKERS)
    try:
        gate = deck.CoreGate()
        futures = {(via, sign): pool.submit(pullin_walk, executable, workdir, params_path, via,
                                            sign * offset_v, gate)
                   for via, sign, _ in walks}
        for via, sign, label in walks:
            figure, lines = futures[via, sign].result()
            for line in lines:
                print(line)
            figures[via, sign] = figure
            print(f"pullin_offset_mhz_{via}_{label} = {figure:g}")
    finally:
        pool.shutdown(cancel_futures=True)
    worst = min(figures, key=figures.get)
    print(f"pullin_offset_mhz = {figures[worst]:g}")
    print(f"pullin_offset_worst: via {worst[0]}, offset {worst[1] * offset_v:+.4f} V")


# cold lock on a die whose pump offset is three sigma of its mismatch

def settled_lock_time(run):
    """Time from EN to within 10 ps of the phase that the run ends at, and that phase."""
    late = run.time_s >= run.time_s[-1] - FINAL_PHASE_S
    if np.count_nonzero(late) < 2:
        raise LockError(f"fewer than 2 samples in the run's last {FINAL_PHASE_S * 1e6:g} us")
    final = float(np.mean(run.phase_error_s[late]))
    return float(lock_time(run.time_s, run.phase_error_s - final, run.en_time_s)), final


def offset_lock(params_path, folder, offset_v):
    """Cold lock at every channel with the pump's transfer shifted by +offset_v and by -offset_v.
    A run counts where it holds LOCKED as cold_lock_held asks; its time is that to within 10 ps
    of the static phase that the offset leaves. Any run that does not count leaves out the
    worst figure, so its row fails as not measured."""
    workdir = folder / "offset_lock"
    logic_executable(workdir)
    gate = deck.CoreGate()
    cases = [(n, sign, label) for n in CHANNELS for sign, label in ((1, "plus"), (-1, "minus"))]

    def one(n, sign):
        with gate.slot():
            return rnm_sim.cold_lock(params_path, n, workdir, offset_v=sign * offset_v)

    print(f"offset_lock_applied_v = {offset_v:.4f}")
    times, failed = {}, []
    pool = ThreadPoolExecutor(max_workers=RTL_WORKERS)
    try:
        futures = {(n, sign): pool.submit(one, n, sign) for n, sign, _ in cases}
        for n, sign, label in cases:
            name = f"n{n}_{label}"
            try:
                run = futures[n, sign].result()
            except rnm_sim.SimulationError as error:
                print(f"offset lock at N {n}, offset {sign * offset_v:+.4f} V: {error}",
                      file=sys.stderr)
                print(f"offset_lock_{name}: no run (see the bench's error output)")
                failed.append(name)
                continue
            reasons = [held_lock_reason(run.history, COLD_LOCK_HELD_S)]
            try:
                seconds, final = settled_lock_time(run)
                print(f"offset_lock_final_ps_{name} = {final * 1e12:.2f}")
            except LockError as error:
                reasons.append(f"no lock time, {error}")
            reason = ", ".join(reason for reason in reasons if reason)
            if reason:
                print(f"offset_lock_{name}: not counted, {reason}")
                failed.append(name)
            else:
                times[name] = seconds
                print(f"offset_lock_us_{name} = {seconds * 1e6:.3f}")
    finally:
        pool.shutdown(cancel_futures=True)
    if failed:
        print(f"offset_lock: {len(failed)} of {len(cases)} runs do not count ({', '.join(failed)})")
        return
    worst = max(times, key=times.get)
    print(f"offset_lock_us = {times[worst] * 1e6:.3f}")
    print(f"offset_lock_worst: {worst}")


def loop_figures(params, finals):
    """Bandwidth and peaking of the sampled loop at each end of the range, after trim; returns
    the loops."""
    bandwidths, peakings, loops = {}, {}, {}
    for n in LOOP_CHANNELS:
        if n not in finals:
            raise deck.BenchError(f"the loop at N = {n} gives no figure: its cold lock run failed")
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
        figures = phase_noise.estimate(corner, params, loop, corner.directory)
    except (MeasureError, loop_model.LoopError) as error:
        raise deck.BenchError(f"the noise estimate gives no figure: {error}") from error
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


def main():
    corner = deck.Corner.from_environment()
    params_path, _ = characterise.fit_at_corner(corner, "model")
    offset_sigma = pump_offset_sigma(corner)
    finals = cold_lock(params_path, corner.directory)
    started = deck.child_cpu_minutes()
    hop_figures(params_path, corner.directory, corner.temp)
    with unjudged("pullin_offset"):
        pullin_figures(params_path, corner.directory, OFFSET_SIGMAS * offset_sigma)
    print(f"hop_pullin_cpu_minutes = {deck.child_cpu_minutes() - started:.2f}")
    started = deck.child_cpu_minutes()
    with unjudged("offset_lock"):
        offset_lock(params_path, corner.directory, LOCK_OFFSET_SIGMAS * offset_sigma)
    print(f"offset_lock_cpu_minutes = {deck.child_cpu_minutes() - started:.2f}")
    params = fit.read_params(params_path)
    loops = loop_figures(params, finals)
    jitter(corner, params, loops[25])


if __name__ == "__main__":
    deck.run_command_bench("model", main)
