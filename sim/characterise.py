#!/usr/bin/env python3
"""Block characterisation at one corner, written as the parameter file of the real-number models."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import deck, gate_line  # noqa: E402
from model import measure  # noqa: E402
from model.fit import (F_TOP, PUMP_REFERENCE_TRIM, SETTLE, Fit, analysis_temperature,  # noqa: E402
                       band_codes, dco_point, detector_fit, divider_delay, figures, filter_fit,
                       local_ratio, output_range, pulser_timing, read_ac_table, read_table,
                       restart_time, ring_harmonics, ring_settle, ring_slope, second_temperature,
                       settle_time, small_signal_slope, temperature_coefficient, wrap_phase,
                       write_params)
from model.measure import MeasureError  # noqa: E402

ANCHOR_CODES = (0, 512, 1023)

DETECTOR_SKIPPED = 2
DETECTOR_FIRST_EDGE = 1.0e-9
# the slope grid reaches well past the linear branch on either side
DETECTOR_FROM = -0.8
DETECTOR_TO = 0.4
DETECTOR_STEP = 0.08

# BOOST must hold its ratio with the TRIM3 output units switched in as well
PUMP_BOOST_TRIMS = (PUMP_REFERENCE_TRIM, 8)
PUMP_TRIM_STEP = 0.02
PUMP_POINTS = 31
PUMP_REACH = 1.2
PUMP_RANGE_INPUT = 0.6

FILTER_START = 1e4
FILTER_STOP = 2e8

DAC_SETTLE_CODE = 512
DAC_ENABLE = 20e-9
DAC_STOP = 4e-6

RESTART_STBY_FALL = 0.3e-9
RESTART_STOP = 1.4e-9

# three whole periods after the ring's settle, at 1.6 GHz and more for code 0
DCO_STOP = 2.4e-9
DCO_STOP_LOWEST = 3.4e-9
# a run that gives only a frequency stops this many periods after the settle
COUNTED_PERIODS = 4
# The DCO's VMID and CAL decks, 18 in a whole fit and over half of its time, run up to three at
# a time, the others beside the first only while a core is idle (deck.CoreGate): the sign-off
# run's faults phase runs its benches two at a time on an otherwise idle machine
DCO_WORKERS = 3

DCO_SAVES = ["v(xpll.p0)", "v(xpll.n0)", "v(xpll.p2)", "v(xpll.vmid)", "v(xpll.vcal)",
             "v(xpll.vctrl)", "v(xpll.vring)", "v(DIV16)", "v(xpll.xdiv.ck1)", "v(xpll.xdiv.q1)",
             "v(xpll.xdiv.q2)", "v(xpll.xdiv.q3)", "v(xpll.xdiv.q4)"]


# decks

def block_header(corner, title, options="", code=None):
    """The deck's first lines: the corner and the netlist merged, with the DAC written for its
    code where the deck holds one."""
    return [title,
            f".include {corner.header}",
            f".include {deck.merged_netlist(corner, code=code)}",
            ".options method=trap rshunt=1e9" + (" " + options if options else ""),
            "",
            "Vdd VDD 0 {vdd}"]


def control(analysis, writes):
    return [".control",
            "set wr_singlescale",
            "set wr_vecnames",
            *deck.GATE_TUNNELLING_OFF,
            *analysis,
            *writes,
            "echo VIOCLK_RUN_COMPLETE",
            ".endc",
            ".end"]


def level(bit):
    return "{vdd}" if bit else "0"


def run_fixed(corner, name, text):
    """A DC or AC deck: no time step to shrink, so it runs once."""
    deck.RUN_COUNT["runs"] += 1
    deck.run_ngspice(corner.directory, name, text)


# DCO on the whole deck

def dco_run(corner, name, controls, stop=DCO_STOP, standby_fall=None, vctrl=None, temp=None):
    """REF held low, the ring starting on its own from the operating point. With standby_fall,
    STBY is high until then; with temp, the run is at that temperature (C) instead of the
    corner's."""
    # A set ring state makes the operating point take twice as long as the rest of the run.
    initial = {} if vctrl is None else {"xpll.vctrl": vctrl}

    def make(step):
        text = deck.top_deck(corner, f"fit, {name}", controls, ref_first_edge=1e-6, stop=stop,
                             saves=DCO_SAVES + ["v(STBY)"], initial=initial, step=step,
                             wave_file=f"{name}.txt")
        header = f".include {corner.header}"
        if header not in text:
            raise deck.BenchError("the deck does not include the corner's header")
        # The direct Newton solve of the whole deck never converges before gmin stepping, so it
        # is skipped. Source stepping alone would take a third of the iterations, but the ring
        # then starts too late for code 0 at ss, and it fails on the restart run at ff.
        added = [".options noopiter"]
        # a .temp after the header's own overrides it, and the log's analysis line confirms it
        if temp is not None:
            added.append(f".temp {temp:g}")
        text = text.replace(header, "\n".join([header, *added]), 1)
        if standby_fall is not None:
            held = "Vd_STBY STBY_B 0 0"
            if held not in text:
                raise deck.BenchError("the deck has no STBY source to release")
            text = text.replace(held, f"Vd_STBY STBY_B 0 PWL(0 0 {standby_fall:.6e} 0 "
                                      f"{standby_fall + 20e-12:.6e} {{vdd}})")
        return text

    log, _ = deck.simulate(corner.directory, name, make)
    if temp is not None and abs(analysis_temperature(log) - temp) > 1e-3:
        raise deck.BenchError(f"{name}: ngspice ran at {analysis_temperature(log):g} C, "
                              f"not at {temp:g} C")
    return measure.read_wrdata(corner.directory / f"{name}.txt")


def full_stop(code):
    return DCO_STOP_LOWEST if code == 0 else DCO_STOP


def counted_stop(frequency, longest, settle=SETTLE):
    """End of a run that only gives the frequency of a ring running near frequency."""
    return min(longest, settle + COUNTED_PERIODS / frequency)


def mid_run(corner, code):
    wave = dco_run(corner, f"dco_mid_{code}", deck.Controls(code=code, preset=1),
                   stop=full_stop(code))
    return dco_point(wave, ring_settle(code)), wave


def cal_run(corner, code, frequency):
    # a CAL run only gives its frequency, so it stops early
    stop = counted_stop(frequency, full_stop(code), ring_settle(code))
    return dco_point(dco_run(corner, f"dco_cal_{code}", deck.Controls(code=code, cal=1), stop=stop),
                     ring_settle(code))


def measure_dco(corner, fit, codes=None):
    """The DCO at VMID and VCAL at the anchor and band codes, or at the given codes alone.

    The decks are independent single-threaded ngspice runs, so up to DCO_WORKERS of them run at
    a time, the others beside the first only while a core is idle; each result is kept under
    its code, so the order in which they end changes nothing."""
    points, waves, calibrated = {}, {}, {}
    gate = deck.CoreGate()

    def gated(run, *args):
        with gate.slot():
            return run(*args)

    def mids(pool, chosen):
        return {code: pool.submit(gated, mid_run, corner, code)
                for code in chosen if code not in points}

    def cals(pool, chosen):
        return {code: pool.submit(gated, cal_run, corner, code, points[code]["f"])
                for code in chosen}

    def collect(futures, into):
        for code, future in futures.items():
            into[code] = future.result()

    def settled(futures):
        results = {}
        collect(futures, results)
        for code, (point, wave) in results.items():
            points[code], waves[code] = point, wave

    pool = ThreadPoolExecutor(max_workers=DCO_WORKERS)
    try:
        pending_cals = {}
        if codes is None:
            settled(mids(pool, ANCHOR_CODES))
            codes = band_codes([(code, points[code]["f"]) for code in ANCHOR_CODES])
            # the anchors' CAL runs go with the band's VMID runs
            pending_cals = cals(pool, ANCHOR_CODES)
        settled(mids(pool, codes))
        pending_cals.update(cals(pool, [code for code in points if code not in pending_cals]))
        collect(pending_cals, calibrated)
    finally:
        # a failed run cancels the decks not started yet
        pool.shutdown(cancel_futures=True)

    table = []
    for code in sorted(points):
        step = calibrated[code]["vctrl"] - points[code]["vctrl"]
        if step <= 0.02:
            raise deck.BenchError(f"CAL moves VCTRL by only {step * 1e3:.1f} mV at code {code}")
        gain = (calibrated[code]["f"] - points[code]["f"]) / step
        if gain <= 0:
            raise deck.BenchError(f"the fine path has no positive gain at code {code}")
        table.append((code, points[code]["f"], gain))
    fit.dco = table
    fit.vmid = float(np.mean([point["vmid"] for point in points.values()]))
    fit.ring_slopes = {code: ring_slope(waves[code], points[code]["f"]) for code in points}
    fit.vcal = float(np.mean([point["vcal"] for point in points.values()]))
    top = min(points, key=lambda code: abs(points[code]["f"] - F_TOP))
    return top, points, waves


def measure_restart(corner, code, fit):
    wave = dco_run(corner, "ring_restart", deck.Controls(code=code, standby=1, hold=1),
                   stop=RESTART_STOP, standby_fall=RESTART_STBY_FALL, vctrl=fit.vmid)
    released = measure.crossings(wave["time"], wave["v(stby)"], corner.vdd / 2, -1)
    if released.size != 1:
        raise MeasureError(f"STBY falls {released.size} times in the restart run, not once")
    differential = wave["v(xpll.p0)"] - wave["v(xpll.n0)"]
    fit.ring_restart = restart_time(wave["time"], differential, float(released[0]))


# DCO against temperature

def measure_temperature(corner, code, frequency, fit):
    """The DCO at code with VCTRL at VMID at a second temperature, against frequency at the
    corner's own."""
    temp = second_temperature(corner.temp)
    wave = dco_run(corner, "dco_temperature", deck.Controls(code=code, preset=1),
                   stop=counted_stop(frequency, full_stop(code), ring_settle(code)), temp=temp)
    fit.dco_tc = temperature_coefficient(frequency, corner.temp,
                                         dco_point(wave, ring_settle(code))["f"], temp)
    fit.dco_tc_code, fit.dco_tc_temps = code, (corner.temp, temp)


# detector and pulser: a block deck driven by the ring's measured waveform

def harmonic_expression(spectrum, angle):
    terms = [f"{spectrum[0].real:.6f}"]
    for k in range(1, spectrum.size):
        terms.append(f"{2 * spectrum[k].real:+.6f}*cos({k}*({angle}))")
        terms.append(f"{-2 * spectrum[k].imag:+.6f}*sin({k}*({angle}))")
    return " ".join(terms)


def detector_phases():
    """Target phases of the samples: warm-up, low plateau, the slope through zero, high plateau.

    The track-and-hold lags its input, so the held output crosses zero before phase 0.
    """
    slope = np.round(np.arange(DETECTOR_FROM, DETECTOR_TO + 1e-9, DETECTOR_STEP), 6)
    return np.concatenate([[-2.4] * DETECTOR_SKIPPED, [-2.4], slope, [0.8, 1.2]])


def detector_deck(corner, fit, ring, delay, phases, step, wave_file="detector.txt"):
    """The ring phase is programmed, so each sample lands at a chosen phase of the falling zero
    crossing; the phase only moves between 1 and 2.5 ns after each REF edge, in the hold."""
    period, positive, negative = ring
    omega = 2 * np.pi / period
    edges = DETECTOR_FIRST_EDGE + 10e-12 + deck.T_REF * np.arange(phases.size)
    offsets = np.unwrap(-phases - omega * (edges + delay))
    points = [(0.0, offsets[0])]
    for index in range(1, phases.size):
        points += [(edges[index - 1] + 1.0e-9, offsets[index - 1]),
                   (edges[index - 1] + 2.5e-9, offsets[index])]
    program = " ".join(f"{time:.6e} {value:.6f}" for time, value in points)
    angle = f"{omega:.9e}*time+v(PHI)"
    stop = edges[-1] + 1.0e-9

    lines = block_header(corner, "fit, detector, pulser and pump window on the ring's waveform")
    lines += ["",
              "* controls",
              "Ven EN 0 {vdd}",
              "Vstby STBY 0 0",
              "Vboost BOOST 0 0"]
    lines += [f"Vtrim{k} TRIM{k} 0 {level((PUMP_REFERENCE_TRIM >> k) & 1)}" for k in range(4)]
    lines += ["",
              "* reference through 100 ohm",
              f"Vref REFSRC 0 PULSE(0 {{vdd}} {DETECTOR_FIRST_EDGE:.6e} 20p 20p 1.98n 4n)",
              "Rref REFSRC REF 100",
              "",
              "* ring phase 0 from its harmonics, at a programmed phase",
              f"Vphi PHI 0 PWL({program})",
              f"Binp INP 0 V = {harmonic_expression(positive, angle)}",
              f"Binn INN 0 V = {harmonic_expression(negative, angle)}",
              "",
              "Xbias VDD 0 EN IB_DAC IB_GM IB_CP VMID VCAL bias",
              "Xpulser VDD 0 EN STBY REF SMP CPEN pulser",
              "Xsspd VDD 0 INP INN SMP VSP VSN sspd",
              "Xsscp VDD 0 EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP PUMP sscp",
              f"Vpump PUMP 0 {fit.vmid:.6f}",
              "Cw_REF REF 0 {wscale*0.15f}",
              "Cw_SMP SMP 0 {wscale*0.15f}",
              "Cw_CPEN CPEN 0 {wscale*0.15f}",
              "Cw_VSP VSP 0 {wscale*0.15f}",
              "Cw_VSN VSN 0 {wscale*0.15f}",
              ""]
    lines += control([f"tran {step} {stop:.6e} 0 {step}"],
                     [f"wrdata {wave_file} v(REF) v(SMP) v(CPEN) v(VSP) v(VSN) v(INP) v(INN)"])
    return "\n".join(lines) + "\n"


def measure_detector(corner, top_wave, fit):
    ring = ring_harmonics(top_wave)
    phases = detector_phases()

    # a short first run with the ring's phase held places the samples of the second
    still = (ring[0], ring[1][:1], ring[2][:1])
    deck.simulate(corner.directory, "pulser", lambda step: detector_deck(
        corner, fit, still, 0.0, np.zeros(3), step, "pulser.txt"))
    estimate = pulser_timing(measure.read_wrdata(corner.directory / "pulser.txt"), 1, corner.vdd)[0]

    deck.simulate(corner.directory, "detector",
                  lambda step: detector_deck(corner, fit, ring, estimate, phases, step))
    wave = measure.read_wrdata(corner.directory / "detector.txt")
    fit.sample_delay, fit.cp_window, fit.cp_delay, sample, window_open, window_shut = pulser_timing(
        wave, DETECTOR_SKIPPED, corner.vdd)
    if sample.size != phases.size:
        raise MeasureError(f"{sample.size} samples in the detector run, {phases.size} programmed")

    t = wave["time"]
    differential = wave["v(inp)"] - wave["v(inn)"]
    falling = measure.crossings(t, differential, 0.0, -1)
    held, leads = [], []
    for index in range(DETECTOR_SKIPPED, phases.size):
        shut = window_shut[index] if index < window_shut.size else t[-1]
        inside = (t >= window_open[index]) & (t <= shut)
        if np.count_nonzero(inside) < 2:
            raise MeasureError("too few points inside a pump window")
        held.append(float(np.mean(wave["v(vsp)"][inside] - wave["v(vsn)"][inside])))
        leads.append(falling[np.argmin(np.abs(falling - sample[index]))] - sample[index])
    phase = wrap_phase(leads, ring[0])
    fit.kpd, fit.pd_swing, zero = detector_fit(phase, held)
    fit.pd_offset = zero / (2 * np.pi) * ring[0]
    late = t >= window_open[DETECTOR_SKIPPED]
    fit.pd_common = float(np.mean(wave["v(vsp)"][late] + wave["v(vsn)"][late]) / 2)
    np.savetxt(corner.directory / "detector_samples.txt", np.column_stack([phase, held]),
               header="phase_rad held_v")


# pump

def pump_deck(corner, fit, reach):
    lines = block_header(corner, "fit, pump transfer, trim, boost and output range")
    lines += ["Ven EN 0 {vdd}",
              "Vcpen CPEN 0 {vdd}",
              "Vboost BOOST 0 0"]
    lines += [f"Vtrim{k} TRIM{k} 0 {level((PUMP_REFERENCE_TRIM >> k) & 1)}" for k in range(4)]
    lines += ["",
              "* differential input around the detector's common mode",
              "Vd VD 0 0",
              f"Vcm CM 0 {fit.pd_common:.6f}",
              "Ep VSP CM VD 0 0.5",
              "En VSN CM VD 0 -0.5",
              f"Vout OUT 0 {fit.vmid:.6f}",
              "Xbias VDD 0 EN IB_DAC IB_GM IB_CP VMID VCAL bias",
              "Xsscp VDD 0 EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP OUT sscp",
              ""]
    step = 2 * reach / (PUMP_POINTS - 1)
    analysis = [f"dc Vd {-reach:.6f} {reach + step / 2:.6f} {step:.6f}",
                "wrdata pump_transfer.txt i(Vout)"]

    def set_trim(trim):
        return [f"alter Vtrim{k} dc={corner.vdd if (trim >> k) & 1 else 0}" for k in range(4)]

    small = f"dc Vd {-PUMP_TRIM_STEP:.4f} {PUMP_TRIM_STEP * 1.5:.4f} {PUMP_TRIM_STEP:.4f}"
    for trim in range(16):
        analysis += set_trim(trim) + [small, f"wrdata pump_trim_{trim}.txt i(Vout)"]
    analysis += [f"alter Vboost dc={corner.vdd}"]
    for trim in PUMP_BOOST_TRIMS:
        analysis += set_trim(trim) + [small, f"wrdata pump_boost_{trim}.txt i(Vout)"]
    analysis += [f"alter Vboost dc=0"]

    # output range at the nominal setting and at the strongest one
    sweep = f"dc Vout 0 {corner.vdd + 0.005:.4f} 0.01"
    for label, trim, boost in (("weakest", PUMP_REFERENCE_TRIM, 0), ("strongest", 15, 1)):
        analysis += set_trim(trim) + [f"alter Vboost dc={corner.vdd if boost else 0}"]
        for sign, tag in ((1, "up"), (-1, "down")):
            analysis += [f"alter Vd dc={sign * PUMP_RANGE_INPUT * fit.pd_swing:.6f}", sweep,
                         f"wrdata pump_range_{label}_{tag}.txt i(Vout)"]
    lines += control(analysis, [])
    return "\n".join(lines) + "\n"


def measure_pump(corner, fit):
    reach = PUMP_REACH * fit.pd_swing
    run_fixed(corner, "pump", pump_deck(corner, fit, reach))
    folder = corner.directory
    transfer = read_table(folder / "pump_transfer.txt", 2)
    if transfer.shape[0] != PUMP_POINTS:
        raise MeasureError(f"the pump transfer has {transfer.shape[0]} points, not {PUMP_POINTS}")
    fit.cp = [(float(vin), float(current)) for vin, current in transfer]

    slopes = []
    for trim in range(16):
        table = read_table(folder / f"pump_trim_{trim}.txt", 2)
        slopes.append(small_signal_slope(table[:, 0], table[:, 1]))
    reference = slopes[PUMP_REFERENCE_TRIM]
    if reference <= 0:
        raise MeasureError(f"the pump's gain at TRIM {PUMP_REFERENCE_TRIM} is not positive "
                           f"({reference:g} A/V)")
    fit.cp_scale = [(trim, slope / reference) for trim, slope in enumerate(slopes)]
    boosts = []
    for trim in PUMP_BOOST_TRIMS:
        boost = read_table(folder / f"pump_boost_{trim}.txt", 2)
        boosts.append(small_signal_slope(boost[:, 0], boost[:, 1]) / slopes[trim])
    fit.cp_boost, fit.cp_boost_trim3 = boosts

    lows, highs = [], []
    for label in ("weakest", "strongest"):
        for tag in ("up", "down"):
            table = read_table(folder / f"pump_range_{label}_{tag}.txt", 2)
            low, high = output_range(table[:, 0], table[:, 1], fit.vmid)
            lows.append(low)
            highs.append(high)
    fit.vctrl_min, fit.vctrl_max = max(lows), min(highs)


# loop filter

def filter_deck(corner, fit):
    lines = block_header(corner, "fit, loop filter impedance")
    lines += ["Vhold HOLD 0 0",
              "Vpreset PRESET 0 0",
              "Vcal CAL 0 0",
              f"Vmid VMID 0 {fit.vmid:.6f}",
              f"Vvcal VCAL 0 {fit.vcal:.6f}",
              f"Vin IN 0 dc {fit.vmid:.6f} ac 1",
              "Xlpf VDD 0 IN HOLD PRESET CAL VMID VCAL VCTRL lpf",
              ""]
    # VCTRL over the current through the series wire is the impedance the pump sees
    lines += control([f"ac dec 10 {FILTER_START:g} {FILTER_STOP:g}",
                      "let zf = v(VCTRL) / (-i(Vin))",
                      "let zre = real(zf)",
                      "let zim = imag(zf)"],
                     ["wrdata filter.txt zre zim"])
    return "\n".join(lines) + "\n"


def measure_filter(corner, fit):
    run_fixed(corner, "filter", filter_deck(corner, fit))
    table = read_ac_table(corner.directory / "filter.txt")
    fit.lpf_r, fit.lpf_c1, fit.lpf_c2 = filter_fit(table[:, 0], table[:, 1] + 1j * table[:, 2])


# DAC after enable

def dac_deck(corner, vring, step):
    # the current must settle to 0.1 %, below the solver's default relative tolerance
    lines = block_header(corner, "fit, DAC current after enable", options="reltol=1e-4",
                         code=DAC_SETTLE_CODE)
    # Trap integration rings on the current through Vsense after a fast step, so this run
    # uses Gear.
    lines = [line.replace("method=trap", "method=gear") for line in lines]
    lines += ["Vbench VDDB 0 {vdd}",
              "* EN through a kit inverter, FAST held high as in the BIAS state",
              f"Venb EN_B 0 PWL(0 {{vdd}} {DAC_ENABLE:.6e} {{vdd}} {DAC_ENABLE + 20e-12:.6e} 0)",
              f"Xen 0 VDDB EN_B EN {deck.KIT_INVERTER}",
              "Vfastb FAST_B 0 0",
              f"Xfast 0 VDDB FAST_B FAST {deck.KIT_INVERTER}",
              "Vstby STBY 0 0"]
    lines += [f"V{name} {name} 0 {level(bit)}"
              for name, bit in deck.code_lines(DAC_SETTLE_CODE).items()]
    lines += ["",
              "Xbias VDD 0 EN IB_DAC IB_GM IB_CP VMID VCAL bias",
              deck.dac_instance("IDAC"),
              "Vsense IIN IDAC 0",
              "Xgm VDD 0 EN VMID VMID IB_GM IIN gm",
              "Xmirror VDD 0 STBY IIN VRING mirror",
              f"Vring VRING 0 {vring:.6f}",
              "Ncp IB_CP IB_CP 0 0 nmos_lvt l=200n nfin=2",
              ""]
    lines += control([f"tran {step} {DAC_STOP:.6e} 0 {step}"], ["wrdata dac.txt i(Vsense)"])
    return "\n".join(lines) + "\n"


def measure_dac(corner, vring, fit):
    deck.simulate(corner.directory, "dac_settle",
                  lambda step: dac_deck(corner, vring, "2n" if step == deck.STEPS[0] else "1n"))
    wave = measure.read_wrdata(corner.directory / "dac.txt")
    fit.dac_settle = settle_time(wave["time"], wave["i(vsense)"], DAC_ENABLE)


# fine transconductor's local gain

FINE_SWEEP_STEP = 0.002


def fine_deck(corner, fit):
    # the mirror's input sits near the middle of the supply in lock
    lines = block_header(corner, "fit, fine transconductor's current against VCTRL")
    lines += ["Ven EN 0 {vdd}",
              "Xbias VDD 0 EN IB_DAC IB_GM IB_CP VMID VCAL bias",
              "Ndac IB_DAC IB_DAC 0 0 nmos_lvt l=600n nfin=320",
              "Ncp IB_CP IB_CP 0 0 nmos_lvt l=200n nfin=2",
              f"Vctrl VCTRL 0 {fit.vmid:.6f}",
              "Vout IFINE 0 {vdd/2}",
              "Xgm VDD 0 EN VCTRL VMID IB_GM IFINE gm",
              ""]
    low, high = fit.vmid - 0.1, fit.vcal + 0.05
    lines += control([f"dc Vctrl {low:.4f} {high:.4f} {FINE_SWEEP_STEP}"],
                     ["wrdata fine.txt i(Vout) v(VMID) v(VCAL)"])
    return "\n".join(lines) + "\n"


def measure_fine(corner, fit):
    run_fixed(corner, "fine", fine_deck(corner, fit))
    table = read_table(corner.directory / "fine.txt", 4)
    fit.fine_local_ratio = local_ratio(table[:, 0], table[:, 1], fit.vmid, fit.vcal)


# DAC gate line with gate tunnelling

def measure_gate_line(corner, fit, points, top):
    """The gate line's drift at every code of the DCO table, each at its own VRING, and its time
    constant at the top code."""
    lines = {code: gate_line.measure_line(corner, code, points[code]["vring"], fit.vmid, fit.vcal)
             for code, _, _ in fit.dco}
    fit.dac_drift = [(code, lines[code].drift_v) for code, _, _ in fit.dco]
    fit.dac_drift_tau, fit.dac_drift_tau_code = lines[top].tau_s, top
    taus = [line.tau_s for line in lines.values()]
    print(f"gate_line_tau_us_min = {min(taus) * 1e6:.3f}")
    print(f"gate_line_tau_us_max = {max(taus) * 1e6:.3f}")
    for code, line in lines.items():
        print(f"gate_line_drift_mv_code{code} = {line.drift_v * 1e3:.3f}")


# the whole fit

def characterise(corner, codes=None):
    """Every block at the corner. With codes, the DCO is measured at those codes alone and the
    DAC's settling, the ring's restart, the DCO's temperature coefficient and the gate line's
    drift are left out, as the loop bench needs none of them."""
    fit = Fit(corner=corner.name, vdd=corner.vdd)
    top, points, waves = measure_dco(corner, fit, codes)
    fit.div_delay = divider_delay(waves[top])
    measure_detector(corner, waves[top], fit)
    fit.ring_slope = fit.ring_slopes[top]
    # the detector follows the ring's slope, which falls with the code
    fit.kpd_table = [(code, fit.kpd * slope / fit.ring_slopes[top])
                     for code, slope in sorted(fit.ring_slopes.items())]
    measure_pump(corner, fit)
    measure_filter(corner, fit)
    measure_fine(corner, fit)
    if codes is None:
        measure_dac(corner, points[DAC_SETTLE_CODE]["vring"], fit)
        measure_restart(corner, top, fit)
        measure_temperature(corner, top, points[top]["f"], fit)
        measure_gate_line(corner, fit, points, top)
    return fit


def fit_at_corner(corner, bench):
    """Fits every block at the bench's corner, writes params.txt in its folder and prints the
    fit's figures; returns the file's path and the fit."""
    path = corner.directory / "params.txt"
    result = characterise(corner)
    write_params(path, result, f"bench {bench} through signoff, " + describe_run(corner))
    for name, value in figures(result).items():
        print(f"{name} = {value:.4g}")
    print(f"fit_cpu_minutes = {deck.child_cpu_minutes():.1f}")
    return path, result


def describe_run(corner):
    scales = ", ".join(f"{key} {value:g}" for key, value in sorted(corner.params.items())
                       if key in ("rscale", "cscale", "wscale"))
    return (f"corner {corner.name} ({corner.vdd:g} V, {corner.temp:g} C, {scales}), "
            f"header {corner.header.name}, netlist {corner.netlist.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", help="parameter file (default $SIGNOFF_DIR/params.txt)")
    args = parser.parse_args(argv)
    corner = deck.Corner.from_environment()
    output = Path(args.output) if args.output else corner.directory / "params.txt"
    fit = characterise(corner)
    write_params(output, fit, describe_run(corner))
    for name, value in figures(fit).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    deck.run_command_bench("fit", main)
