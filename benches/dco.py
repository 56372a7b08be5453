#!/usr/bin/env python3
"""dco bench: tuning curve, fine span, DAC steps, range and output duty under mismatch, and supply pushing, on the whole transistor deck with REF held."""

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import buffer_runs, deck, duty_detector, duty_search, mismatch  # noqa: E402
from sim.buffer_runs import bias_error, shunted_run  # noqa: E402
from sim.preset import free_run  # noqa: E402
from model import measure, steps  # noqa: E402

# Every 64 codes: on the dco run of the whole deck at tt, halving the 33 codes of the curve moved
# the largest DAC step that f(I) maps by 0.1 % (24.01 against 24.03 MHz, 24.04 in the transient).
CURVE_CODES = [0] + list(range(63, 1023, 64)) + [1023]
SPAN_CODES = [0, 128, 256, 384, 512, 640, 768, 896, 1023]
FINE_LOW = 0.20
FINE_HIGH = 0.45
# the channels, 13 to 25 times 250 MHz
BAND_LOW = 3.25e9
BAND_HIGH = 6.25e9
# The ring's periods settle within 0.6 ns of its start, and code 0 runs longer to give three whole
# periods after that. Their spread after it was 0.04, 0.02 and 0.10 % at most at tt, ss and ff
# over the curve and span runs, and a run fails above the block fit's 0.5 %.
CURVE_SETTLE = 0.6e-9
CURVE_STOP = 2.0e-9
CURVE_STOP_LOWEST = 2.6e-9
CURVE_SPREAD = 0.005
# longer than the curve runs, because the shown step is a difference of two frequencies
STEP_RUN_STOP = 4.0e-9

# output duty at the top channel
DUTY_TARGET = 6.25e9
DUTY_SETTLE = 0.4e-9
DUTY_CYCLES = 8
PRESET_STEP = 0.015
# supply pushing, 10 mV either side of the corner's supply, and the temperature range's ends
PUSH_STEP = 0.010
PUSH_TOLERANCE = 3e6
PUSH_SEARCH_STEPS = 4
# The merged netlist's DC levels lay 0.005 mV from the drawn one's at ff (hand run), and up to
# 0.17 mV with the current path drawn as instances; a gap this large (volts) fails the bench.
MERGED_GAP = 5e-4
TEMPERATURE_ENDS = (-40.0, 125.0)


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
    # the sweeps take every deck with its parallel devices merged, a seeded group at the mean
    # of its members' offsets
    merged = {seed: deck.merged_netlist(dataclasses.replace(corner, netlist=netlists[seed]))
              for seed in seeds}
    print(f"devices_drawn = {deck.device_count(corner.netlist)}")
    print(f"devices_merged = {deck.device_count(deck.merged_netlist(corner))}")
    print(f"devices_seeded_merged_max = {max(deck.device_count(path) for path in merged.values())}")

    nominal = mismatch.sweep(corner, deck.merged_netlist(corner), "codes_nominal")
    codes = np.array([row[0] for row in curve], dtype=int)
    f_of_i = steps.frequency_of_current(nominal[codes], [row[1] for row in curve])

    currents = {seed: mismatch.sweep(corner, merged[seed], f"codes_seed{seed}") for seed in seeds}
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

    # the ends of the range on a die three sigma out, from the seeds' spread about the nominal
    f_nominal = f_of_i(nominal)
    low, high, sigma_low, sigma_high = steps.three_sigma_ends(
        f_nominal[0], f_nominal[-1], [frequencies[number][0] for number in seeds],
        [frequencies[number][-1] for number in seeds])
    print(f"f_code_min_3sigma_ghz = {low / 1e9:.4f}")
    print(f"f_code_max_3sigma_ghz = {high / 1e9:.4f}")
    print(f"f_code_min_seed_sigma_mhz = {sigma_low / 1e6:.1f}")
    print(f"f_code_max_seed_sigma_mhz = {sigma_high / 1e6:.1f}")
    merged_check(corner, nominal)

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
    return netlists, frequencies, f_of_i(nominal)


def merged_check(corner, nominal):
    """The merged netlists against the drawn one at DC: the sweeps' at codes 0 and 1023, and
    the transients', with the DAC written for each code, at codes 0, 511 and 1022.

    The f(I) map pairs the transients' frequencies with the sweeps' DC currents, so each of
    them must be the drawn circuit at the corner.
    """
    merged = deck.merged_netlist(corner)
    levels = mismatch.sweep_levels(corner, merged, "codes_merged")
    drawn = mismatch.sweep_levels(corner, corner.netlist, "codes_drawn")
    gap = max(abs(levels[node] - drawn[node]).max() for node in drawn)
    print(f"merged_netlist_gap_mv = {gap * 1e3:.4f}")
    if gap > MERGED_GAP:
        raise deck.BenchError(f"the merged netlist's levels at codes 0 and 1023 lie {gap * 1e3:.3f} mV "
                              f"from the drawn one's, more than {MERGED_GAP * 1e3:g} mV")

    codes = (0, 511, 1022)
    drawn = mismatch.sweep_levels(corner, corner.netlist, "codes_drawn_written", codes)
    written_gap = 0.0
    for index, code in enumerate(codes):
        written = deck.merged_netlist(corner, code=code)
        levels = mismatch.sweep_levels(corner, written, f"codes_written_{code}", (code,))
        written_gap = max(written_gap, *(abs(levels[node][0] - drawn[node][index]) for node in drawn))
    print(f"written_netlist_gap_mv = {written_gap * 1e3:.4f}")
    print(f"devices_written_code_{codes[1]} = {deck.device_count(deck.merged_netlist(corner, code=codes[1]))}")
    if written_gap > MERGED_GAP:
        raise deck.BenchError(f"the netlist with the DAC written for its code lies {written_gap * 1e3:.3f} mV "
                              f"from the drawn one at codes {codes}, more than {MERGED_GAP * 1e3:g} mV")


def output_duty(corner, curve, netlists, frequencies, nominal):
    """Duty of OUTP, OUTN and OUTP - OUTN at the code whose mapped frequency is nearest
    6.25 GHz, without mismatch and for each seed with mismatch on every device of the IP's cells.

    Each side of the buffer feeds its own CMOS clock tree, which switches near VDD/2, and a
    differential receiver switches where OUTP - OUTN crosses zero, so all three are judged.

    Each input stage of the buffer is AC coupled and biased at its trip point by a 1 MOhm
    feedback resistor, and that bias settles over a few nanoseconds, longer than a run. Every judged
    run therefore starts with ring phase 1 (P1, N1) at levels that charge the coupling
    capacitors to their running values: the operating point then puts each gate at its trip
    point, and the levels lie below the ring's running mean by the few millivolts that the gate
    sits away from it when running. They come from the bias error of the input stages, which
    is zero in the running state: one secant step between two short runs of the nominal die,
    then one correction for each seed from one short run at the nominal levels.
    """
    sigma = corner.params["vtsigma"]
    output_netlists = mismatch.write_output_netlists(corner, netlists, sigma)
    codes = {seed: int(np.argmin(np.abs(frequency - DUTY_TARGET)))
             for seed, frequency in frequencies.items()}
    nominal_code = int(np.argmin(np.abs(nominal - DUTY_TARGET)))

    # start levels of the nominal die, the first guess half the running VRING
    ring = np.interp(DUTY_TARGET, [row[1] for row in curve], [row[2] for row in curve])
    guess = np.full(2, ring / 2)
    low, _ = bias_error(corner, "duty_preset_low", nominal_code, guess - PRESET_STEP)
    high, nominal_start = bias_error(corner, "duty_preset_high", nominal_code, guess, keep_op=True)
    slope = (high - low) / PRESET_STEP
    if np.any(slope <= 0):
        raise deck.BenchError("buffer bias error does not rise with the start level "
                              f"(slopes {slope[0]:.3g} and {slope[1]:.3g})")
    levels = guess - high / slope

    stop = DUTY_SETTLE + (DUTY_CYCLES + 2) / DUTY_TARGET

    def judge(run_corner, name, code, start, nodeset, duty=0):
        shunted_run(run_corner, name, code, start, stop, DUTY_SETTLE, nodeset=nodeset, duty=duty)
        return measure.output_duty(corner.directory / f"{name}.txt", corner.vdd, DUTY_SETTLE,
                                   DUTY_CYCLES)

    nominal_duty, nominal_drift, nominal_f = judge(corner, "duty_nominal", nominal_code, levels,
                                                   nominal_start)
    dies = {"nominal": (corner, "duty_nominal", nominal_code, levels, nominal_start, nominal_duty)}
    print(f"devices_duty_nominal = {deck.device_count(deck.merged_netlist(corner, code=nominal_code))}")
    duties, drifts, runs = {}, {}, {}
    for seed, code in codes.items():
        seeded = dataclasses.replace(corner, netlist=output_netlists[seed])
        solved = [die[4] for die in dies.values()]
        error, seed_start = bias_error(seeded, f"duty_preset_seed{seed}", code, levels, keep_op=True,
                                       neighbours=solved)
        duty, drift, runs[seed] = judge(seeded, f"duty_seed{seed}", code, levels - error / slope,
                                        seed_start)
        dies[seed] = (seeded, f"duty_seed{seed}", code, levels - error / slope, seed_start, duty)
        duties.update({(seed, output): value for output, value in duty.items()})
        drifts.update({(seed, output): value for output, value in drift.items()})
    seeded_decks = [deck.merged_netlist(dataclasses.replace(corner, netlist=output_netlists[seed]),
                                        code=code) for seed, code in codes.items()]
    print(f"devices_duty_seeded_max = {max(deck.device_count(path) for path in seeded_decks)}")
    (seed, output), duty, error = measure.worst_duty(duties)
    _, _, nominal_error = measure.worst_duty(nominal_duty)
    drift = max(abs(value) for value in [*drifts.values(), *nominal_drift.values()])

    outputs = list(nominal_duty)
    rows = [["nominal", nominal_code, nominal_f] + [nominal_duty[name] for name in outputs]]
    rows += [[number, codes[number], runs[number]] + [duties[(number, name)] for name in outputs]
             for number in codes]
    with open(corner.directory / "duty.csv", "w", encoding="ascii") as handle:
        handle.write("seed,code,f_hz," + ",".join(f"duty_{name}_pct" for name in outputs) + "\n")
        handle.writelines(",".join(f"{value}" for value in row) + "\n" for row in rows)

    # the worst output by its place: 1 OUTP, 2 OUTN, 3 OUTP - OUTN
    print(f"duty_error_max_pct = {error:.2f}")
    print(f"duty_worst_pct = {duty:.2f}")
    print(f"duty_worst_seed = {seed}")
    print(f"duty_worst_output = {outputs.index(output) + 1}")
    print(f"duty_worst_f_ghz = {runs[seed] / 1e9:.4f}")
    print(f"duty_nominal_error_pct = {nominal_error:.2f}")
    for name, label in zip(outputs, ("outp", "outn", "diff")):
        print(f"duty_nominal_{label}_pct = {nominal_duty[name]:.2f}")
    print(f"duty_nominal_f_ghz = {nominal_f / 1e9:.4f}")
    print(f"duty_drift_max_pct = {drift:.3f}")
    print(f"duty_cycles = {DUTY_CYCLES}")
    print(f"duty_seeds = {len(codes)}")
    trimmed_duty(corner, dies, judge)
    print(f"duty_shunted_runs = {len(buffer_runs.SHUNTED)}")


def trim_name(name, trim):
    return name if trim == 0 else f"{name}_trim{'m' if trim < 0 else 'p'}{abs(trim)}"


def trimmed_duty(corner, dies, judge):
    """Duty of every die with the trim that the logic's search reaches from that die's detector;
    dies holds each die's run corner, run name, code, start levels, nodeset and untrimmed duty.

    The search is the RTL's own (sim/duty_search.py runs it in Icarus). Its decision at a code
    comes from the transistors: mean(OUTP) - mean(OUTN) over the judged periods of a whole-deck
    run at that code, against the detector's flip points from a run of the detector alone on
    the same die. Each code that the search asks for gets its run, so the code it ends on has
    one, and that run's duty is the trimmed duty. The filters are taken as settled.
    """
    vdd = corner.vdd
    results, total_runs = {}, 0
    for die, (run_corner, name, code, start, nodeset, untrimmed) in dies.items():
        path = lambda trim: corner.directory / f"{trim_name(name, trim)}.txt"  # noqa: E731
        runs = {}

        def mean_difference(trim):
            if trim not in runs:
                if trim != 0:
                    judge(run_corner, trim_name(name, trim), code, start, nodeset, duty=trim)
                runs[trim] = measure.output_mean_difference(path(trim), DUTY_SETTLE, DUTY_CYCLES)
            return runs[trim]

        f0, f1 = duty_detector.flip_points(run_corner, run_corner.netlist)
        found = duty_search.search(corner.directory / f"duty_search_{die}", mean_difference, f0, f1)
        # a search that ends at a limit restores its start, the untrimmed code
        if found.code not in runs:
            mean_difference(found.code)
        duty, _, frequency = measure.output_duty(path(found.code), vdd, DUTY_SETTLE, DUTY_CYCLES)
        total_runs += len(runs) - 1
        results[die] = dict(trim=found.code, duty=duty, untrimmed=untrimmed, f=frequency,
                            f0=f0, f1=f1, steps=found.steps, visited=found.visited,
                            limit=found.limit)

    def modes(duty):
        a, b = duty["OUTP"] - 50.0, duty["OUTN"] - 50.0
        return (a + b) / 2, (a - b) / 2

    seeds = [die for die in results if die != "nominal"]
    errors = {die: measure.worst_duty(results[die]["duty"]) for die in results}
    worst = max(seeds, key=lambda die: errors[die][2])
    (output, duty_worst, error_worst) = errors[worst]
    outputs = list(results[worst]["duty"])
    # mean difference per percent of differential duty, 2 VDD / 100
    per_pct = 2 * vdd / 100
    residuals = {die: (results[die]["f0"] + results[die]["f1"]) / 2 for die in results}
    spans = {die: max(abs(results[die]["f0"]), abs(results[die]["f1"])) for die in results}

    print(f"duty_trimmed_error_max_pct = {error_worst:.2f}")
    print(f"duty_trimmed_worst_seed = {worst}")
    print(f"duty_trimmed_worst_output = {outputs.index(output) + 1}")
    print(f"duty_trimmed_worst_pct = {duty_worst:.2f}")
    print(f"duty_trimmed_worst_trim = {results[worst]['trim']}")
    print(f"duty_trimmed_nominal_error_pct = {errors['nominal'][2]:.2f}")
    print(f"duty_trimmed_nominal_trim = {results['nominal']['trim']}")
    for die in seeds:
        print(f"duty_trim_seed{die} = {results[die]['trim']}")
    print(f"duty_trim_codes_min = {min(results[die]['trim'] for die in results)}")
    print(f"duty_trim_codes_max = {max(results[die]['trim'] for die in results)}")
    print(f"duty_trim_steps_max = {max(results[die]['steps'] for die in results)}")
    print(f"duty_trim_runs = {total_runs}")
    print(f"duty_trim_limits = {sum(bool(result['limit']) for result in results.values())}")
    print(f"duty_common_untrimmed_max_pct = "
          f"{max(abs(modes(results[die]['untrimmed'])[0]) for die in seeds):.2f}")
    print(f"duty_differential_untrimmed_max_pct = "
          f"{max(abs(modes(results[die]['untrimmed'])[1]) for die in seeds):.2f}")
    print(f"duty_common_trimmed_max_pct = "
          f"{max(abs(modes(results[die]['duty'])[0]) for die in seeds):.2f}")
    print(f"duty_differential_trimmed_max_pct = "
          f"{max(abs(modes(results[die]['duty'])[1]) for die in seeds):.2f}")
    print(f"duty_detector_flip_max_mv = {max(spans.values()) * 1e3:.2f}")
    print(f"duty_detector_residual_max_mv = {max(abs(value) for value in residuals.values()) * 1e3:.3f}")
    print(f"duty_detector_residual_max_pct = "
          f"{max(abs(value) for value in residuals.values()) / per_pct:.3f}")
    print(f"duty_detector_flip_sigma_mv = "
          f"{np.std([results[die]['f0'] for die in seeds], ddof=1) * 1e3:.2f}")

    with open(corner.directory / "duty_trimmed.csv", "w", encoding="ascii") as handle:
        handle.write("die,trim,steps,f0_mv,f1_mv,f_hz," +
                     ",".join(f"duty_{name}_pct" for name in outputs) + ",visited\n")
        for die, result in results.items():
            handle.write(",".join([str(die), str(result["trim"]), str(result["steps"]),
                                   f"{result['f0'] * 1e3:.4f}", f"{result['f1'] * 1e3:.4f}",
                                   f"{result['f']:.6e}"]
                                  + [f"{result['duty'][name]:.4f}" for name in outputs]
                                  + [" ".join(str(code) for code in result["visited"])]) + "\n")


def period_check(corner):
    """A function that fails a curve-like run whose ring periods still spread after the settle."""
    def settled(name):
        wave = measure.read_wrdata(corner.directory / f"{name}.txt")
        spread = measure.period_spread(wave["time"], wave["v(xpll.p0)"] - wave["v(xpll.n0)"], 0.0,
                                       CURVE_SETTLE)
        if spread > CURVE_SPREAD:
            raise deck.BenchError(f"{name}: the ring's periods still spread by {spread:.2%} "
                                  f"after {CURVE_SETTLE * 1e9:g} ns")
    return settled


def supply_pushing(corner, nominal):
    """Free-running DCO at the nominal code nearest 6.25 GHz with VCTRL held where it gives
    6.25 GHz: the change with the IP's supply 10 mV either side of the corner's, and the drift
    from the corner's temperature to each end of the range that it is not at.

    VCTRL comes from secant steps between the two runs nearest 6.25 GHz, starting from the ends
    of the fine span, until a run lies within PUSH_TOLERANCE of it.
    """
    code = int(np.argmin(np.abs(nominal - DUTY_TARGET)))
    settled = period_check(corner)

    def run(name, vctrl, **moved):
        result = free_run(corner, name, deck.Controls(code=code), vctrl=vctrl, stop=CURVE_STOP,
                          settle=CURVE_SETTLE, **moved)
        settled(name)
        return result

    points = [(FINE_LOW, run("push_vctrl_low", FINE_LOW)["f"]),
              (FINE_HIGH, run("push_vctrl_high", FINE_HIGH)["f"])]
    for step in range(1, PUSH_SEARCH_STEPS + 1):
        (v0, f0), (v1, f1) = sorted(points, key=lambda point: abs(point[1] - DUTY_TARGET))[:2]
        if abs(f0 - DUTY_TARGET) <= PUSH_TOLERANCE:
            break
        if f1 == f0:
            raise deck.BenchError(f"the fine input does not move the DCO at code {code}")
        vctrl = v0 + (DUTY_TARGET - f0) * (v1 - v0) / (f1 - f0)
        if not 0.0 < vctrl < corner.vdd:
            raise deck.BenchError(f"code {code} needs VCTRL at {vctrl:.3f} V for 6.25 GHz")
        points.append((vctrl, run(f"push_vctrl_{step}", vctrl)["f"]))
    vctrl, f_held = min(points, key=lambda point: abs(point[1] - DUTY_TARGET))
    if abs(f_held - DUTY_TARGET) > PUSH_TOLERANCE:
        raise deck.BenchError(f"code {code}: VCTRL reached {f_held / 1e9:.4f} GHz, not 6.25 GHz "
                              f"within {PUSH_TOLERANCE / 1e6:g} MHz")

    above = run("push_vdd_high", vctrl, vdd_offset=PUSH_STEP)["f"]
    below = run("push_vdd_low", vctrl, vdd_offset=-PUSH_STEP)["f"]
    # the row bounds the size of the change, whichever its sign
    signed = steps.pushing(above, below, PUSH_STEP) / 1e9
    print(f"supply_pushing_mhz_per_mv = {abs(signed):.3f}")
    print(f"supply_pushing_signed_mhz_per_mv = {signed:.3f}")
    print(f"supply_pushing_code = {code}")
    print(f"supply_pushing_vctrl_v = {vctrl:.4f}")
    print(f"supply_pushing_f_ghz = {f_held / 1e9:.5f}")
    print(f"supply_pushing_f_high_ghz = {above / 1e9:.5f}")
    print(f"supply_pushing_f_low_ghz = {below / 1e9:.5f}")

    for end in TEMPERATURE_ENDS:
        if end == corner.temp:
            continue
        label = f"m{-end:g}" if end < 0 else f"{end:g}"
        moved = run(f"drift_temp_{label}", vctrl, temp=end)["f"]
        print(f"drift_to_{label}c_mhz = {(moved - f_held) / 1e6:.1f}")


def main():
    corner = deck.Corner.from_environment()
    settled = period_check(corner)

    def short_run(name, controls, vctrl=None):
        stop = CURVE_STOP_LOWEST if controls.code == 0 else CURVE_STOP
        run = free_run(corner, name, controls, vctrl=vctrl, stop=stop, settle=CURVE_SETTLE)
        settled(name)
        return run

    curve = []
    for code in CURVE_CODES:
        run = short_run(f"curve_{code}", deck.Controls(code=code, preset=1))
        curve.append((code, run["f"], run["vring"], run["vctrl"]))

    span = []
    for code in SPAN_CODES:
        low = short_run(f"fine_low_{code}", deck.Controls(code=code), vctrl=FINE_LOW)
        high = short_run(f"fine_high_{code}", deck.Controls(code=code), vctrl=FINE_HIGH)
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

    netlists, frequencies, nominal = dac_steps(corner, curve)
    output_duty(corner, curve, netlists, frequencies, nominal)
    supply_pushing(corner, nominal)


if __name__ == "__main__":
    deck.run_command_bench("dco", main)
