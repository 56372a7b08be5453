#!/usr/bin/env python3
"""handover bench: the whole transistor deck at N = 25 handed over as the logic does it, with the
kit's gate tunnelling on and the DAC's gate line where the shortest ACQUIRE leaves it, and the
loop after BOOST falls."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import loop  # noqa: E402
from sim import characterise, deck, gate_line  # noqa: E402
from sim.preset import find_preset, logic_trim  # noqa: E402
from model import measure  # noqa: E402
from model.fit import Fit  # noqa: E402

# the shortest ACQUIRE: the monitor's 64-cycle settle and its first 256-cycle window
ACQUIRE_CYCLES = 64 + 256
ACQUIRE = ACQUIRE_CYCLES * deck.T_REF
# BOOST falls half a period after the 37th edge past the first, about 150 ns in, so that no
# pump window sees it switch
BOOST_CYCLES = 37
# In a 100-cycle run at ss the phase settled within 24 cycles of the fall and then followed the
# line's drift within 0.6 ps, so the ten judged cycles start 30 cycles after it. The slope
# takes the last 37.
AFTER_CYCLES = 40
SLOPE_CYCLES = 37
# Gate tunnelling draws about 6 nA through the gate line's resistor at ss, and the 0.5 nA of a
# 1 GOhm shunt on the line would cut that by a tenth.
RSHUNT = "1e12"
# a tenth of the line's drift still to come after the shortest ACQUIRE at ss
IB_DAC_TOLERANCE = 0.1e-3
IC_TOLERANCE = 10e-6
GATE = "v(xpll.xdac.gate)"
IB_DAC = "v(xpll.ib_dac)"
SAVES = loop.SAVES + ["v(BOOST)", IB_DAC, GATE, "v(xpll.vsp)", "v(xpll.vsn)"]
HELD_BOOST = "Vd_BOOST BOOST_B 0 0"


def pump_reach_deck(corner, trim, common, swing, vout):
    """The unboosted pump at the trim, its window open and its output held at vout, with the
    detector's outputs swung to either end of the ring's sampled swing about their common mode."""
    lines = characterise.block_header(corner, "handover bench: the unboosted pump's reach")
    lines += ["Ven EN 0 {vdd}",
              "Vcpen CPEN 0 {vdd}",
              "Vboost BOOST 0 0"]
    lines += [f"Vtrim{k} TRIM{k} 0 {characterise.level((trim >> k) & 1)}" for k in range(4)]
    lines += ["Vd VD 0 0",
              f"Vcm CM 0 {common:.6f}",
              "Ep VSP CM VD 0 0.5",
              "En VSN CM VD 0 -0.5",
              f"Vout OUT 0 {vout:.6f}",
              "Xbias VDD 0 EN IB_DAC IB_GM IB_CP VMID VCAL bias",
              "Xsscp VDD 0 EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP OUT sscp",
              ""]
    lines += characterise.control([f"dc Vd {-swing:.6f} {swing * 1.001:.6f} {swing:.6f}"],
                                  ["wrdata pump_reach.txt i(Vout)"])
    return "\n".join(lines) + "\n"


def pump_reach(corner, trim, common, swing, vout):
    """The largest current that the unboosted pump drives into VCTRL with the detector at the edge
    of its swing, of the sign that raises VCTRL."""
    characterise.run_fixed(corner, "pump_reach", pump_reach_deck(corner, trim, common, swing, vout))
    table = characterise.read_table(corner.directory / "pump_reach.txt", 2)
    if table.shape[0] != 3 or abs(table[0, 0] + swing) > 1e-6 or abs(table[-1, 0] - swing) > 1e-6:
        raise deck.BenchError(f"the pump's reach deck gave inputs {table[:, 0].tolist()}, not "
                              f"-{swing:g}, 0 and {swing:g} V")
    into_vctrl = table[:, 1]
    reach = float(np.max(into_vctrl))
    if reach <= 0 or into_vctrl[-1] * into_vctrl[0] >= 0:
        raise deck.BenchError(f"the pump drives {into_vctrl.tolist()} A at -swing, 0 and +swing, "
                              "not of opposite signs at the two ends")
    return reach


def boost_falling(text, fall):
    """The deck with BOOST's inverter input rising at fall (seconds), so BOOST falls there."""
    if text.count(HELD_BOOST) != 1:
        raise deck.BenchError("the deck has no BOOST held high through its inverter")
    return text.replace(HELD_BOOST, f"Vd_BOOST BOOST_B 0 PWL(0 0 {fall:.6e} 0 "
                                    f"{fall + 20e-12:.6e} {{vdd}})")


def handover_deck(corner, preset, trim, gate, step, name="handover"):
    """The deck of the run from the hand-over with the gate line at gate (volts), and the times of
    its first REF edge and of BOOST's fall."""
    vmid = preset["at_mid"]["vmid"]
    # the run starts at VMID, as the code's probe did
    first_edge = loop.first_edge_ahead(preset["at_mid"]["falling"], preset["delay"])
    fall = first_edge + (BOOST_CYCLES + 0.5) * deck.T_REF
    stop = first_edge + (BOOST_CYCLES + AFTER_CYCLES) * deck.T_REF + 0.2e-9
    initial = {**preset["initial"], "xpll.vctrl": vmid, "xpll.xlpf.c1t": vmid,
               "xpll.xdac.gate": gate}

    # the PULSE starts rising 10 ps ahead of its half-swing crossing
    text = deck.top_deck(
        corner, "handover bench: the loop after BOOST falls, gate tunnelling on",
        deck.Controls(code=preset["code"], trim=trim, boost=1),
        ref_first_edge=first_edge - 10e-12, stop=stop, saves=SAVES, initial=initial, step=step,
        wave_file=f"{name}.txt", rshunt=RSHUNT, gate_tunnelling=True)
    return boost_falling(text, fall), first_edge, fall


def handover_run(corner, preset, trim, gate, name="handover"):
    """Runs the deck at the first step that completes; returns the waveform, the time of BOOST's
    fall, the step and the run's CPU minutes."""
    ran = {}

    def make(step):
        text, _, ran["fall"] = handover_deck(corner, preset, trim, gate, step, name)
        ran["step"] = step
        return text

    before = deck.child_cpu_minutes()
    deck.simulate(corner.directory, name, make)
    minutes = deck.child_cpu_minutes() - before
    return measure.read_wrdata(corner.directory / f"{name}.txt"), ran["fall"], ran["step"], minutes


def boost_fall_time(wave, corner, planned):
    falls = measure.crossings(wave["time"], wave["v(boost)"], corner.vdd / 2, -1)
    rises = measure.crossings(wave["time"], wave["v(boost)"], corner.vdd / 2, +1)
    if falls.size != 1 or rises.size or wave["v(boost)"][0] < corner.vdd / 2:
        raise deck.BenchError(f"BOOST must start high and fall once; it falls {falls.size} and "
                              f"rises {rises.size} times")
    if abs(falls[0] - planned) > 0.1e-9:
        raise deck.BenchError(f"BOOST falls at {falls[0] * 1e9:.3f} ns, not at the planned "
                              f"{planned * 1e9:.3f} ns")
    return float(falls[0])


def handover_figures(wave, corner, fall):
    """Lock over the last JUDGED_CYCLES sampling instants as the loop bench judges it, the
    wander over as many before BOOST's fall, and the phase and VCTRL after it."""
    lock, _, edges = loop.figures(wave, corner)
    # the walk can pass half a DCO period, where the nearest crossing changes side
    errors = measure.continuous_errors(loop.error_history(wave, corner, edges), 1 / loop.F_TARGET)
    after = edges > fall
    if np.count_nonzero(after) < SLOPE_CYCLES + 1 or after.all():
        raise deck.BenchError(f"{np.count_nonzero(after)} of {edges.size} sampling instants follow "
                              f"BOOST's fall, {SLOPE_CYCLES + 1} or more and not all are needed")
    last_boosted = int(np.flatnonzero(~after)[-1])
    vctrl = np.interp(edges, wave["time"], wave["v(xpll.vctrl)"])
    differential = wave["v(xpll.p0)"] - wave["v(xpll.n0)"]
    f_end = measure.frequency(wave["time"], differential, 0.0, start=edges[-2], stop=edges[-1])
    if last_boosted < SLOPE_CYCLES // 2:
        raise deck.BenchError(f"BOOST falls after {last_boosted + 1} sampling instants, "
                              f"{SLOPE_CYCLES // 2 + 1} or more are needed")
    late = slice(-SLOPE_CYCLES - 1, None)
    boosted = slice(last_boosted - SLOPE_CYCLES // 2, last_boosted + 1)
    return {"lock": lock, "edges": edges, "errors": errors, "vctrl": vctrl,
            "walk": float(errors[-1] - errors[last_boosted]),
            "boosted_wander": measure.wander(
                errors[last_boosted - loop.JUDGED_CYCLES:last_boosted + 1]),
            "slope": measure.line_slope(edges[late], errors[late]),
            "vctrl_rise": measure.line_slope(edges[late], vctrl[late]),
            "vctrl_rise_boosted": measure.line_slope(edges[boosted], vctrl[boosted]),
            "f_end": f_end}


def main():
    corner = deck.Corner.from_environment()
    preset = find_preset(corner, loop.F_TARGET)
    at_mid = preset["at_mid"]
    trim, counts = logic_trim(preset, at_mid["vcal"], at_mid["vmid"], corner.directory)
    line = gate_line.measure_line(corner, preset["code"], at_mid["vring"], at_mid["vmid"],
                                  at_mid["vcal"])
    gate = line.gate_after(ACQUIRE)

    wave, planned, step, minutes = handover_run(corner, preset, trim, gate)
    ib_dac = float(wave[IB_DAC][0])
    print(f"ib_dac_small_deck_v = {line.ib_dac_v:.6f}")
    print(f"ib_dac_whole_deck_v = {ib_dac:.6f}")
    if abs(ib_dac - line.ib_dac_v) > IB_DAC_TOLERANCE:
        raise deck.BenchError(f"IB_DAC lies {(ib_dac - line.ib_dac_v) * 1e3:.3f} mV from the gate "
                              f"line deck's, more than {IB_DAC_TOLERANCE * 1e3:g} mV")
    gate_start = float(wave[GATE][0])
    if abs(gate_start - gate) > IC_TOLERANCE:
        raise deck.BenchError(f"the gate line starts at {gate_start:.6f} V, not at its .ic "
                              f"{gate:.6f} V")
    fall = boost_fall_time(wave, corner, planned)
    result = handover_figures(wave, corner, fall)
    lock = result["lock"]
    # the VCTRL rise that makes up the DAC current lost over the judged window
    window = result["edges"][[-SLOPE_CYCLES - 1, -1]]
    lost = np.diff([line.gate_after(ACQUIRE + time) for time in window])[0] / line.drop_v
    needed = -lost * line.drift_v / (window[1] - window[0])
    # what the drift asks of the unboosted pump at the shortest ACQUIRE's end, against its reach
    late = wave["time"] >= result["edges"][-loop.JUDGED_CYCLES - 1]
    common = float(np.mean(wave["v(xpll.vsp)"][late] + wave["v(xpll.vsn)"][late]) / 2)
    differential = wave["v(xpll.p0)"][late] - wave["v(xpll.n0)"][late]
    swing = float(np.max(differential) - np.min(differential)) / 2
    reach = pump_reach(corner, trim, common, swing, at_mid["vmid"])
    filter_fit = Fit(corner=corner.name, vdd=corner.vdd, vmid=at_mid["vmid"], vcal=at_mid["vcal"])
    characterise.measure_filter(corner, filter_fit)
    asked = filter_fit.lpf_c1 * line.drift_v * np.exp(-ACQUIRE / line.tau_s) / line.tau_s
    np.savetxt(corner.directory / "phase_error.txt",
               np.column_stack([result["edges"], result["errors"], result["vctrl"]]),
               header="ref_edge_s phase_error_s vctrl_v")

    print(f"preset_code = {preset['code']}")
    print(f"preset_f_mid_ghz = {preset['f_mid'] / 1e9:.5f}")
    print(f"gain_counts = {counts}")
    print(f"pump_trim = {trim}")
    print(f"vmid_v = {at_mid['vmid']:.5f}")
    print(f"gate_drop_mv = {line.drop_v * 1e3:.4f}")
    print(f"gate_tau_us = {line.tau_s * 1e6:.3f}")
    print(f"gate_settled_v = {line.gate_settled_v:.6f}")
    print(f"gate_start_v = {gate_start:.6f}")
    print(f"gate_end_v = {wave[GATE][-1]:.6f}")
    print(f"gate_line_deck_end_v = {line.gate_after(ACQUIRE + wave['time'][-1]):.6f}")
    print(f"boost_fall_ns = {fall * 1e9:.3f}")
    print(f"lock_cycles_off = {lock['cycles_off']}")
    print(f"lock_wander_ps = {lock['wander_ps']:.3f}")
    print(f"boosted_wander_ps = {result['boosted_wander'] * 1e12:.3f}")
    print(f"phase_walk_ps = {result['walk'] * 1e12:.2f}")
    print(f"phase_slope_ps_per_ns = {result['slope'] * 1e3:.4f}")
    print(f"end_frequency_error_ppm = {(result['f_end'] / loop.F_TARGET - 1) * 1e6:.1f}")
    print(f"vctrl_rise_boosted_mv_per_us = {result['vctrl_rise_boosted'] * 1e-3:.3f}")
    print(f"vctrl_rise_mv_per_us = {result['vctrl_rise'] * 1e-3:.3f}")
    print(f"vctrl_needed_mv_per_us = {needed * 1e-3:.3f}")
    print(f"ring_sampled_swing_v = {swing:.4f}")
    print(f"detector_common_v = {common:.4f}")
    print(f"pump_reach_na = {reach * 1e9:.2f}")
    print(f"c1_pf = {filter_fit.lpf_c1 * 1e12:.2f}")
    print(f"drift_current_na = {asked * 1e9:.3f}")
    print(f"pump_margin = {reach / asked:.3g}")
    print(f"transient_step_ps = {float(step.rstrip('p')):g}")
    print(f"transient_cpu_minutes = {minutes:.2f}")


if __name__ == "__main__":
    deck.run_command_bench("handover", main)
