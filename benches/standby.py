#!/usr/bin/env python3
"""standby bench: supply power of the whole transistor deck in standby, at the lowest and highest code."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import deck  # noqa: E402
from model import measure  # noqa: E402

# the DAC sinks its current in standby, so the bounds of the code bound the power
CODES = (0, 1023)
FIRST_EDGE = 1.0e-9
JUDGED_CYCLES = 4
# the ring is stopped, so four times the loop benches' step still resolves the 20 ps REF edges
STEP_FACTOR = 4
# a running ring swings hundreds of millivolts
RUNNING_SWING = 0.05
STOP = FIRST_EDGE + (JUDGED_CYCLES + 1) * deck.T_REF + 0.5e-9
SAVES = ["v(REF)", "v(xpll.p0)", "v(xpll.n0)", "v(xpll.vring)", "i(Vdd)"]


def standby_run(corner, code):
    name = f"standby_{code}"
    deck.simulate(corner.directory, name, lambda step: deck.top_deck(
        corner, f"standby at code {code}", deck.Controls(code=code, standby=1, hold=1),
        ref_first_edge=FIRST_EDGE, stop=STOP, saves=SAVES, step=f"{float(step[:-1]) * STEP_FACTOR:g}p",
        wave_file=f"{name}.txt"))
    wave = measure.read_wrdata(corner.directory / f"{name}.txt")
    edges = measure.crossings(wave["time"], wave["v(ref)"], corner.vdd / 2, +1)
    if edges.size < JUDGED_CYCLES + 1:
        raise deck.BenchError(f"{name}: {edges.size} REF edges, {JUDGED_CYCLES + 1} are needed")
    start, stop = edges[-JUDGED_CYCLES - 1], edges[-1]
    # A stopped ring sits balanced, so P0 - N0 wanders across zero by microvolts; its swing
    # tells a stopped ring from a running one, where a count of crossings can't.
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    differential = wave["v(xpll.p0)"][inside] - wave["v(xpll.n0)"][inside]
    swing = float(np.ptp(differential))
    if swing > RUNNING_SWING:
        raise deck.BenchError(f"{name}: the ring still swings {swing * 1e3:.1f} mV in standby")
    power = measure.supply_power(wave["time"], wave["i(vdd)"], corner.vdd, start, stop)
    return power, float(np.max(wave["v(xpll.vring)"][inside])), swing


def main():
    corner = deck.Corner.from_environment()
    powers = {}
    for code in CODES:
        powers[code], vring, swing = standby_run(corner, code)
        print(f"standby_power_code{code}_mw = {powers[code] * 1e3:.4f}")
        print(f"standby_vring_code{code}_mv = {vring * 1e3:.2f}")
        print(f"standby_ring_swing_code{code}_mv = {swing * 1e3:.3f}")
    print(f"standby_power_mw = {max(powers.values()) * 1e3:.4f}")
    print(f"power_mw = {max(powers.values()) * 1e3:.4f}")


if __name__ == "__main__":
    deck.run_command_bench("standby", main)
