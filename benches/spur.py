#!/usr/bin/env python3
"""spur bench: the whole transistor deck in lock at N = 25, the ripple of the fine current through
the fine gain measured in the same run, and the sidebands of the ring's own zero crossings."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import deck  # noqa: E402
from sim.preset import find_preset, logic_trim  # noqa: E402
from model import measure, spur  # noqa: E402

N_RATIO = 25
F_TARGET = N_RATIO * deck.F_REF
SETTLE_CYCLES = 3
JUDGED_CYCLES = 7
# The ring's falling crossings sample its phase N times a reference period, so only harmonics
# below N / 2 can be told apart there, and the ring's own ripple at N * f_ref stays out.
HARMONICS = (N_RATIO - 1) // 2
# A fifth-order trend takes out a settling exponential of the loop; a quadratic left
# a thousandth of it at the first harmonic, which is more than the ripple itself.
TREND_ORDER = 5

# drain current of one of the transconductor's 16 equal output instances; the fine current
# into IIN is 16 times it in a run without mismatch
FINE_CURRENT = "@n.xpll.xgm.nnout_0[ids]"
FINE_INSTANCES = 16
SAVES = ["v(REF)", "v(xpll.smp)", "v(xpll.p0)", "v(xpll.n0)", "v(xpll.vctrl)", FINE_CURRENT]


def fine_gains(preset):
    """Fine gain in Hz/V and in Hz/A from the VMID and VCAL probes at the preset code."""
    at_mid, at_cal = preset["at_mid"], preset["at_cal"]
    current = FINE_INSTANCES * (at_cal["means"][FINE_CURRENT] - at_mid["means"][FINE_CURRENT])
    if current <= 0:
        raise deck.BenchError(f"the fine current does not rise from VMID to VCAL "
                              f"({current * 1e6:.3f} uA)")
    return preset["kfine"], (at_cal["f"] - at_mid["f"]) / current, current


def locked_run(corner, preset, trim):
    """The loop from the preset with the first sampling instant on a falling crossing."""
    crossings = preset["falling"]
    usable = crossings[crossings > 2.0e-9 + preset["delay"]]
    if usable.size == 0:
        raise deck.BenchError("the free-running preset run shows no falling crossing after 2 ns")
    first_edge = usable[0] - preset["delay"]
    stop = first_edge + (SETTLE_CYCLES + JUDGED_CYCLES) * deck.T_REF + 0.2e-9

    # the PULSE starts rising 10 ps ahead of its half-swing crossing
    deck.simulate(corner.directory, "locked", lambda step: deck.top_deck(
        corner, "spur bench: loop in lock from the preset",
        deck.Controls(code=preset["code"], trim=trim),
        ref_first_edge=first_edge - 10e-12, stop=stop,
        saves=SAVES, initial=preset["initial"], step=step, wave_file="locked.txt"))
    return spur.read_trace(corner.directory / "locked.txt", SAVES[1:])


def judged_window(wave, corner):
    sampling = measure.crossings(wave["time"], wave["v(xpll.smp)"], corner.vdd / 2, -1)
    if sampling.size < SETTLE_CYCLES + JUDGED_CYCLES + 1:
        raise deck.BenchError(f"{sampling.size} sampling instants, "
                              f"{SETTLE_CYCLES + JUDGED_CYCLES + 1} were expected")
    return sampling[SETTLE_CYCLES]


def output_sidebands(wave, start):
    """Sidebands of the phase of P0 - N0 at its falling crossings over the judged periods."""
    stop = start + JUDGED_CYCLES * deck.T_REF
    differential = wave["v(xpll.p0)"] - wave["v(xpll.n0)"]
    falling = measure.crossings(wave["time"], differential, 0.0, -1)
    falling = falling[(falling >= start) & (falling < stop)]
    cycles_off = abs(falling.size - N_RATIO * JUDGED_CYCLES)
    phase = spur.crossing_phase(falling, F_TARGET)
    amplitudes = spur.harmonic_fit(falling, phase, start, JUDGED_CYCLES, deck.F_REF, HARMONICS,
                                   TREND_ORDER)
    return spur.pm_sidebands(amplitudes), amplitudes, cycles_off


def main():
    corner = deck.Corner.from_environment()
    preset = find_preset(corner, F_TARGET, extra=[FINE_CURRENT])
    kfine, kfine_current, fine_step = fine_gains(preset)
    trim, counts = logic_trim(preset, preset["at_mid"]["vcal"], preset["at_mid"]["vmid"],
                               corner.directory)
    wave = locked_run(corner, preset, trim)
    start = judged_window(wave, corner)

    # fine current ripple through the fine gain
    current = spur.ripple_harmonics(wave["time"], FINE_INSTANCES * wave[FINE_CURRENT], start,
                                    JUDGED_CYCLES,
                                    deck.F_REF, HARMONICS, TREND_ORDER)
    sidebands = spur.fm_sidebands(kfine_current * current, deck.F_REF)
    harmonic, ref_spur = spur.worst(sidebands)

    # control voltage ripple through the fine gain in Hz/V, which includes the transconductor
    control = spur.ripple_harmonics(wave["time"], wave["v(xpll.vctrl)"], start, JUDGED_CYCLES,
                                    deck.F_REF, HARMONICS, TREND_ORDER)
    _, ref_spur_vctrl = spur.worst(spur.fm_sidebands(kfine * control, deck.F_REF))

    output, phase, cycles_off = output_sidebands(wave, start)
    output_harmonic, ref_spur_output = spur.worst(output)

    np.savetxt(corner.directory / "sidebands.txt",
               np.column_stack([np.arange(1, HARMONICS + 1), current, sidebands, control, phase,
                                output]),
               header="k fine_current_a ref_spur_dbc vctrl_v phase_rad ref_spur_output_dbc")

    print(f"preset_code = {preset['code']}")
    print(f"preset_vctrl_v = {preset['vctrl']:.4f}")
    print(f"pump_trim = {trim}")
    print(f"gain_counts = {counts}")
    print(f"kfine_ghz_per_v = {kfine / 1e9:.4f}")
    print(f"kfine_current_mhz_per_ua = {kfine_current / 1e12:.3f}")
    print(f"fine_current_step_ua = {fine_step * 1e6:.3f}")
    print(f"ref_spur_dbc = {ref_spur:.2f}")
    print(f"ref_spur_harmonic = {harmonic}")
    print(f"ref_spur_ripple_na = {current[harmonic - 1] * 1e9:.4f}")
    print(f"ref_spur_vctrl_dbc = {ref_spur_vctrl:.2f}")
    print(f"ref_spur_output_dbc = {ref_spur_output:.2f}")
    print(f"ref_spur_output_harmonic = {output_harmonic}")
    print(f"ref_spur_output_phase_fs = {phase[output_harmonic - 1] / (2 * np.pi * F_TARGET) * 1e15:.2f}")
    print(f"ref_spur_gap_db = {ref_spur_output - ref_spur:.2f}")
    print(f"judged_cycles_off = {cycles_off}")


if __name__ == "__main__":
    deck.run_command_bench("spur", main)
