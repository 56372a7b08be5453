#!/usr/bin/env python3
"""Filter leakage in standby: C1's node and VCTRL at DC with HOLD high, at three lock levels."""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import characterise, deck  # noqa: E402
from model import fit, standby  # noqa: E402

SWEEP_POINTS = 21
# VCTRL's move in standby starts at a lock level and may leave the pump's range at its ends, so
# the sweep goes this many steps past each end
SWEEP_MARGIN_STEPS = 3
STANDBY_CYCLES = 25000
STANDBY_S = STANDBY_CYCLES * deck.T_REF
# C1 and VCTRL both sit where the loop locked, anywhere in the pump's range
LEVELS = ("vmid", "vctrl_min", "vctrl_max")


def lock_levels(result):
    return {"vmid": result.vmid, "vctrl_min": result.vctrl_min, "vctrl_max": result.vctrl_max}


def sweep_file(level):
    return f"leak_hold_{level}.txt"


@dataclass
class Leakage:
    """One VCTRL sweep a lock level, with C1's node held at that level."""
    tables: dict
    levels: dict
    gate_tunnelling: bool
    reason: str = ""

    def at_level(self, level, key):
        """A column of the level's sweep where VCTRL is at the level too."""
        table = self.tables[level]
        return float(np.interp(self.levels[level], table["vctrl"], table[key]))

    def at_vmid(self, key):
        return self.at_level("vmid", key)


@dataclass
class Standby:
    """The currents at one lock level that the wake-up runs with."""
    level: str
    volts: float
    c1_a: float
    vctrl_a: float
    vctrl_effective_a: float
    vctrl_move_v: float


def effective_leak(table, start_v, c2_f, standby_s=STANDBY_S):
    """The constant VCTRL discharge current that gives the same move over standby as the sweep,
    starting from start_v with C2 alone on the node."""
    move = standby.node_move(table["vctrl"], table["vctrl_total"], start_v, c2_f, standby_s)
    return -move * c2_f / standby_s, move


def standby_currents(leakage, c2_f):
    """C1's current and VCTRL's effective current at each lock level, in LEVELS order."""
    currents = []
    for level in LEVELS:
        effective, move = effective_leak(leakage.tables[level], leakage.levels[level], c2_f)
        currents.append(Standby(level, leakage.levels[level], leakage.at_level(level, "c1"),
                                leakage.at_level(level, "vctrl_total"), effective, move))
    return currents


def leakage_deck(corner, result, tunnelling):
    """Standby as the logic leaves it (EN and STBY high, HOLD high, CPEN low, the DAC at its
    code for 6.25 GHz), with C1's node held at each lock level in turn and VCTRL swept over the
    pump's range each time.

    The detector's held outputs are sources at its common mode in lock, since at DC a held
    capacitor has no level of its own.
    """
    code = int(round(fit.code_at(result.dco, fit.F_TOP)[0]))
    step = (result.vctrl_max - result.vctrl_min) / (SWEEP_POINTS - 1)
    low = result.vctrl_min - SWEEP_MARGIN_STEPS * step
    high = result.vctrl_max + SWEEP_MARGIN_STEPS * step
    level = characterise.level
    lines = [f"leakage, filter in hold at {'kit gate tunnelling' if tunnelling else 'igcmod = 0'}",
             f".include {corner.header}",
             f".include {deck.merged_netlist(corner, code=code)}",
             # rshunt would put 1 GOhm on every node, 0.3 nA at VCTRL, more than the leakage
             ".options method=trap",
             "",
             "Vdd VDD 0 {vdd}",
             "",
             "* controls in standby",
             "Ven EN 0 {vdd}",
             "Vstby STBY 0 {vdd}",
             "Vfast FAST 0 0",
             "Vhold HOLD 0 {vdd}",
             "Vpreset PRESET 0 0",
             "Vcal CAL 0 0",
             "Vcpen CPEN 0 0",
             "Vboost BOOST 0 0"]
    lines += [f"Vtrim{k} TRIM{k} 0 {level((deck.NOMINAL_TRIM >> k) & 1)}" for k in range(deck.TRIM_BITS)]
    lines += [f"Vcode_{name} {name} 0 {level(bit)}" for name, bit in deck.code_lines(code).items()]
    lines += ["",
              "* detector outputs as held",
              f"Vsp VSP 0 {result.pd_common:.6f}",
              f"Vsn VSN 0 {result.pd_common:.6f}",
              "",
              "* DCO side",
              "Xbias VDD 0 EN IB_DAC IB_GM IB_CP VMID VCAL bias",
              deck.dac_instance("IIN"),
              "Xmirror VDD 0 STBY IIN VRING mirror",
              "Xring VDD 0 VRING P0 N0 P1 N1 P2 N2 ring",
              "",
              "* every block on VCTRL through its own probe",
              "Vam_gm VCTRL GM_IN 0",
              "Xgm VDD 0 EN GM_IN VMID IB_GM IIN gm",
              "Vam_cp PUMP CP_OUT 0",
              "Xsscp VDD 0 EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP CP_OUT sscp",
              "Vam_lpf VCTRL LPF_OUT 0",
              "Xlpf VDD 0 PUMP HOLD PRESET CAL VMID VCAL LPF_OUT lpf",
              "",
              "* C1's node held at a lock level, VCTRL swept",
              f"Vc1 xlpf.c1t 0 {result.vmid:.6f}",
              f"Vvctrl VCTRL 0 {result.vmid:.6f}",
              "",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames"]
    if not tunnelling:
        lines += list(deck.GATE_TUNNELLING_OFF)
    for level, volts in lock_levels(result).items():
        lines += [f"alter Vc1 dc = {volts:.6f}",
                  f"dc Vvctrl {low:.6f} {high + step / 2:.6f} {step:.6f}",
                  f"wrdata {sweep_file(level)} i(Vc1) i(Vam_lpf) i(Vam_cp) i(Vam_gm) i(Vvctrl)"]
    lines += ["echo VIOCLK_RUN_COMPLETE",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def sweep(corner, result, tunnelling):
    name = "leak_hold" if tunnelling else "leak_hold_igcmod0"
    folder = corner.directory / name
    deck.RUN_COUNT["runs"] += 1
    deck.run_ngspice(folder, name, leakage_deck(corner, result, tunnelling))
    return {level: standby.read_leakage(folder / sweep_file(level)) for level in LEVELS}


def measure(corner, result):
    """The sweep with the kit's gate tunnelling, or with igcmod = 0 and the reason if that fails,
    and the igcmod = 0 sweep beside it for the gate current's share."""
    levels = lock_levels(result)
    without = Leakage(sweep(corner, result, False), levels, False)
    try:
        return Leakage(sweep(corner, result, True), levels, True), without
    except (deck.BenchError, standby.MeasureError) as error:
        reason = f"the sweep with gate tunnelling failed, so igcmod = 0 stands in: {error}"
        print(f"leakage: {reason}")
        return Leakage(without.tables, levels, False, reason), without


def pump_range(vctrl, levels):
    """The points of a sweep inside the pump's range, without the margin past its ends."""
    tolerance = 1e-6
    inside = (vctrl >= levels["vctrl_min"] - tolerance) & (vctrl <= levels["vctrl_max"] + tolerance)
    if not np.any(inside):
        raise standby.MeasureError("the leakage sweep has no point inside the pump's range")
    return inside


def c1_at_levels(leakage):
    return [leakage.at_level(level, "c1") for level in LEVELS]


def print_figures(leakage, without, currents):
    print(f"gate_tunnelling = {int(leakage.gate_tunnelling)}")
    c1 = c1_at_levels(leakage)
    print(f"c1_leak_pa = {standby.worst_signed(c1) * 1e12:.3f}")
    print(f"c1_leak_min_pa = {min(c1) * 1e12:.3f}")
    print(f"c1_leak_max_pa = {max(c1) * 1e12:.3f}")

    # VMID, with VCTRL over the pump's range
    vmid = leakage.tables["vmid"]
    print(f"vctrl_leak_pa = {leakage.at_vmid('vctrl_total') * 1e12:.3f}")
    for block in ("lpf", "pump", "gm"):
        print(f"vctrl_leak_{block}_pa = {leakage.at_vmid(block) * 1e12:.3f}")
    inside = pump_range(vmid["vctrl"], leakage.levels)
    print(f"vctrl_leak_worst_pa = {standby.worst_signed(vmid['vctrl_total'][inside]) * 1e12:.3f}")
    if leakage.gate_tunnelling:
        print(f"c1_leak_igcmod0_pa = {standby.worst_signed(c1_at_levels(without)) * 1e12:.3f}")
        print(f"vctrl_leak_igcmod0_pa = {without.at_vmid('vctrl_total') * 1e12:.3f}")

    for item in currents:
        print(f"level_{item.level}_v = {item.volts:.4f}")
        print(f"c1_leak_at_{item.level}_pa = {item.c1_a * 1e12:.3f}")
        print(f"vctrl_leak_at_{item.level}_pa = {item.vctrl_a * 1e12:.3f}")
        print(f"vctrl_leak_effective_at_{item.level}_pa = {item.vctrl_effective_a * 1e12:.3f}")
        print(f"vctrl_move_at_{item.level}_mv = {item.vctrl_move_v * 1e3:.4f}")


def main():
    corner = deck.Corner.from_environment()
    result = characterise.characterise(corner)
    measured, without = measure(corner, result)
    print_figures(measured, without, standby_currents(measured, result.lpf_c2))


if __name__ == "__main__":
    deck.run_command_bench("leakage", main)
