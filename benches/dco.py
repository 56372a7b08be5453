#!/usr/bin/env python3
"""dco bench: tuning curve, fine span and DAC steps under mismatch, on the whole transistor deck with REF held."""

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck, mismatch  # noqa: E402
from benches.preset import free_run  # noqa: E402
from model import steps  # noqa: E402

CURVE_CODES = [0] + list(range(31, 1023, 32)) + [1023]
SPAN_CODES = [0, 128, 256, 384, 512, 640, 768, 896, 1023]
FINE_LOW = 0.20
FINE_HIGH = 0.45
# the channels, 13 to 25 times 250 MHz
BAND_LOW = 3.25e9
BAND_HIGH = 6.25e9
# longer than the curve runs, because the shown step is a difference of two frequencies
STEP_RUN_STOP = 4.0e-9


def dac_steps(corner, curve):
    """Largest DAC step over every code and mismatch seed, from DC sweeps mapped through f(I).

    f(I) is the curve's frequency against the nominal DC current of the mirror's outputs at
    the curve's codes. At DC the ring sits at its balance point with VRING higher than when
    it runs, so the transient of the worst step shows how well the map holds.
    """
    missing = [name for name in ("mcseeds", "vtsigma") if name not in corner.params]
    if missing:
        raise deck.BenchError("no corner parameter " + ", ".join(missing) + " for the mismatch seeds")
    seeds = list(range(1, int(corner.params["mcseeds"]) + 1))
    sigma = corner.params["vtsigma"]
    netlists = mismatch.write_seed_netlists(corner, seeds, sigma)

    nominal = mismatch.sweep(corner, corner.netlist, "codes_nominal")
    codes = np.array([row[0] for row in curve], dtype=int)
    f_of_i = steps.frequency_of_current(nominal[codes], [row[1] for row in curve])

    currents = {seed: mismatch.sweep(corner, netlists[seed], f"codes_seed{seed}") for seed in seeds}
    frequencies = {seed: f_of_i(current) for seed, current in currents.items()}
    nominal_step, nominal_code = steps.largest_step(f_of_i(nominal))
    seed, code, step = steps.worst_seed(frequencies)
    forward, backward = steps.band_steps(frequencies, BAND_LOW, BAND_HIGH)

    columns = ([np.arange(mismatch.CODES), nominal] + [currents[number] for number in seeds]
               + [f_of_i(nominal)] + [frequencies[number] for number in seeds])
    names = (["code", "i_out_nominal_a"] + [f"i_out_seed{number}_a" for number in seeds]
             + ["f_nominal_hz"] + [f"f_seed{number}_hz" for number in seeds])
    np.savetxt(corner.directory / "dac_codes.csv", np.column_stack(columns), delimiter=",",
               header=",".join(names), comments="")

    # worst step in a transient, with the seed's mismatch
    seeded = dataclasses.replace(corner, netlist=netlists[seed])
    below = free_run(seeded, f"step_seed{seed}_{code}", deck.Controls(code=code, preset=1),
                     stop=STEP_RUN_STOP)
    above = free_run(seeded, f"step_seed{seed}_{code + 1}", deck.Controls(code=code + 1, preset=1),
                     stop=STEP_RUN_STOP)
    transient = above["f"] - below["f"]
    mapped = frequencies[seed][code]

    print(f"dac_step_max_mhz = {abs(step) / 1e6:.2f}")
    print(f"dac_step_worst_seed = {seed}")
    print(f"dac_step_worst_code = {code}")
    print(f"dac_step_worst_sign = {int(np.sign(step))}")
    print(f"dac_step_nominal_mhz = {abs(nominal_step) / 1e6:.2f}")
    print(f"dac_step_nominal_code = {nominal_code}")
    print(f"dac_step_seeds = {len(seeds)}")
    # the steps that a channel can meet, for the handover
    print(f"dac_step_band_forward_mhz = {forward[2] / 1e6:.2f}")
    print(f"dac_step_band_forward_seed = {forward[0]}")
    print(f"dac_step_band_forward_code = {forward[1]}")
    if backward is None:
        print("dac_step_band_backward_mhz = 0.00")
    else:
        print(f"dac_step_band_backward_mhz = {backward[2] / 1e6:.2f}")
        print(f"dac_step_band_backward_seed = {backward[0]}")
        print(f"dac_step_band_backward_code = {backward[1]}")
    print(f"dac_step_transient_mhz = {transient / 1e6:.2f}")
    print(f"dac_step_gap_mhz = {(transient - step) / 1e6:.2f}")
    print(f"dac_step_f_gap_pct = {(below['f'] / mapped - 1) * 100:.2f}")


def main():
    corner = deck.Corner.from_environment()

    curve = []
    for code in CURVE_CODES:
        run = free_run(corner, f"curve_{code}", deck.Controls(code=code, preset=1))
        curve.append((code, run["f"], run["vring"], run["vctrl"]))

    span = []
    for code in SPAN_CODES:
        low = free_run(corner, f"fine_low_{code}", deck.Controls(code=code), vctrl=FINE_LOW)
        high = free_run(corner, f"fine_high_{code}", deck.Controls(code=code), vctrl=FINE_HIGH)
        span.append((code, low["f"], high["f"], low["vctrl"], high["vctrl"]))

    np.savetxt(corner.directory / "tuning.csv", np.array(curve), delimiter=",",
               header="code,f_hz,vring_v,vctrl_v", comments="")
    np.savetxt(corner.directory / "fine_span.csv", np.array(span), delimiter=",",
               header="code,f_low_hz,f_high_hz,vctrl_low_v,vctrl_high_v", comments="")

    frequencies = np.array([row[1] for row in curve])
    spans = np.array([row[2] - row[1] for row in span])
    print(f"f_code_min_ghz = {frequencies[0] / 1e9:.4f}")
    print(f"f_code_max_ghz = {frequencies[-1] / 1e9:.4f}")
    print(f"fine_span_min_mhz = {spans.min() / 1e6:.1f}")
    print(f"fine_span_max_mhz = {spans.max() / 1e6:.1f}")

    dac_steps(corner, curve)


if __name__ == "__main__":
    deck.run_command_bench("dco", main)
