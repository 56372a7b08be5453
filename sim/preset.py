"""Finds the DAC code and VCTRL that put the DCO on a target frequency, on the whole transistor deck."""

import numpy as np

from sim import deck, trim_law
from model import measure, trim_table

PROBE_STOP = 3.0e-9
SETTLE = 1.0e-9
NEVER = 1.0e-6
# one stage switching, the other two settled, so the ring starts without a fight
RING_START = {"xpll.p0": 0.4, "xpll.n0": 0.0, "xpll.p1": 0.4, "xpll.n1": 0.0,
              "xpll.p2": 0.4, "xpll.n2": 0.0}
SAVES = ["v(REF)", "v(xpll.smp)", "v(xpll.p0)", "v(xpll.n0)", "v(xpll.vmid)", "v(xpll.vcal)",
         "v(xpll.vctrl)", "v(xpll.vring)", "i(Vdd)"]
DELAY_EDGE = 1.5e-9
MAX_PROBES = 8


def free_run(corner, name, controls, vctrl=None, stop=PROBE_STOP, ref_edge=NEVER, start=None,
             saves=SAVES, settle=SETTLE, extra=(), rshunt="1e9", vdd_offset=0.0, temp=None,
             control=(), nodeset=None, after=()):
    """A run with REF held low, so the loop is open; returns frequency, crossings and levels.

    With ref_edge inside the run, REF rises once there, and the result also gives the delay from
    REF to the sampling instant (SMP falling). One pump window moves C1 by microvolts. The
    entries of start replace those of RING_START, levels and frequency are taken after settle,
    and the waveform stays in NAME.txt. The mean of each extra saved vector after settle is in
    "means". vdd_offset, temp, control, nodeset and after are those of deck.top_deck.
    """
    initial = {**RING_START, **(start or {})}
    if vctrl is not None:
        initial["xpll.vctrl"] = vctrl
    deck.simulate(corner.directory, name, lambda step: deck.top_deck(
        corner, f"free-running DCO, code {controls.code}", controls, ref_first_edge=ref_edge,
        stop=stop, saves=list(saves) + list(extra), initial=initial, step=step,
        wave_file=f"{name}.txt", rshunt=rshunt, vdd_offset=vdd_offset, temp=temp,
        control=control, nodeset=nodeset, after=after))
    wave = measure.read_wrdata(corner.directory / f"{name}.txt")
    time_axis = wave["time"]
    differential = wave["v(xpll.p0)"] - wave["v(xpll.n0)"]
    late = time_axis >= settle
    delay = None
    if ref_edge < stop:
        half = corner.vdd / 2
        ref_rise = measure.crossings(time_axis, wave["v(ref)"], half, +1)
        sample = measure.crossings(time_axis, wave["v(xpll.smp)"], half, -1)
        if ref_rise.size != 1 or sample.size != 1:
            raise deck.BenchError(f"{name}: expected one REF edge and one sample, found "
                                   f"{ref_rise.size} and {sample.size}")
        delay = float(sample[0] - ref_rise[0])
    return {"delay": delay,
            "f": measure.frequency(time_axis, differential, 0.0, start=settle),
            "falling": measure.crossings(time_axis, differential, 0.0, -1),
            "vmid": float(np.mean(wave["v(xpll.vmid)"][late])),
            "vcal": float(np.mean(wave["v(xpll.vcal)"][late])),
            "vctrl": float(np.mean(wave["v(xpll.vctrl)"][late])),
            "vring": float(np.mean(wave["v(xpll.vring)"][late])),
            "means": {vector: float(np.mean(wave[vector.lower()][late])) for vector in extra}}


def find_code(corner, f_target, start_code=640, lsb_guess=6.5e6, extra=()):
    """Secant search for the code whose frequency at VMID lies nearest the target."""
    probes = {}

    def probe(code):
        if code not in probes:
            probes[code] = free_run(corner, f"probe_{code}", deck.Controls(code=code, preset=1),
                                    extra=extra)
        return probes[code]["f"]

    code = start_code
    f_code = probe(code)
    slope = lsb_guess
    for _ in range(MAX_PROBES):
        step = int(round((f_target - f_code) / slope))
        if step == 0 or (f_code <= f_target and f_target - f_code < slope):
            break
        new_code = int(np.clip(code + step, 0, 1023))
        if new_code == code:
            break
        f_new = probe(new_code)
        slope = max((f_new - f_code) / (new_code - code), 0.5e6)
        code, f_code = new_code, f_new
    code = min(probes, key=lambda c: abs(probes[c]["f"] - f_target))
    return code, probes[code], probes


def find_preset(corner, f_target, extra=()):
    code, at_mid, _ = find_code(corner, f_target, extra=extra)
    at_cal = free_run(corner, "probe_cal", deck.Controls(code=code, cal=1), extra=extra)
    kfine = (at_cal["f"] - at_mid["f"]) / (at_cal["vctrl"] - at_mid["vctrl"])
    if kfine <= 0:
        raise deck.BenchError(f"the fine path has no positive gain at code {code} "
                               f"({kfine / 1e9:.3f} GHz/V)")
    vctrl = at_mid["vctrl"] + (f_target - at_mid["f"]) / kfine
    free = free_run(corner, "preset_1", deck.Controls(code=code), vctrl=vctrl,
                    ref_edge=DELAY_EDGE)
    delay = free["delay"]
    # Two steps, so that the loop bench's settling run starts with a phase step alone: the first
    # on the fine gain between VMID and VCAL, the second on the secant between the two free runs
    # near the target, where the slope differs from that wide secant.
    vctrl_1, f_1 = vctrl, free["f"]
    vctrl += (f_target - f_1) / kfine
    free = free_run(corner, "preset_2", deck.Controls(code=code), vctrl=vctrl)
    local = (free["f"] - f_1) / (vctrl - vctrl_1) if vctrl != vctrl_1 else 0.0
    vctrl += (f_target - free["f"]) / (local if local > 0 else kfine)
    free = free_run(corner, "preset_3", deck.Controls(code=code), vctrl=vctrl)
    return {"code": code, "vctrl": vctrl, "kfine": kfine, "f_mid": at_mid["f"],
            "f_free": free["f"], "falling": free["falling"], "delay": delay, "vring": free["vring"],
            "initial": {**RING_START, "xpll.vctrl": vctrl}, "at_mid": at_mid, "at_cal": at_cal}


def logic_trim(preset, vcal, vmid, folder):
    """The trim that the logic sets at the preset code from the gain count its VCAL window reads."""
    counts = trim_table.gain_counts(preset["kfine"], vcal, vmid)
    try:
        return trim_law.trim_at(preset["code"], counts, folder), counts
    except trim_law.TrimError as error:
        raise deck.BenchError(f"the logic's trim law gives no trim: {error}") from error
