"""The noise runs of every source at one corner, and the jitter estimate that the model draws from
them."""

from dataclasses import replace
from pathlib import Path

import numpy as np

from sim import deck
from sim import noise_sources as sources
from sim.preset import free_run
from model import measure, steps
from model.measure import MeasureError
from model.noise import (GRID_PER_DECADE, NOTE, SUPPLY_NOISE_V, SUPPLY_STEP_V, band_grid,
                         buffer_level, channel_code, dbc, detector_level, isf_fit, isf_value,
                         jitter_figures, loglog, phase_steps, power_law_integral, pump_setting,
                         ring_phase_noise, shaped_levels, split_floor, supply_level, write_table)


# the sources, each as L(f) in 1/Hz at the output

def ring_cycle(signals, kicks):
    """The last whole cycle before the first kick: start, period, and the ring's nets over it."""
    t = signals["time"]
    differential = signals["ring.P0"] - signals["ring.N0"]
    rising = measure.crossings(t, differential, 0.0, 1)
    clean = rising[rising < kicks[0] - sources.KICK_WIDTH]
    if clean.size < 3:
        raise MeasureError("fewer than three ring cycles before the first kick")
    start, period = float(clean[-2]), float(clean[-1] - clean[-2])
    falling = measure.crossings(t, differential, 0.0, -1)
    falling = falling[(falling > start) & (falling < start + period)]
    if falling.size != 1:
        raise MeasureError(f"{falling.size} falling crossings of P0 - N0 in the bias cycle, not one")
    cycle = (t >= start) & (t <= start + period)
    return {"rising": rising, "start": start, "period": period,
            "supply": float(np.mean(signals["ring.VRING"][cycle])),
            # the detector samples P0 and N0 where they cross
            "common": float(np.interp(falling[0], t, signals["ring.P0"]))}


def ring_source(corner, runs, signals, kicks, cycle, supply_sensitivity, frequency, notes):
    """Free-running L(f) of the ring: ISF of P0 from the kicks, device noise at the bias points."""
    phases, steps = phase_steps(cycle["rising"], kicks, sources.KICK_WIDTH)
    coefficients = isf_fit(phases, steps / sources.KICK_CHARGE)
    notes += [f"kick_charge_c {sources.KICK_CHARGE:.3e}"]
    notes += [f"kick {x:.4f} {step:.6e}" for x, step in zip(phases, steps)]
    notes += [f"isf_coefficient_rad_per_c {value:.6e}" for value in coefficients]

    bias_phase = 2 * np.pi * np.arange(sources.BIAS_POINTS) / sources.BIAS_POINTS
    bias_time = cycle["start"] + bias_phase / (2 * np.pi) * cycle["period"]
    ports = [key.split(".", 1)[1] for key in signals if key.startswith("ring.")]
    bias = {port: np.interp(bias_time, signals["time"], signals[f"ring.{port}"]) for port in ports}
    devices, spectra = sources.ring_noise(corner, runs, bias)

    white = np.empty((len(devices), len(spectra)))
    flicker = np.empty((len(devices), len(spectra), frequency.size))
    for d, (name, _) in enumerate(devices):
        vector = sources.noise_vector("xring", name)
        for x, table in enumerate(spectra):
            total, slow = table[vector] ** 2, table[vector + "_1overf"] ** 2
            white[d, x] = float(np.median(total - slow))
            flicker[d, x] = loglog(frequency, table["frequency"], slow)
    legs = [supply_sensitivity if other == "VRING" else 0.0 for _, other in devices]
    free = ring_phase_noise(frequency, isf_value(coefficients, bias_phase), white, flicker, legs)
    notes += [f"ring_free_dbc {f:.0e} {level:.2f}" for f, level in zip(frequency[::GRID_PER_DECADE],
                                                                         dbc(free[::GRID_PER_DECADE]))]
    return free


def supply_source(corner, runs, code, cycle, params, loop, notes):
    """VCTRL-referred noise (V^2/Hz) of DAC, mirror, bias and gm, and the supply's sensitivity.

    The current into VRING is referred to VCTRL through the gain from VCTRL, so the measured fine
    gain turns it into frequency without a hand value for the ring's gain.
    """
    spectra, gain, contributions = sources.supply_noise(corner, runs, code, cycle["supply"],
                                                        params["vmid_v"])
    if gain.real <= 0:
        raise MeasureError(f"VCTRL does not raise the current into the ring's supply ({gain:.4g} A/V)")
    sensitivity = 2 * np.pi * loop.kfine / gain.real
    notes += [f"supply_gain_a_per_v {gain.real:.6e}",
              f"supply_sensitivity_rad_per_c {sensitivity:.6e}"]
    notes += [f"supply_share {block} {share:.4f}"
              for block, share in sources.block_shares(contributions).items()]
    return spectra, sensitivity


def vdd_source(corner, runs, code, params, frequency, notes):
    """The DCO's pushing at the channel's code with VCTRL held at VMID, 10 mV either side of the
    corner's supply, and the free-running L(f) that it gives."""
    moved = {}
    for sign in (+1, -1):
        run = free_run(replace(corner, directory=runs), f"vdd_{'high' if sign > 0 else 'low'}",
                       deck.Controls(code=code), vctrl=params["vmid_v"],
                       vdd_offset=sign * SUPPLY_STEP_V, stop=2.0e-9, settle=0.6e-9)
        moved[sign] = run["f"]
    pushing = steps.pushing(moved[+1], moved[-1], SUPPLY_STEP_V)
    notes += [f"supply_pushing_hz_per_v {pushing:.6e}",
              f"supply_noise_v_per_rthz {SUPPLY_NOISE_V:.3e}"]
    return pushing, supply_level(pushing, frequency)


def detector_source(corner, runs, params, loop, cycle, frequency, notes):
    """Input-referred L(f) of track-and-hold and pump from their noise runs at the loop's trim."""
    trim, boost = pump_setting(params, loop)
    held = sources.sampler_noise(corner, runs, params, cycle["common"], trim, boost)
    variance = power_law_integral(held["frequency"], held["onoise_spectrum"] ** 2)
    pump = sources.pump_noise(corner, runs, params, cycle["common"], trim, boost)
    floor, slow = split_floor(pump["frequency"], pump["onoise_spectrum"] ** 2)
    slow = loglog(frequency, pump["frequency"], slow)
    notes += [f"pump_trim {trim} boost {int(boost)}",
              f"sampled_common_mode_v {cycle['common']:.6f}",
              f"held_noise_v_rms {np.sqrt(variance):.6e}",
              f"pump_floor_a2_per_hz {floor:.6e}"]
    return detector_level(variance, slow, floor, loop)


def buffer_source(corner, runs, signals, kicks, cycle, frequency, notes):
    """L(f) that the output buffer adds, from each stage's charging current and noise at its
    crossing."""
    points = sources.buffer_points(signals, kicks[0] - sources.KICK_WIDTH, cycle["period"])
    currents, spectra = sources.buffer_noise(corner, runs, points)
    stages = []
    for stage, current, table in zip(points, currents, spectra):
        if not current > 0:
            raise MeasureError(f"no current charges buffer node {stage['node']} at its crossing")
        rise = stage["swing"] / (2 * stage["slew"])
        floor, slow = split_floor(table["frequency"], table["onoise_spectrum"] ** 2)
        stages.append((rise, current, floor, loglog(frequency, table["frequency"], slow)))
        notes.append(f"buffer_stage {stage['node']} half_swing_s {rise:.4e} current_a {current:.4e} "
                     f"floor_a2_per_hz {floor:.4e}")
    level, edge = buffer_level(frequency, stages)
    notes.append(f"buffer_edge_jitter_s {edge:.4e}")
    return level


# the estimate

def estimate(corner, params, loop, folder):
    """Jitter from 10 kHz to 100 MHz at 6.25 GHz by source, and the ring's phase noise at 1 MHz.

    Writes phase_noise.csv (L by source against offset) and noise_sources.txt (the measured
    sensitivities and noise) into folder. Every figure is an estimate, never a simulated jitter.
    """
    folder = Path(folder)
    runs = folder / "noise"
    runs.mkdir(parents=True, exist_ok=True)
    print(f"noise: {NOTE}")
    frequency = band_grid()
    code, f_expected = channel_code(params)
    notes = [f"# vioclk noise sources, {NOTE}",
             f"# corner {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
             f"dac_code {code}"]

    signals, kicks = sources.ring_transient(corner, runs, code, 1 / f_expected)
    cycle = ring_cycle(signals, kicks)
    notes += [f"ring_frequency_hz {1 / cycle['period']:.6e}", f"ring_supply_v {cycle['supply']:.6f}"]
    supply, supply_sensitivity = supply_source(corner, runs, code, cycle, params, loop, notes)
    ring = ring_source(corner, runs, signals, kicks, cycle, supply_sensitivity, frequency, notes)
    detector = detector_source(corner, runs, params, loop, cycle, frequency, notes)
    buffer = buffer_source(corner, runs, signals, kicks, cycle, frequency, notes)
    pushing, vdd = vdd_source(corner, runs, code, params, frequency, notes)

    vctrl = loglog(frequency, supply["frequency"], supply["inoise_spectrum"] ** 2)
    free = {"ring": ring, "vctrl": vctrl, "detector": detector, "buffer": buffer, "supply": vdd}
    levels = shaped_levels(loop, frequency, corner.temp, free)
    table = {name: dbc(value) for name, value in levels.items()}

    write_table(folder / "phase_noise.csv", frequency, table, corner)
    (folder / "noise_sources.txt").write_text("\n".join(notes) + "\n")
    return jitter_figures(frequency, table, ring, pushing)
