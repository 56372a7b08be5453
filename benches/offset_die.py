#!/usr/bin/env python3
"""offset_die bench: the whole transistor deck on a drawn die, its pump and bias carrying the
threshold offsets of the seed with the largest boosted pump offset of 32, the rest nominal,
handed over at the die's own code for 3.25 GHz with C1 and VCTRL at VMID and BOOST high, as
ACQUIRE has them."""

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop  # noqa: E402
from sim import deck, pump_offset  # noqa: E402
from sim.mismatch import seed_netlist  # noqa: E402
from sim.preset import find_preset, logic_trim  # noqa: E402
from model import measure  # noqa: E402

# the lowest rate, where the ring's sampled swing is smallest against the pump's offset
N_RATIO = 13
F_TARGET = N_RATIO * deck.F_REF
SEEDS = range(1, 33)
# the die is chosen by its boosted offset at TRIM 0
DRAW_TRIM = 0
# 75 reference cycles, the last 10 judged as the loop bench judges lock
REF_CYCLES = 75
JUDGED_CYCLES = 10
SAVES = loop.SAVES + ["v(xpll.vsp)", "v(xpll.vsn)"]
# the bias takes its offsets from a stream apart from the pump's, so the pump is the drawn die
BIAS_STREAM = 2


def draw(corner, sigma):
    """Every seed's boosted offset at DRAW_TRIM on the pump's offset deck, and the seed of the
    largest."""
    offsets = pump_offset.measure(corner.directory / "pump_offset", corner.header,
                                  corner.netlist.read_text(), sigma, SEEDS, trims=(DRAW_TRIM,),
                                  boosts=(1,))[DRAW_TRIM, 1]
    seed = int(np.argmax(np.abs(offsets))) + SEEDS[0]
    return seed, offsets


def die_corner(corner, seed, sigma):
    """The corner with its netlist replaced by the die's: the pump drawn as pump_offset draws the
    seed, the bias from its own stream of the same seed."""
    text, _ = seed_netlist(corner.netlist.read_text(), seed, sigma, cells=("sscp",))
    text, _ = seed_netlist(text, [seed, BIAS_STREAM], sigma, cells=("bias",))
    path = corner.directory / f"die_seed{seed}.spice"
    corner.directory.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return dataclasses.replace(corner, netlist=path)


def merged_offset(corner, die, trim):
    """The boosted offset at trim of the die's pump with each group of units merged, as the
    whole deck carries it (deck.merge_parallel: each group at its members' mean offset)."""
    folder = corner.directory / "pump_offset_merged"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "die_merged.spice"
    netlist.write_text(deck.merge_parallel(die.netlist.read_text()))
    return pump_offset.run_offsets(folder, "offset_merged", corner.header, netlist.name, (trim,),
                                   (1,))[trim, 1]


def handover(corner, preset, trim):
    """The run from the hand-over; returns the waveform and the step."""
    at_mid = preset["at_mid"]
    vmid = at_mid["vmid"]
    first_edge = loop.first_edge_ahead(at_mid["falling"], preset["delay"])
    stop = first_edge + REF_CYCLES * deck.T_REF + 0.2e-9
    initial = {**preset["initial"], "xpll.vctrl": vmid, "xpll.xlpf.c1t": vmid}
    ran = {}

    def make(step):
        ran["step"] = step
        # the PULSE starts rising 10 ps ahead of its half-swing crossing
        return deck.top_deck(
            corner, "offset_die bench: hand-over at the die's own code, BOOST high",
            deck.Controls(code=preset["code"], trim=trim, boost=1),
            ref_first_edge=first_edge - 10e-12, stop=stop, saves=SAVES, initial=initial,
            step=step, wave_file="offset_die.txt")

    deck.simulate(corner.directory, "offset_die", make)
    return measure.read_wrdata(corner.directory / "offset_die.txt"), ran["step"]


def main():
    corner = deck.Corner.from_environment()
    if "vtsigma" not in corner.params:
        raise deck.BenchError("no corner parameter vtsigma for the mismatch seeds")
    sigma = corner.params["vtsigma"]
    seed, offsets = draw(corner, sigma)
    die = die_corner(corner, seed, sigma)
    preset = find_preset(die, F_TARGET)
    at_mid = preset["at_mid"]
    trim, counts = logic_trim(preset, at_mid["vcal"], at_mid["vmid"], corner.directory)
    # the die's own offset at the trim that the logic sets, drawn and as the whole deck carries
    # it, each group of units merged: the transient of a deck with the 486 pump devices drawn
    # would take about twice as long
    at_trim = pump_offset.measure(corner.directory / "pump_offset_die", corner.header,
                                  corner.netlist.read_text(), sigma, [seed], trims=(trim,),
                                  boosts=(1,))[trim, 1][0]
    merged = merged_offset(corner, die, trim)

    before = deck.child_cpu_minutes()
    wave, step = handover(die, preset, trim)
    minutes = deck.child_cpu_minutes() - before
    time_axis = wave["time"]
    sampling = corner.vdd - wave["v(xpll.smp)"]
    lock = measure.lock_figures(time_axis, sampling, wave["v(xpll.p0)"], wave["v(xpll.n0)"],
                                N_RATIO, corner.vdd / 2, cycles=JUDGED_CYCLES)
    edges = measure.crossings(time_axis, sampling, corner.vdd / 2, +1)
    late = time_axis >= edges[-JUDGED_CYCLES - 1]
    differential = wave["v(xpll.p0)"] - wave["v(xpll.n0)"]
    swing = float(np.max(differential[late]) - np.min(differential[late])) / 2
    f_end = measure.frequency(time_axis, differential, 0.0, start=edges[-2], stop=edges[-1])

    print(f"offset_sigma_v = {np.std(offsets, ddof=1):.4f}")
    print(f"die_seed = {seed}")
    print(f"die_offset_v = {offsets[seed - SEEDS[0]]:+.4f}")
    print(f"die_offset_at_trim_v = {at_trim:+.4f}")
    print(f"die_offset_merged_at_trim_v = {merged:+.4f}")
    print(f"preset_code = {preset['code']}")
    print(f"preset_f_mid_mhz_off = {(at_mid['f'] - F_TARGET) / 1e6:+.3f}")
    print(f"gain_counts = {counts}")
    print(f"pump_trim = {trim}")
    print(f"vmid_v = {at_mid['vmid']:.5f}")
    print(f"ring_sampled_swing_v = {swing:.4f}")
    print(f"offset_over_swing = {abs(merged) / swing:.3f}")
    print(f"vctrl_end_v = {float(wave['v(xpll.vctrl)'][-1]):.5f}")
    print(f"end_frequency_error_mhz = {(f_end - F_TARGET) / 1e6:+.3f}")
    print(f"lock_cycles_off = {lock['cycles_off']}")
    print(f"lock_wander_ps = {lock['wander_ps']:.3f}")
    print(f"transient_step_ps = {float(step.rstrip('p')):g}")
    print(f"transient_cpu_minutes = {minutes:.2f}")


if __name__ == "__main__":
    deck.run_command_bench("offset_die", main)
