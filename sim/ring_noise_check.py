#!/usr/bin/env python3
"""Transient check of the ring's phase noise: seeded channel noise on every ring device of the
running IP, against the ISF estimate of sim/phase_noise.py from the same corner."""

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import signal

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import characterise, deck, phase_noise  # noqa: E402
from sim import noise_sources as sources  # noqa: E402
from model import fit, noise  # noqa: E402
from model import loop as loop_model  # noqa: E402
from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

# run length in ring cycles; the analysed cycles are a multiple of the divider's 16
SETTLE_CYCLES = 32
CYCLES = 512
TAIL_CYCLES = 4
# 200 steps a cycle at 6.25 GHz
STEP = "0.8p"
RETRY_STEP = "0.75p"
NOISE_STEP = 1e-12
WHITE_SEEDS = (1, 2, 3)
FLICKER_SEEDS = (1, 2, 3)
OFFSET = 1e6
# lags of the white fit and of the printed figures, in cycles. A run of 512 cycles holds too few
# independent spans of 64 cycles or more for a fit, so the fit stops at 16 and pools the seeds.
FIT_LAGS = np.arange(1, 17)
SHOWN_LAGS = (1, 16, 64, 256)
# flicker fit: Welch segments of the period deviations, and the band's top as a fraction of
# the carrier; the band starts at the second bin
FLICKER_SEGMENTS = 2
FLICKER_FIT_TOP = 1 / 10
WORKERS = 2

NODES = ("P0", "N0", "P1", "N1", "P2", "N2")
SAVED = NODES + ("VRING",)


# noise sequences

def white_samples(rng, level, step):
    """Samples of a PWL current whose single-sided density is level (A^2/Hz) below 1/(2 step).

    Linear interpolation between independent samples of variance s^2 gives the two-sided
    density s^2 step times sinc^4(f step), so s^2 = level / (2 step).
    """
    level = np.asarray(level, dtype=float)
    if not step > 0 or level.ndim != 1 or level.size < 2 or np.any(~np.isfinite(level)) or np.any(level < 0):
        raise MeasureError("white noise needs a positive step and finite, non-negative levels")
    return np.sqrt(level / (2 * step)) * rng.standard_normal(level.size)


def flicker_samples(rng, count, step):
    """count samples of unit flicker noise (single-sided density 1/f, A^2/Hz at K = 1 A^2).

    Every bin of the sequence's own Fourier grid from 1/(count step) to 1/(2 step) gets a random
    phase and amplitude with that density; there is nothing below the lowest bin.
    """
    if count < 16 or not step > 0:
        raise MeasureError("flicker noise needs 16 samples or more and a positive step")
    bins = np.fft.rfftfreq(count, step)
    amplitude = np.zeros(bins.size)
    amplitude[1:] = np.sqrt(1 / bins[1:] * count / (2 * step))
    spectrum = amplitude * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size)) / np.sqrt(2)
    # the Nyquist bin of an even count is real
    if count % 2 == 0:
        spectrum[-1] = amplitude[-1] * rng.standard_normal()
    return np.fft.irfft(spectrum, n=count)


def one_sided_spectrum(samples, rate, segments=8):
    """Welch estimate of a sequence's single-sided density (Hann, half-overlapping segments)."""
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)) or not rate > 0:
        raise MeasureError("a spectrum needs finite samples and a positive rate")
    length = 2 * x.size // (segments + 1)
    if length < 16:
        raise MeasureError(f"{x.size} samples are too few for {segments} segments")
    # Symmetric Hann and a hop of length // 2 keep the documented figures. scipy's "hann"
    # is the periodic form, and noverlap = length // 2 would hop one sample further on odd lengths.
    window = signal.get_window("hann", length, fftbins=False)
    frequency, density = signal.welch(x, fs=rate, window=window, nperseg=length,
                                      noverlap=length - length // 2, detrend="constant",
                                      scaling="density", return_onesided=True)
    return frequency[1:], density[1:]


def periodic_level(phases, values, at):
    """Values given at phases (rad) of a cycle, linearly between them, at the phases at."""
    x = np.asarray(phases, dtype=float)
    y = np.asarray(values, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("periodic levels need rising phases and values of equal length")
    return np.interp(np.mod(at, 2 * np.pi), np.concatenate([x, [x[0] + 2 * np.pi]]),
                     np.concatenate([y, [y[0]]]))


# jitter from crossings

def rising_times(times):
    t = np.asarray(times, dtype=float)
    if t.ndim != 1 or t.size < 3 or not np.all(np.isfinite(t)) or np.any(np.diff(t) <= 0):
        raise MeasureError("crossing times must be finite, rise and number 3 or more")
    return t


def accumulated_jitter(times, lags, reference=None):
    """Standard deviation over i of t[i+k] - t[i] for each lag k, the accumulated jitter.

    With reference (the same crossings of a noiseless run of the same deck), each span is taken
    against the reference's span, which removes whatever the noiseless run repeats.
    """
    t = rising_times(times)
    if reference is not None:
        r = rising_times(reference)
        if r.size != t.size:
            raise MeasureError(f"{t.size} crossings against {r.size} of the reference")
        period = np.mean(np.diff(r))
        if np.max(np.abs(t - r)) > period / 4:
            raise MeasureError("the crossings have drifted more than a quarter period from the reference")
        t = t - r
    lags = np.asarray(lags, dtype=int)
    if lags.ndim != 1 or lags.size == 0 or np.any(lags < 1) or np.any(lags > (t.size - 1) // 2):
        raise MeasureError(f"lags must lie from 1 to {(t.size - 1) // 2} for {t.size} crossings")
    return np.array([np.std(t[k:] - t[:-k]) for k in lags])


def white_slope(lags, sigma):
    """Slope b (s^2 a cycle) and intercept of sigma^2 = a + b k, by least squares over the lags.

    White frequency noise makes the variance grow by b each cycle, and a jitter of each crossing
    of its own (white phase noise, the run's numerical floor) only adds a.
    """
    k = np.asarray(lags, dtype=float)
    s = np.asarray(sigma, dtype=float)
    if k.shape != s.shape or k.size < 3 or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise MeasureError("the white fit needs three lags or more and finite spreads")
    slope, intercept = np.polyfit(k, s ** 2, 1)
    return float(slope), float(intercept)


def white_phase_noise(slope, carrier, offset):
    """L(f) of white frequency noise whose k-cycle jitter variance is slope * k.

    Demir, Mehrotra and Roychowdhury (IEEE TCAS-I, 2000) give L(f) = f0^2 c / f^2 for a timing
    variance c t, and t = k / f0, so L(f) = f0^3 slope / f^2.
    """
    if not slope >= 0 or not carrier > 0 or not np.all(np.asarray(offset) > 0):
        raise MeasureError("the white slope must not be negative, the frequencies must be positive")
    return carrier ** 3 * slope / np.asarray(offset, dtype=float) ** 2


def period_spectrum(times, reference, segments=FLICKER_SEGMENTS):
    """Frequencies and single-sided density (s^2/Hz) of the period deviations against the
    reference run, sampled once a cycle."""
    t = rising_times(times)
    r = rising_times(reference)
    if r.size != t.size:
        raise MeasureError(f"{t.size} crossings against {r.size} of the reference")
    rate = 1 / np.mean(np.diff(r))
    return one_sided_spectrum(np.diff(t - r), rate, segments)


def flicker_fit(frequency, density, carrier, band):
    """B of a period-deviation density A + B/f fitted in the band, and the L(f) at f << f0 that
    it gives: L = S_phi / 2 with S_phi = S_T (2 pi f0)^2 / (4 sin^2(pi f / f0)), so
    L(f) = B f0^4 / (2 f^3).

    The periodogram's scatter is proportional to its level, so the second pass weighs each point
    by the first pass's model rather than by the point itself, which would favour low points.
    """
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(density, dtype=float)
    if f.shape != s.shape or not np.all(np.isfinite(s)):
        raise MeasureError("the flicker fit needs a finite density at every frequency")
    inside = (f >= band[0]) & (f <= band[1])
    if np.count_nonzero(inside) < 4:
        raise MeasureError("the flicker fit needs four frequencies or more in its band")
    design = np.column_stack([np.ones(np.count_nonzero(inside)), 1 / f[inside]])
    weight = np.ones(np.count_nonzero(inside))
    for _ in range(2):
        floor, slope = np.linalg.lstsq(design * weight[:, None], s[inside] * weight, rcond=None)[0]
        model = design @ [floor, slope]
        if not np.all(model > 0):
            break
        weight = 1 / model
    return float(slope), float(floor), lambda offset: slope * carrier ** 4 / (2 * np.asarray(offset) ** 3)


# the corner from a signoff run folder

def corner_from_run(folder):
    folder = Path(folder)
    header, netlist = folder / "header.spice", folder / "cells.spice"
    for path in (header, netlist, folder / "params.txt"):
        if not path.exists():
            raise deck.BenchError(f"{path} is missing: run signoff sim ... model --corner C --out DIR first")
    text = header.read_text()
    name = re.search(r"^\*\s*(\S+)", text)
    vdd = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", text, re.M | re.I)
    temp = re.search(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if not (name and vdd and temp):
        raise deck.BenchError(f"{header}: no corner name, vdd or temperature")
    try:
        params = {key: float(value) for key, value in
                  re.findall(r"^\.param\s+(rscale|cscale|wscale)\s*=\s*(\S+)", text, re.M | re.I)}
        return deck.Corner(name=name.group(1), vdd=float(vdd.group(1)), temp=float(temp.group(1)),
                           directory=folder, header=header, netlist=netlist, params=params)
    except ValueError as error:
        raise deck.BenchError(f"{header}: {error}") from error


# decks

# the ring's loads as vioclk joins them; the pulser, with REF held low, holds the sampler open
LOAD_CELLS = ("pulser", "sspd", "div16", "outbuf")
# bench loads of deck.top_deck on the outputs and the divider
BENCH_LOADS = ["Cload_p OUTP 0 100f", "Cload_n OUTN 0 100f", f"Xdiv_load 0 VDD DIV16 DIV16_Y {deck.KIT_INVERTER}"]


def net_name(net):
    return sources.RAILS.get(net, net)


def supply_current(corner, folder, code, vring, vmid):
    """Current that the DAC and gm draw from the mirror's diode at code, with VCTRL at VMID (the
    preset) and VRING held at the ring's mean supply."""
    parent = sources.vioclk()
    mirror = sources.instance(parent, "mirror").split()
    port = sources.read_subckt(corner.netlist, "mirror").ports.index("IIN")
    mirror[1 + port] = "IIN_M"
    body = ["Ven EN 0 {vdd}", "Vfast FAST 0 0", "Vstby STBY 0 0"]
    body += [f"V{name} {name} 0 {characterise.level(bit)}" for name, bit in deck.code_lines(code).items()]
    body += [f"Vh_VCTRL VCTRL 0 dc {vmid:.6f}",
             f"Vh_VRING VRING 0 dc {vring:.6f}",
             "Vsense IIN IIN_M 0",
             " ".join(mirror)]
    body += [sources.instance(parent, cell) for cell in ("bias", "dac", "gm")]
    lines = characterise.block_header(corner, "ring noise check, current into the mirror", code=code) + body + [""]
    lines += characterise.control(["op", "print i(Vsense)"], [])
    log, _ = deck.run_ngspice(folder, "supply_current", "\n".join(lines) + "\n")
    return abs(sources.printed(log, "i(vsense)"))


def ring_deck(corner, name, current, stop, step, table=None, devices=None):
    """Ring, mirror and the ring's loads, as vioclk joins them, with the mirror's diode fed by
    the DAC's and gm's current at the code as a fixed current."""
    parent = sources.vioclk()
    cells = ("mirror", "ring") + LOAD_CELLS
    instances = [sources.instance(parent, cell) for cell in cells]
    dummies = [" ".join(net_name(word) for word in line.split()) for line in parent.lines
               if line[0] in "Nn"]
    nets = {word for line in instances + dummies for word in line.split()[1:]}
    lines = [f"vioclk ring noise check, {name}",
             f".include {corner.header}",
             f".include {corner.netlist}",
             ".options method=trap rshunt=1e9",
             "",
             "* supplies and controls, REF held low",
             "Vdd VDD 0 {vdd}",
             "Ven EN 0 {vdd}",
             "Vstby STBY 0 0",
             "Vref REF 0 0",
             f"Iiin IIN 0 dc {current:.6e}",
             *[f"V{name} {name} 0 {characterise.level(bit)}"
               for name, bit in deck.duty_lines(0).items()],
             "",
             "* the ring, its supply and its loads",
             *instances,
             *dummies,
             *sources.wire_loads(parent, nets),
             *BENCH_LOADS,
             ""]
    if table is not None:
        lines += noise_sources_lines(devices, table) + [""]
    # the ring would otherwise start from its balanced operating point
    lines += [".ic v(P0)=0.3 v(N0)=0.1", ""]
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              *deck.GATE_TUNNELLING_OFF,
              f"tran {step} {stop:.6e} 0 {step}",
              f"wrdata {name}.txt " + " ".join(f"v({net})" for net in SAVED),
              "echo VIOCLK_RUN_COMPLETE",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def noise_sources_lines(devices, table):
    """A file source with one column a device, each driving a current across its channel."""
    columns = " ".join(f"%vd(u_{name} 0)" for name, _, _ in devices)
    zeros = " ".join("0" for _ in devices)
    ones = " ".join("1" for _ in devices)
    lines = ["* seeded channel noise of every ring device",
             f"anoise [{columns}] ring_noise_file",
             f".model ring_noise_file filesource (file=\"{table}\" amploffset=[{zeros}] "
             f"amplscale=[{ones}] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    lines += [f"Gn_{name} {net_name(drain)} {net_name(source)} u_{name} 0 1" for name, drain, source in devices]
    return lines


def transient(corner, folder, name, current, stop, table=None, devices=None):
    failures = []
    for step in (STEP, RETRY_STEP):
        try:
            deck.run_ngspice(folder, name, ring_deck(corner, name, current, stop, step, table, devices))
            break
        except deck.BenchError as error:
            failures.append(f"{step}: {error}")
    else:
        raise deck.BenchError(f"{name}: " + "; ".join(failures))
    wave = measure.read_wrdata(folder / f"{name}.txt")
    return {net: wave[f"v({net.lower()})"] for net in SAVED} | {"time": wave["time"]}


def device_noise(corner, folder, bias, devices):
    """White level and flicker coefficient of each device at each bias point, from .noise of the
    current into its drain with every ring node held: white[d, x] (A^2/Hz) and kf[d, x] (A^2,
    flicker = kf / f)."""
    ring = sources.read_subckt(corner.netlist, "ring")
    held = [port for port in ring.ports if port not in sources.RAILS]
    body = [f"Vh_{port} {port} 0 dc {bias[port][0]:.6f} ac 1" for port in held]
    body += ["Xring " + " ".join(sources.RAILS.get(port, port) for port in ring.ports) + " ring"]
    body += [f"Hsense_{node} SENSE_{node} 0 Vh_{node} 1" for node in NODES]
    count = len(bias["P0"])
    analyses = []
    for index in range(count):
        analyses += [f"alter Vh_{port} dc={bias[port][index]:.6f}" for port in held]
        for node in NODES:
            vectors = [sources.noise_vector("xring", name) for name, drain, _ in devices if drain == node]
            vectors += [vector + "_1overf" for vector in vectors]
            analyses += sources.noise_analysis(f"SENSE_{node}", f"Vh_{node}", sources.RING_SWEEP,
                                               f"device_noise_{index}_{node}.txt", vectors)
    sources.run_noise(folder, "device_noise", sources.noise_deck(corner, "every ring device at the bias "
                                                                   "points of its cycle", body, analyses))
    white = np.empty((len(devices), count))
    kf = np.empty((len(devices), count))
    for x in range(count):
        tables = {node: sources.read_spectra(folder / f"device_noise_{x}_{node}.txt") for node in NODES}
        for d, (name, drain, _) in enumerate(devices):
            table = tables[drain]
            vector = sources.noise_vector("xring", name)
            total, slow = table[vector] ** 2, table[vector + "_1overf"] ** 2
            white[d, x] = float(np.median(total - slow))
            kf[d, x] = float(np.median(slow * table["frequency"]))
    return white, kf


def noise_table(path, times, currents):
    columns = np.column_stack([times, currents])
    np.savetxt(path, columns, fmt="%.6e")


# the estimate, through sim/phase_noise.py

def estimate(corner, folder, params, code, signals, kicks, frequency):
    """The ring's free-running L(f) as sim/phase_noise.py gives it (ring_source), and its white and
    flicker parts from the same kicks and bias points."""
    notes = []
    cycle = phase_noise.ring_cycle(signals, kicks)
    kfine, kpd = loop_model.at_code(params, code)
    loop = loop_model.from_params(params, kfine, deck.NOMINAL_TRIM, kpd=kpd)
    _, supply_sensitivity = phase_noise.supply_source(corner, folder, code, cycle, params, loop, notes)
    total = phase_noise.ring_source(corner, folder, signals, kicks, cycle, supply_sensitivity, frequency, notes)

    # the same steps as ring_source, kept apart
    phases, steps = noise.phase_steps(cycle["rising"], kicks, sources.KICK_WIDTH)
    coefficients = noise.isf_fit(phases, steps / sources.KICK_CHARGE)
    bias_phase = 2 * np.pi * np.arange(sources.BIAS_POINTS) / sources.BIAS_POINTS
    bias_time = cycle["start"] + bias_phase / (2 * np.pi) * cycle["period"]
    ports = [key.split(".", 1)[1] for key in signals if key.startswith("ring.")]
    bias = {port: np.interp(bias_time, signals["time"], signals[f"ring.{port}"]) for port in ports}
    devices, spectra = sources.ring_noise(corner, folder, bias)
    white = np.empty((len(devices), len(spectra)))
    flicker = np.empty((len(devices), len(spectra), frequency.size))
    for d, (name, _) in enumerate(devices):
        vector = sources.noise_vector("xring", name)
        for x, table in enumerate(spectra):
            all_noise, slow = table[vector] ** 2, table[vector + "_1overf"] ** 2
            white[d, x] = float(np.median(all_noise - slow))
            flicker[d, x] = noise.loglog(frequency, table["frequency"], slow)
    legs = [supply_sensitivity if other == "VRING" else 0.0 for _, other in devices]
    g = noise.isf_value(coefficients, bias_phase)
    white_part = noise.ring_phase_noise(frequency, g, white, np.zeros_like(flicker), legs)
    flicker_part = noise.ring_phase_noise(frequency, g, np.zeros_like(white), flicker, legs)
    if not np.allclose(white_part + flicker_part, total, rtol=1e-9):
        raise MeasureError("the split estimate does not add up to ring_source's")
    rms = float(np.sqrt(np.mean(g ** 2)))
    return {"total": total, "white": white_part, "flicker": flicker_part, "frequency_hz": 1 / cycle["period"],
            "supply_v": cycle["supply"], "isf_rms": rms, "isf_mean": float(coefficients[0]),
            "supply_sensitivity": supply_sensitivity, "white_p0": float(np.sum(np.mean(white, axis=1))),
            "kf_p0": float(np.sum(np.mean(flicker[:, :, 0] * frequency[0], axis=1)))}


# the check

def crossings_of(wave):
    return measure.crossings(wave["time"], wave["P0"] - wave["N0"], 0.0, 1)


def bias_points(wave, start, period):
    phase = 2 * np.pi * np.arange(sources.BIAS_POINTS) / sources.BIAS_POINTS
    moments = start + phase / (2 * np.pi) * period
    return phase, {port: np.interp(moments, wave["time"], wave[port]) for port in SAVED}


def run(model_folder, folder, cycles=CYCLES, white_seeds=WHITE_SEEDS, flicker_seeds=FLICKER_SEEDS):
    started = time.time()
    corner = corner_from_run(model_folder)
    params = fit.read_params(model_folder / "params.txt")
    code, f_expected = noise.channel_code(params)
    period = 1 / f_expected
    folder.mkdir(parents=True, exist_ok=True)
    frequency = noise.band_grid()
    stop = (SETTLE_CYCLES + cycles + TAIL_CYCLES + 2) * period
    noise_start = SETTLE_CYCLES * period
    print(f"corner = {corner.name}, code = {code}, {cycles} cycles after {SETTLE_CYCLES}, step {STEP}")

    # the estimate's kick run of the whole IP, whose mean supply sets the mirror's current
    signals, kicks = sources.ring_transient(corner, folder / "estimate", code, period)
    cycle = phase_noise.ring_cycle(signals, kicks)
    current = supply_current(corner, folder / "supply", code, cycle["supply"], params["vmid_v"])
    print(f"whole IP: {1 / cycle['period'] / 1e9:.4f} GHz, VRING {cycle['supply']:.4f} V, "
          f"{current * 1e3:.4f} mA into the mirror's diode")

    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        estimate_job = pool.submit(estimate, corner, folder / "estimate", params, code, signals, kicks,
                                   frequency)
        control = transient(corner, folder / "control", "control", current, stop)

        # analysed crossings, and the cycle that gives the bias points
        rising = crossings_of(control)
        first = int(np.argmax(rising > noise_start + 2 * period))
        if first + cycles >= rising.size:
            raise MeasureError(f"the control run has {rising.size} crossings, {first + cycles + 1} are needed")
        analysed = slice(first, first + cycles + 1)
        reference = rising[analysed]
        f0 = 1 / np.mean(np.diff(reference))
        start = rising[int(np.argmax(rising > noise_start)) - 1]
        phase, bias = bias_points(control, start, 1 / f0)

        ring = sources.read_subckt(corner.netlist, "ring")
        devices = [(name, drain, source) for name, drain, _, source in ring.devices()]
        white, kf = device_noise(corner, folder / "device_noise", bias, devices)

        # one file of currents per run, zero before the noise starts
        times = np.arange(0.0, stop + NOISE_STEP, NOISE_STEP)
        live = times >= noise_start
        at = 2 * np.pi * (times[live] - start) * f0

        def currents(kind, seed):
            values = np.zeros((times.size, len(devices)))
            for d in range(len(devices)):
                rng = np.random.default_rng([seed, d, kind])
                if kind == 0:
                    values[live, d] = white_samples(rng, periodic_level(phase, white[d], at), NOISE_STEP)
                else:
                    values[live, d] = (np.sqrt(periodic_level(phase, kf[d], at))
                                       * flicker_samples(rng, int(np.count_nonzero(live)), NOISE_STEP))
            return values

        def noisy(kind, seed):
            label = ("white", "flicker")[kind]
            name = f"{label}_{seed}"
            run_folder = folder / name
            run_folder.mkdir(parents=True, exist_ok=True)
            noise_table(run_folder / "ring_noise.txt", times, currents(kind, seed))
            wave = transient(corner, run_folder, name, current, stop, "ring_noise.txt", devices)
            crossings = crossings_of(wave)
            if crossings.size < first + cycles + 1:
                raise MeasureError(f"{name}: {crossings.size} crossings, {first + cycles + 1} needed")
            return name, crossings[analysed]

        jobs = [pool.submit(noisy, 0, seed) for seed in white_seeds]
        jobs += [pool.submit(noisy, 1, seed) for seed in flicker_seeds]
        results = dict(job.result() for job in jobs)
        expected = estimate_job.result()
    finally:
        pool.shutdown(cancel_futures=True)

    report(f0, control, reference, results, expected, devices, white, kf, cycles)
    print(f"cpu_minutes = {deck.child_cpu_minutes():.2f}")
    print(f"wall_minutes = {(time.time() - started) / 60:.2f}")


def report(f0, control, reference, results, expected, devices, white, kf, cycles):
    print(f"ring_frequency_ghz = {f0 / 1e9:.4f}")
    print(f"vring_v = {np.mean(control['VRING'][control['time'] > control['time'][-1] / 2]):.4f}")
    on_p0 = [d for d, (_, drain, _) in enumerate(devices) if drain == "P0"]
    print(f"p0_white_a2_per_hz = {np.sum(np.mean(white[on_p0], axis=1)):.4e} "
          f"(estimate {expected['white_p0']:.4e})")
    print(f"p0_flicker_kf_a2 = {np.sum(np.mean(kf[on_p0], axis=1)):.4e} (estimate {expected['kf_p0']:.4e})")

    shown = [k for k in SHOWN_LAGS if k <= cycles // 2]
    floor = accumulated_jitter(reference, shown)
    for k, value in zip(shown, floor):
        print(f"control_jitter_fs_k{k} = {value * 1e15:.3f}")

    spreads = []
    white_spectra = []
    for name, crossings in sorted(results.items()):
        if not name.startswith("white"):
            continue
        spread = accumulated_jitter(crossings, FIT_LAGS, reference)
        spreads.append(spread ** 2)
        slope, intercept = white_slope(FIT_LAGS, spread)
        white_spectra.append(period_spectrum(crossings, reference, segments=8)[1])
        against = accumulated_jitter(crossings, shown, reference)
        print(f"{name}: jitter against the control " + ", ".join(f"k={k} {value * 1e15:.1f} fs"
                                                             for k, value in zip(shown, against))
              + f"; slope {slope:.4e} s^2/cycle, L(1 MHz) "
              f"{noise.dbc(white_phase_noise(max(slope, 0.0), f0, OFFSET)):.2f} dBc/Hz")
    slope, intercept = white_slope(FIT_LAGS, np.sqrt(np.mean(spreads, axis=0)))
    transient_white = noise.dbc(white_phase_noise(slope, f0, OFFSET))
    # a flat period-deviation density S_T is 2 b / f0 for white frequency noise
    flat = float(np.mean(white_spectra)) * f0 / 2
    print(f"transient_white_slope_fs2_per_cycle = {slope * 1e30:.1f}")
    print(f"transient_white_intercept_fs2 = {intercept * 1e30:.1f}")
    print(f"transient_white_pn_1mhz_dbc = {transient_white:.2f}")
    print(f"transient_white_pn_1mhz_dbc_from_spectrum = "
          f"{noise.dbc(white_phase_noise(flat, f0, OFFSET)):.2f}")

    densities = []
    for name, crossings in sorted(results.items()):
        if not name.startswith("flicker"):
            continue
        frequency, density = period_spectrum(crossings, reference)
        densities.append(density)
        band = (frequency[1], FLICKER_FIT_TOP * f0)
        coefficient, _, level = flicker_fit(frequency, density, f0, band)
        print(f"{name}: B {coefficient:.4e} s^2, L(1 MHz) {noise.dbc(level(OFFSET)):.2f} dBc/Hz, jitter "
              "against the control " + ", ".join(f"k={k} {value * 1e15:.2f} fs" for k, value in
                                                 zip(shown, accumulated_jitter(crossings, shown, reference))))
    flicker_level = None
    if densities:
        coefficient, floor_level, level = flicker_fit(frequency, np.mean(densities, axis=0), f0, band)
        flicker_level = float(level(OFFSET))
        print(f"transient_flicker_fit_mhz = {band[0] / 1e6:.1f} to {band[1] / 1e6:.1f}")
        print(f"transient_flicker_b_s2 = {coefficient:.4e}")
        print(f"transient_flicker_floor_fs2_per_cycle = {floor_level * f0 / 2 * 1e30:.3f}")
    grid = noise.band_grid()
    at_offset = {key: float(noise.dbc(noise.loglog(OFFSET, grid, expected[key])))
                 for key in ("total", "white", "flicker")}
    print(f"estimate_frequency_ghz = {expected['frequency_hz'] / 1e9:.4f}")
    print(f"estimate_isf_rms_rad_per_c = {expected['isf_rms']:.4e}")
    print(f"estimate_white_pn_1mhz_dbc = {at_offset['white']:.2f}")
    print(f"estimate_flicker_pn_1mhz_dbc = {at_offset['flicker']:.2f}")
    print(f"estimate_pn_1mhz_dbc = {at_offset['total']:.2f}")
    print(f"gap_white_db = {transient_white - at_offset['white']:.2f}")
    if flicker_level is not None:
        transient_total = noise.dbc(flicker_level + white_phase_noise(slope, f0, OFFSET))
        print(f"transient_flicker_pn_1mhz_dbc = {noise.dbc(flicker_level):.2f}")
        print(f"transient_pn_1mhz_dbc = {transient_total:.2f}")
        print(f"gap_flicker_db = {noise.dbc(flicker_level) - at_offset['flicker']:.2f}")
        print(f"gap_db = {transient_total - at_offset['total']:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", type=Path, help="the corner's folder of a signoff sim model run")
    parser.add_argument("out", type=Path, help="run folder")
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--white-seeds", type=int, nargs="*", default=list(WHITE_SEEDS))
    parser.add_argument("--flicker-seeds", type=int, nargs="*", default=list(FLICKER_SEEDS))
    args = parser.parse_args(argv)
    if not args.white_seeds:
        parser.error("at least one white seed is needed")
    if args.cycles < 128 or args.cycles % 16:
        parser.error("--cycles must be a multiple of 16, at least 128")
    try:
        run(args.model.resolve(), args.out.resolve(), args.cycles, args.white_seeds, args.flicker_seeds)
    except (deck.BenchError, MeasureError, loop_model.LoopError) as error:
        print(f"ring noise check failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
