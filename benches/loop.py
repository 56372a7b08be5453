#!/usr/bin/env python3
"""loop bench: the whole transistor deck preset near N = 25 settling from a reference phase error,
the blocks fitted at the preset's code, and the loop model's answer to the same error."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import characterise, deck  # noqa: E402
from model import compare, fit, measure  # noqa: E402
from model import loop as loop_model  # noqa: E402
from sim.preset import find_preset, logic_trim  # noqa: E402

N_RATIO = 25
F_TARGET = N_RATIO * deck.F_REF
SAMPLE_LEAD = 20e-12
# The tail's time constant reaches 16 reference cycles at ff, where 60 cycles left the run
# 1.00 ps from its final phase; 66 bring that to about 0.7 ps.
REF_CYCLES = 66
JUDGED_CYCLES = 10
SAVES = ["v(REF)", "v(xpll.smp)", "v(xpll.p0)", "v(xpll.n0)", "v(xpll.vctrl)", "i(Vdd)"]


def first_edge_ahead(crossings, delay):
    """The first REF edge after 2 ns whose sampling instant, delay after it, comes SAMPLE_LEAD
    ahead of one of the free-running ring's falling crossings."""
    crossings = np.asarray(crossings, dtype=float)
    usable = crossings[crossings > 2.0e-9 + delay + SAMPLE_LEAD]
    if usable.size == 0:
        raise deck.BenchError("the free-running preset run shows no falling crossing after 2 ns")
    return float(usable[0] - SAMPLE_LEAD - delay)


def closed_loop(corner, preset, trim):
    """Runs the loop from the preset with the first sample SAMPLE_LEAD ahead of a falling crossing.

    Before the first REF edge the deck is the free-running one of the preset search, so the
    crossing times of that run tell where the ring will be. The loop locks the falling zero
    crossing of P0 - N0 to the sampling instant, which trails REF by the pulser's delay.
    """
    first_edge = first_edge_ahead(preset["falling"], preset["delay"])
    stop = first_edge + REF_CYCLES * deck.T_REF + 0.2e-9
    deck.simulate(corner.directory, "closed_loop", lambda step: deck.top_deck(
        corner, "loop bench: closed loop from a reference phase error",
        deck.Controls(code=preset["code"], trim=trim),
        ref_first_edge=first_edge - 10e-12, stop=stop,
        saves=SAVES, initial=preset["initial"], step=step, wave_file="closed_loop.txt"))
    return measure.read_wrdata(corner.directory / "closed_loop.txt"), first_edge


def figures(wave, corner):
    """Count, wander and power over the last JUDGED_CYCLES sampling instants (SMP falling)."""
    time_axis = wave["time"]
    sampling = corner.vdd - wave["v(xpll.smp)"]
    lock = measure.lock_figures(time_axis, sampling, wave["v(xpll.p0)"], wave["v(xpll.n0)"],
                                N_RATIO, corner.vdd / 2, cycles=JUDGED_CYCLES)
    edges = measure.crossings(time_axis, sampling, corner.vdd / 2, +1)
    start, stop = edges[-JUDGED_CYCLES - 1], edges[-1]
    inside = (time_axis >= start) & (time_axis <= stop)
    supply = -np.trapezoid(wave["i(vdd)"][inside], time_axis[inside]) / (stop - start)
    return lock, supply * corner.vdd, edges


def error_history(wave, corner, edges):
    falling = measure.crossings(wave["time"], wave["v(xpll.p0)"] - wave["v(xpll.n0)"], 0.0, -1)
    errors = measure.phase_errors(edges, falling, 1 / F_TARGET)
    return errors


def model_history(params, preset, trim, measured):
    """The loop model's phase error after the same step, with the measured detector swing and
    pump transfer, and the gap to the transistors' history about its final phase."""
    final, distance, tau = compare.tail_fit(measured)
    step = measured[0] - final
    kfine, kpd = loop_model.at_code(params, preset["code"])
    loop = loop_model.from_params(params, kfine, trim, kpd=kpd)
    scale = {int(row[0]): row[1] for row in params["cp_scale"]}[trim]

    # the pump's offset only moves the final phase, which the tail fit removes
    pump = np.array(params["cp"], dtype=float)
    pump[:, 1] -= np.interp(0.0, pump[:, 0], pump[:, 1])
    predicted = loop_model.settle(
        loop, F_TARGET, step, measured.size - 1,
        detector=loop_model.triangle_detector(kpd, params["pd_swing_v"]),
        pump=loop_model.table_pump(pump, scale))
    gap = compare.largest_gap_pct(measured - final, predicted, step)
    return {"final": final, "distance": distance, "tau": tau, "step": step, "gap": gap,
            "model_end": abs(predicted[-1]), "kfine": kfine, "predicted": predicted}


def main():
    corner = deck.Corner.from_environment()
    preset = find_preset(corner, F_TARGET)

    # The model needs the DCO at the preset's code alone, so the fit leaves out the other codes.
    before = deck.child_cpu_minutes()
    result = characterise.characterise(corner, codes=[preset["code"]])
    params = fit.loop_params(result)
    if [int(row[0]) for row in params["dco"]] != [preset["code"]]:
        raise deck.BenchError(f"the fit holds codes {[row[0] for row in params['dco']]}, not the "
                              f"preset's code {preset['code']} alone")
    print(f"fit_kpd_v_per_rad = {result.kpd:.4g}")
    print(f"fit_cp_gain_ua_per_v = {fit.reference_gain(result.cp) * 1e6:.4g}")
    print(f"fit_sample_delay_ps = {result.sample_delay * 1e12:.4g}")
    print(f"fit_cpu_minutes = {deck.child_cpu_minutes() - before:.1f}")

    trim, counts = logic_trim(preset, params["vcal_v"], params["vmid_v"], corner.directory)
    wave, first_edge = closed_loop(corner, preset, trim)
    lock, power, edges = figures(wave, corner)
    errors = error_history(wave, corner, edges)
    try:
        model = model_history(params, preset, trim, errors)
    except (compare.CompareError, loop_model.LoopError) as error:
        raise deck.BenchError(f"the model comparison gives no figure: {error}") from error
    np.savetxt(corner.directory / "phase_error.txt",
               np.column_stack([edges, errors, np.interp(edges, wave["time"], wave["v(xpll.vctrl)"]),
                                model["predicted"] + model["final"]]),
               header="ref_edge_s phase_error_s vctrl_v model_phase_error_s")

    print(f"preset_code = {preset['code']}")
    print(f"preset_vctrl_v = {preset['vctrl']:.4f}")
    print(f"preset_f_ghz = {preset['f_free'] / 1e9:.5f}")
    print(f"preset_offset_mhz = {(preset['f_free'] - F_TARGET) / 1e6:.3f}")
    print(f"kfine_ghz_per_v = {preset['kfine'] / 1e9:.4f}")
    print(f"sample_delay_ps = {preset['delay'] * 1e12:.1f}")
    print(f"gain_counts = {counts}")
    print(f"pump_trim = {trim}")
    settled = np.mean(lock["errors_ps"])
    print(f"initial_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settled_error_ps = {settled:.2f}")
    print(f"initial_offset_ps = {errors[0] * 1e12 - settled:.2f}")
    print(f"lock_cycles_off = {lock['cycles_off']}")
    print(f"lock_wander_ps = {lock['wander_ps']:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"final_error_ps = {model['final'] * 1e12:.2f}")
    print(f"step_ps = {model['step'] * 1e12:.2f}")
    print(f"tail_tau_cycles = {model['tau']:.1f}")
    print(f"tail_distance_ps = {model['distance'] * 1e12:.3f}")
    print(f"model_distance_ps = {model['model_end'] * 1e12:.3f}")
    print(f"model_kfine_ghz_per_v = {model['kfine'] / 1e9:.4f}")
    print(f"model_error_pct = {model['gap']:.2f}")


if __name__ == "__main__":
    deck.run_command_bench("loop", main)
