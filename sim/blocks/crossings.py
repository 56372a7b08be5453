#!/usr/bin/env python3
"""Shortest hand deck of each block at the crossings of the corners, and their table."""

import argparse
import json
import math
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from header import ROOT, HeaderError, describe, load_corner, write_header  # noqa: E402
from run import RunError, find_deck, results, run_deck  # noqa: E402

BUILD = ROOT / "build" / "crossings"
PARALLEL = 2
F_TOP = 6.25e9

# The specification's ranges, which every crossing must stay inside
RANGES = {"vdd": (0.665, 0.735), "temp": (-40, 125), "rscale": (0.8, 1.2), "cscale": (0.8, 1.2)}

# tt is run too, as the reference of the pump's gain and for comparison
CROSSINGS = {
    "tt": ("tt", {}),
    "ss_cold": ("ss", {"temp": -40}),
    "ff_hot_low": ("ff", {"temp": 125, "vdd": 0.665}),
    "ss_passives_low": ("ss", {"rscale": 0.8, "cscale": 0.8}),
    "ff_passives_high": ("ff", {"rscale": 1.2, "cscale": 1.2}),
}
REFERENCE = "tt"
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated|solution failed|"
                                r"op failed", re.I)


class TableError(RuntimeError):
    """Deck output that cannot be read as the measures it should hold."""


# ---- running -------------------------------------------------------------------------------

def check_ranges(overrides):
    for key, value in overrides.items():
        low, high = RANGES.get(key, (-math.inf, math.inf))
        if not low <= value <= high:
            raise HeaderError(f"{key}={value:g} is outside the specification's {low:g} to {high:g}")


def run_one(deck, directory, record, params=None, label=None):
    """Runs one deck and keeps its result lines, CPU time and any error in record.

    Where ngspice finds no operating point, the deck runs once more with rshunt = 1 GOhm, as
    every signoff bench does, and both the first error and the retry are recorded."""
    label = label or deck.stem
    entry = {"deck": deck.stem, "label": label, "params": params or {}, "error": None,
             "first_error": None, "options": {}, "cpu_s": 0.0}
    options = None
    while True:
        name = label + ("_rshunt" if options else "")
        start = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            lines, _ = run_deck(deck, directory, params, name, options)
            entry["error"] = None
        except RunError as error:
            entry["error"] = str(error)
            log = directory / f"{name}.log"
            lines = results(log.read_text()) if log.is_file() else []
        end = resource.getrusage(resource.RUSAGE_CHILDREN)
        entry["cpu_s"] += (end.ru_utime - start.ru_utime) + (end.ru_stime - start.ru_stime)
        if options or not entry["error"] or not NO_OPERATING_POINT.search(log_text(directory, name)):
            break
        entry["first_error"] = entry["error"]
        options = entry["options"] = {"rshunt": 1e9}
    entry["lines"] = lines
    record["runs"].append(entry)
    save(directory, record)
    return entry


def log_text(directory, label):
    log = directory / f"{label}.log"
    return log.read_text() if log.is_file() else ""


def save(directory, record):
    (directory / "record.json").write_text(json.dumps(record, indent=1))


def tuning_points(lines):
    """Rows of the dco_tuning deck as dictionaries of floats.

    A point whose transient failed prints its row with empty values, and it is left out as a
    missing point."""
    rows = []
    for line in lines:
        if line.startswith("code="):
            if re.search(r"=(\s|$)", line):
                continue
            try:
                rows.append({key: float(value) for key, value in
                             (word.split("=") for word in line.split())})
            except ValueError as error:
                raise TableError(f"dco_tuning: garbled row '{line}'") from error
    return rows


def echo_values(lines, first):
    """The name=value words of the echo line that starts with first."""
    for line in lines:
        if line.startswith(first + "="):
            try:
                return {key: float(value) for key, value in
                        (word.split("=") for word in line.split())}
            except ValueError as error:
                raise TableError(f"garbled line '{line}'") from error
    raise TableError(f"no line starting with {first}=")


def ring_conditions(lines):
    """Frequency and VRING at the lowest and highest point of the tuning curve, VRING at
    6.25 GHz on the curve at VMID, and VMID and VCAL, from the crossing's dco_tuning run."""
    rows = tuning_points(lines)
    bias = echo_values(lines, "vmid")
    if len(rows) < 2:
        raise TableError("dco_tuning gave fewer than two points")
    low = min(rows, key=lambda row: row["f_ghz"])
    high = max(rows, key=lambda row: row["f_ghz"])
    centre = sorted((row for row in rows if abs(row["vctrl"] - bias["vmid"]) < 1e-4),
                    key=lambda row: row["f_ghz"])
    if not centre:
        raise TableError("dco_tuning has no point at VMID")
    frequencies = [row["f_ghz"] * 1e9 for row in centre]
    supplies = [row["vring"] for row in centre]
    top = min(max(F_TOP, frequencies[0]), frequencies[-1])
    vring_top = float(interpolate(top, frequencies, supplies))
    return {"low": (low["f_ghz"] * 1e9, low["vring"]), "high": (high["f_ghz"] * 1e9, high["vring"]),
            "top": (F_TOP, vring_top), "vmid": bias["vmid"], "vcal": bias["vcal"]}


def interpolate(x, xs, ys):
    for index in range(1, len(xs)):
        if x <= xs[index] or index == len(xs) - 1:
            span = xs[index] - xs[index - 1]
            weight = (x - xs[index - 1]) / span if span else 0.0
            return ys[index - 1] + weight * (ys[index] - ys[index - 1])
    return ys[0]


def run_crossing(name):
    """Every deck of one crossing, one ngspice job at a time, into build/crossings/NAME."""
    base, overrides = CROSSINGS[name]
    check_ranges(overrides)
    directory = BUILD / name
    if directory.exists():
        shutil.rmtree(directory)
    write_header(base, directory, overrides=overrides)
    record = {"crossing": name, "corner": describe(base, overrides), "runs": []}
    save(directory, record)

    # the DCO first, since the divider, buffer, filter and pump decks take its levels
    tuning = run_one(find_deck("dco_tuning"), directory, record)
    run_one(find_deck("dco_enable"), directory, record)
    pulser = run_one(find_deck("pulser_window"), directory, record)
    run_one(find_deck("sspd_cin"), directory, record)

    # the pump's charge deck samples its ring edge at the crossing's own hold instant
    hold = named_values(pulser["lines"]).get("ref_to_smp") if not pulser["error"] else None
    if hold is None or not 0 < hold < 1e-9:
        not_run(directory, record, ["sscp_tran"],
                f"pulser_window gave no hold instant (ref_to_smp = {hold})")
    else:
        run_one(find_deck("sscp_tran"), directory, record, {"hold": hold})

    try:
        ring = ring_conditions(tuning["lines"])
    except TableError as error:
        not_run(directory, record,
                ["div16_tran_low", "div16_tran_high", "outbuf_tran", "lpf_leak", "sscp_dc"],
                f"dco_tuning gave no levels: {error}")
        return record

    record["ring"] = ring
    for end in ("low", "high"):
        frequency, supply = ring[end]
        run_one(find_deck("div16_tran"), directory, record,
                {"fck": frequency, "vring": supply}, f"div16_tran_{end}")
    frequency, supply = ring["top"]
    run_one(find_deck("outbuf_tran"), directory, record, {"fck": frequency, "vring": supply})
    run_one(find_deck("lpf_leak"), directory, record, {"vmid": ring["vmid"], "vcal": ring["vcal"]})
    run_one(find_deck("sscp_dc"), directory, record, {"vmid": ring["vmid"]})
    return record


def not_run(directory, record, labels, reason):
    for label in labels:
        record["runs"].append({"deck": label.replace("_low", "").replace("_high", ""),
                               "label": label, "params": {}, "lines": [], "cpu_s": None,
                               "error": f"not run, because {reason}"})
    save(directory, record)


def run_all(names, jobs=PARALLEL):
    """Runs the crossings as child processes, at most jobs at once."""
    BUILD.mkdir(parents=True, exist_ok=True)
    waiting = list(names)
    running = {}
    failed = []
    while waiting or running:
        while waiting and len(running) < jobs:
            name = waiting.pop(0)
            out = (BUILD / f"{name}.out").open("w")
            running[name] = (subprocess.Popen([sys.executable, __file__, "one", name],
                                              stdout=out, stderr=subprocess.STDOUT), out)
            print(f"crossing {name} started", flush=True)
        time.sleep(2)
        for name, (process, out) in list(running.items()):
            if process.poll() is not None:
                out.close()
                del running[name]
                print(f"crossing {name} ended with {process.returncode}", flush=True)
                if process.returncode:
                    failed.append(name)
    return failed


# ---- measures ------------------------------------------------------------------------------

VALUE = re.compile(r"^\s*([\w\[\]()\-]+)\s*=\s*([-+0-9.eE]+)")


def named_values(lines):
    """name = value lines of .meas and print. A name printed twice keeps its last value."""
    values = {}
    for line in lines:
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def tables(lines):
    """Vectors printed by the deck's print commands, by column name."""
    found = {}
    column = None
    for line in lines:
        words = line.split()
        if len(words) == 3 and words[0] == "Index":
            column = words[2].lower()
            found[column] = []
        elif column and len(words) == 3 and words[0].isdigit():
            try:
                found[column].append((float(words[1]), float(words[2])))
            except ValueError as error:
                raise TableError(f"garbled row '{line}' in {column}") from error
        elif not set(line.strip()) <= {"-"}:
            column = None
    return found


def rows_starting(lines, word, width):
    rows = []
    for line in lines:
        words = line.split()
        if words and words[0] == word:
            if len(words) != width:
                raise TableError(f"garbled line '{line}'")
            rows.append([float(value) for value in words[1:]])
    return rows


def dco_measures(lines):
    rows = tuning_points(lines)
    bias = echo_values(lines, "vmid")
    codes = sorted({row["code"] for row in rows})
    if 0 not in codes or 1023 not in codes:
        raise TableError(f"dco_tuning gave no point at code 0 or 1023 (codes {codes})")

    # A point whose ring made too few cycles in the deck's window is missing. The points row
    # then fails, and the smallest span is taken over the codes that are complete.
    def at(code, vctrl):
        for row in rows:
            if row["code"] == code and abs(row["vctrl"] - vctrl) < 1e-4:
                return row["f_ghz"]
        return math.nan

    spans = {code: (at(code, 0.45) - at(code, 0.2)) * 1e3 for code in codes}
    spans = {code: span for code, span in spans.items() if not math.isnan(span)} or {-1: math.nan}
    narrowest = min(spans, key=spans.get)
    gains = [(at(code, bias["vcal"]) - at(code, bias["vmid"])) / (bias["vcal"] - bias["vmid"])
             for code in codes]
    return {"points": len(rows),
            "f_code_min_ghz": at(0, bias["vmid"]),
            "f_code_max_ghz": at(1023, bias["vmid"]),
            "fine_span_min_mhz": spans[narrowest],
            "fine_span_min_code": narrowest,
            "f_lowest_ghz": min(row["f_ghz"] for row in rows),
            "f_highest_ghz": max(row["f_ghz"] for row in rows),
            # a code without its VMID or VCAL point leaves both gain rows missing
            "kfine_min_ghz_v": min(gains, key=lambda gain: -1 if math.isnan(gain) else gain),
            "kfine_max_ghz_v": max(gains, key=lambda gain: math.inf if math.isnan(gain) else gain),
            "vmid_v": bias["vmid"]}


def enable_measures(lines):
    values = echo_values(lines, "idd_off_ua")
    # EN rises at 50 ns in the deck
    return {"vmid_v": values["vmid"], "vcal_minus_vmid_mv": (values["vcal"] - values["vmid"]) * 1e3,
            "iring_ma": values["iring_ma"], "settle_01pct_us": (values["t_01pct"] - 50e-9) * 1e6,
            "settle_1pct_us": (values["t_1pct"] - 50e-9) * 1e6,
            "bias_start_ns": (values["t_ibdac_10pct"] - 50e-9) * 1e9,
            "idd_off_ua": values["idd_off_ua"]}


def pulser_measures(lines):
    values = named_values(lines)
    return {"smp_w_ps": values.get("smp_w", math.nan) * 1e12,
            "cp_w_ps": values.get("cp_w", math.nan) * 1e12,
            "gap_ps": values.get("gap", math.nan) * 1e12,
            "lead_ps": values.get("lead", math.nan) * 1e12,
            "ref_to_smp_ps": values.get("ref_to_smp", math.nan) * 1e12,
            "standby_mv": max(values.get("smp_standby", math.nan),
                              values.get("cp_standby", math.nan)) * 1e3
            if "smp_standby" in values and "cp_standby" in values else math.nan}


def sspd_measures(lines):
    values = named_values(lines)
    return {"cin_hold_ff": values.get("cin_hold", math.nan) * 1e15,
            "cin_track_ff": values.get("cin_track", math.nan) * 1e15}


def div16_measures(lines):
    values = named_values(lines)
    return {"ratio_2": values.get("ratio2", math.nan), "ratio_3": values.get("ratio3", math.nan),
            "duty": values.get("duty", math.nan), "pwr_uw": values.get("pwr_uw", math.nan)}


def outbuf_measures(lines):
    values = named_values(lines)
    return {"freq_ghz": values.get("freq_ghz", math.nan), "swing_v": values.get("swing", math.nan),
            "duty_p_pct": values.get("dutyp", math.nan) * 100,
            "duty_n_pct": values.get("dutyn", math.nan) * 100,
            "pwr_uw": values.get("pwr_uw", math.nan)}


def lpf_measures(lines):
    branch = rows_starting(lines, "branch", 3)
    track = rows_starting(lines, "track_leak", 4)
    hold = rows_starting(lines, "hold_leak", 5)
    if len(branch) != 6 or len(track) != 6 or len(hold) != 6:
        raise TableError(f"lpf_leak gave {len(branch)}, {len(track)} and {len(hold)} of 6 rows")
    return {"hold_leak_max_na": max(abs(row[1]) for row in hold) * 1e9,
            "track_leak_max_na": max(abs(row[1]) for row in track) * 1e9,
            "r_min_kohm": min(row[1] for row in branch) / 1e3,
            "r_max_kohm": max(row[1] for row in branch) / 1e3}


TRANSFER_POINTS = 21


def sscp_measures(lines):
    """Gain, linear range and trim steps of the pump's DC transfer, its output at zero input
    and its leakage with the window closed, from the sscp_dc deck."""
    from sim.pump import linear_range
    import numpy as np

    values = named_values(lines)
    vectors = tables(lines)
    transfer = vectors.get("i0")
    if not transfer or len(transfer) != TRANSFER_POINTS:
        raise TableError(f"sscp_dc printed no {TRANSFER_POINTS}-point transfer at TRIM 0")
    vd, current = np.array(transfer).T
    _, reach = linear_range(vd, current)
    leak = rows_starting(lines, "closed_leak", 3)
    if len(leak) != 6:
        raise TableError(f"sscp_dc gave {len(leak)} of 6 leakage rows with the window closed")
    for name in ("g0[10]", "g7[10]", "g8", "g15[10]", "gb0", "gb8[10]", "izero"):
        if name not in values:
            raise TableError(f"sscp_dc printed no {name}")
    gain = values["g0[10]"]
    return {"g_cp_us": gain * 1e6,
            "linear_range_v": reach,
            "trim7_ratio": values["g7[10]"] / gain,
            "trim8_ratio": values["g8"] / gain,
            "trim15_ratio": values["g15[10]"] / gain,
            "boost_ratio": values["gb0"] / gain,
            "boost8_ratio": values["gb8[10]"] / values["g8"],
            "offset_mv": -values["izero"] / gain * 1e3,
            "closed_leak_max_na": max(abs(row[1]) for row in leak) * 1e9}


CHARGE_CASES = 5
SOURCE_SWING_V = 0.5
SOURCE_RISE_S = 25e-12


def charge_measures(lines):
    """Detector and pump together from the sscp_tran deck: the held difference and the pump's
    charge a cycle against the ring edge's delay, fitted over the three cases nearest the
    crossing, where the held difference changes sign. A later edge gives a lower held
    difference and less charge, so both slopes are given per ps of an earlier edge."""
    import numpy as np

    rows = rows_starting_numbers(lines, "case", 10)
    if len(rows) != CHARGE_CASES:
        raise TableError(f"sscp_tran gave {len(rows)} of {CHARGE_CASES} cases")
    delay, vpa, vna, vpb, vnb, charge = (np.array(column) for column in list(zip(*rows))[:6])
    held = vpb - vnb
    if not held.min() < 0 < held.max():
        raise TableError("the held difference keeps one sign over the sweep, so the sweep "
                         "missed the crossing")
    nearest = np.argsort(np.abs(held))[:3]
    slope_held, intercept = np.polyfit(delay[nearest], held[nearest], 1)
    slope_charge = np.polyfit(delay[nearest], charge[nearest], 1)[0]
    if slope_held >= 0 or slope_charge >= 0:
        raise TableError(f"a later edge should lower the held difference and the charge "
                         f"(slopes {slope_held:g} V/s and {slope_charge:g} C/s)")
    supply = -np.mean([sum(row[6:9]) for row in rows])
    edge = 2 * SOURCE_SWING_V / SOURCE_RISE_S
    return {"charge_per_ps_fc": -slope_charge * 1e-12 * 1e15,
            "charge_per_volt_fc": slope_charge / slope_held * 1e15,
            "held_over_edge": -slope_held / edge,
            "crossing_ps": -intercept / slope_held * 1e12,
            "droop_mv": float(np.max(np.abs((vpa - vna) - held))) * 1e3,
            "supply_ua": supply * 1e6}


def rows_starting_numbers(lines, word, width):
    """Rows that start with word and hold numbers only. A title row of names is skipped."""
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0] != word:
            continue
        if len(words) == width and not any(character.isdigit() for character in words[1]):
            continue
        if len(words) != width:
            raise TableError(f"garbled line '{line}'")
        try:
            found.append([float(value) for value in words[1:]])
        except ValueError as error:
            raise TableError(f"garbled line '{line}'") from error
    return found


SEPARATE_POINTS = {"dco_tuning"}
LEAKAGES = {"lpf_leak": ("hold_leak_max_na", "track_leak_max_na"),
            "sscp_dc": ("closed_leak_max_na",)}

MEASURES = {"dco_tuning": dco_measures, "dco_enable": enable_measures,
            "pulser_window": pulser_measures, "sspd_cin": sspd_measures,
            "div16_tran_low": div16_measures, "div16_tran_high": div16_measures,
            "outbuf_tran": outbuf_measures, "lpf_leak": lpf_measures, "sscp_dc": sscp_measures,
            "sscp_tran": charge_measures}

# Figures judged against the same figure at tt, as (run, measure, new measure). The pump's gain
# and charge follow 1/R, so they are scaled by the crossing's rscale first.
AGAINST_REFERENCE = [("sscp_dc", "g_cp_us", "g_cp_r", True),
                     ("sscp_tran", "charge_per_ps_fc", "charge_r", True),
                     ("pulser_window", "cp_w_ps", "cp_w_r", False)]


# ---- limits --------------------------------------------------------------------------------
# (run, measure, label, unit format, rule, value, source). A rule of None is printed only.
# "tt" judges g_cp x rscale against the reference run, because the pump's gain follows 1/R.

LIMITS = [
    ("dco_tuning", "points", "tuning points measured, of 24", "{:.0f}", "equal", 24, "deck"),
    ("dco_tuning", "f_code_min_ghz", "f at code 0, VMID (GHz)", "{:.3f}", "max", 3.25, "spec"),
    ("dco_tuning", "f_code_max_ghz", "f at code 1023, VMID (GHz)", "{:.3f}", "min", 6.25, "spec"),
    ("dco_tuning", "fine_span_min_mhz", "smallest fine span of the complete codes (MHz)", "{:.0f}",
     "min", 150, "spec"),
    ("dco_tuning", "fine_span_min_code", "code of the smallest span", "{:.0f}", None, None, ""),
    ("dco_tuning", "f_lowest_ghz", "lowest f measured (GHz)", "{:.3f}", None, None, ""),
    ("dco_tuning", "f_highest_ghz", "highest f measured (GHz)", "{:.3f}", None, None, ""),
    ("dco_tuning", "kfine_min_ghz_v", "fine gain VMID to VCAL, lowest (GHz/V)", "{:.2f}", None, None, ""),
    ("dco_tuning", "kfine_max_ghz_v", "fine gain VMID to VCAL, highest (GHz/V)", "{:.2f}", None, None, ""),
    ("dco_enable", "settle_01pct_us", "ring current within 0.1 % after EN (us)", "{:.3f}", "max",
     2.048, "BIAS state"),
    ("dco_enable", "settle_1pct_us", "ring current within 1 % after EN (us)", "{:.3f}", None, None, ""),
    ("dco_enable", "bias_start_ns", "IB_DAC at 90 % after EN (ns)", "{:.1f}", None, None, ""),
    ("dco_enable", "vmid_v", "VMID (V)", "{:.3f}", None, None, ""),
    ("dco_enable", "vcal_minus_vmid_mv", "VCAL - VMID (mV)", "{:.1f}", None, None, ""),
    ("dco_enable", "iring_ma", "ring current at code 448 (mA)", "{:.2f}", None, None, ""),
    ("div16_tran_low", "ratio_2", "DIV16 period at the lowest f (ring cycles)", "{:.3f}",
     "equal", 16, "÷16"),
    ("div16_tran_low", "ratio_3", "next DIV16 period at the lowest f", "{:.3f}", "equal", 16, "÷16"),
    ("div16_tran_high", "ratio_2", "DIV16 period at the highest f (ring cycles)", "{:.3f}",
     "equal", 16, "÷16"),
    ("div16_tran_high", "ratio_3", "next DIV16 period at the highest f", "{:.3f}", "equal", 16, "÷16"),
    ("div16_tran_high", "pwr_uw", "divider power at the highest f (uW)", "{:.1f}", None, None, ""),
    ("outbuf_tran", "freq_ghz", "buffer output f, 6.25 GHz in (GHz)", "{:.3f}", "equal", 6.25, "input"),
    ("outbuf_tran", "swing_v", "buffer swing at 100 fF (V)", "{:.3f}", None, None, ""),
    ("outbuf_tran", "duty_p_pct", "OUTP duty (%)", "{:.1f}", "range", (47, 53), "stretch"),
    ("outbuf_tran", "duty_n_pct", "OUTN duty (%)", "{:.1f}", "range", (47, 53), "stretch"),
    ("outbuf_tran", "pwr_uw", "buffer power (uW)", "{:.0f}", None, None, ""),
    ("pulser_window", "smp_w_ps", "aperture SMP (ps)", "{:.1f}", "present", None, "present"),
    ("pulser_window", "cp_w_ps", "pump window CPEN (ps)", "{:.0f}", "present", None, "present"),
    ("pulser_window", "cp_w_r", "pump window against tt", "{:+.2%}", "tt", 0.02, "loop design"),
    ("pulser_window", "gap_ps", "SMP falling to CPEN rising (ps)", "{:.1f}", "min", 0, "after hold"),
    ("pulser_window", "lead_ps", "CPEN falling to the next SMP rising (ps)", "{:.1f}", "min", 0,
     "before the next sample"),
    ("pulser_window", "ref_to_smp_ps", "REF to SMP falling (ps)", "{:.1f}", None, None, ""),
    ("pulser_window", "standby_mv", "SMP and CPEN in standby, highest (mV)", "{:.2f}", "max", 1,
     "design review"),
    ("sspd_cin", "cin_hold_ff", "input C in hold (fF)", "{:.3f}", None, None, ""),
    ("sspd_cin", "cin_track_ff", "input C in track (fF)", "{:.2f}", None, None, ""),
    ("sscp_dc", "g_cp_us", "pump gain at TRIM 0 (uS)", "{:.4f}", None, None, ""),
    ("sscp_dc", "g_cp_r", "g_cp x rscale against tt", "{:+.1%}", "tt", 0.15, "plan"),
    ("sscp_dc", "linear_range_v", "pump linear range at TRIM 0, 10 % (V)", "{:.2f}", "min", 0.5,
     "plan"),
    ("sscp_dc", "trim7_ratio", "gain TRIM 7 / TRIM 0", "{:.2f}", None, None, ""),
    ("sscp_dc", "trim8_ratio", "gain TRIM 8 / TRIM 0", "{:.2f}", None, None, ""),
    ("sscp_dc", "trim15_ratio", "gain TRIM 15 / TRIM 0", "{:.2f}", None, None, ""),
    ("sscp_dc", "boost_ratio", "gain with BOOST / without, TRIM 0", "{:.2f}", None, None, ""),
    ("sscp_dc", "boost8_ratio", "gain with BOOST / without, TRIM 8", "{:.2f}", None, None, ""),
    ("sscp_dc", "offset_mv", "input for zero output, TRIM 0 (mV)", "{:+.1f}", None, None, ""),
    ("sscp_dc", "closed_leak_max_na", "pump leakage, window closed (nA)", "{:.4f}", "present", None,
     "present"),
    ("sscp_tran", "charge_per_ps_fc", "pump charge a cycle per ps of earlier edge (fC/ps)", "{:.4f}",
     None, None, ""),
    ("sscp_tran", "charge_r", "charge per ps x rscale against tt", "{:+.1%}", "tt", 0.15, "plan"),
    ("sscp_tran", "charge_per_volt_fc", "pump charge a cycle per V held (fC/V)", "{:.3f}", None,
     None, ""),
    ("sscp_tran", "held_over_edge", "held slope over the source edge's slope", "{:.3f}", None,
     None, ""),
    ("sscp_tran", "crossing_ps", "edge delay of zero held difference (ps)", "{:.1f}", None, None, ""),
    ("sscp_tran", "droop_mv", "held difference change over the hold, largest (mV)", "{:.2f}",
     None, None, ""),
    ("sscp_tran", "supply_ua", "pulser, detector and pump supply current (uA)", "{:.2f}", None,
     None, ""),
    ("lpf_leak", "hold_leak_max_na", "C1 leakage in hold (nA)", "{:.4f}", "max", 2, "plan"),
    ("lpf_leak", "track_leak_max_na", "leakage in track (nA)", "{:.4f}", "present", None, "present"),
    ("lpf_leak", "r_min_kohm", "zero branch R, lowest (kOhm)", "{:.2f}", None, None, ""),
]


def load(name):
    path = BUILD / name / "record.json"
    if not path.is_file():
        return None
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is garbled: {error}") from error


def measures_of(record):
    """Measures of every run of a crossing, and the error of each run that failed or needed
    rshunt."""
    found, errors, cpu = {}, {}, 0.0
    for entry in record["runs"]:
        label = entry["label"]
        if entry.get("error"):
            errors[label] = entry["error"]
        elif entry.get("first_error"):
            errors[label] = "rshunt: " + entry["first_error"]
        cpu += entry.get("cpu_s") or 0.0
        # A deck that stopped early may print stale or garbage values, so only dco_tuning, whose
        # points are separate transients, keeps the points that it printed.
        keep = entry["lines"] and (not entry.get("error") or label in SEPARATE_POINTS)
        try:
            found[label] = MEASURES[label](entry["lines"]) if keep else {}
        except (TableError, KeyError, ValueError, ZeroDivisionError) as error:
            errors.setdefault(label, f"output not readable: {error}")
            found[label] = {}
        # rshunt draws about 0.3 nA from every node, so a retried run measures no leakage
        if entry.get("options", {}).get("rshunt"):
            for key in LEAKAGES.get(label, ()):
                found[label].pop(key, None)
    return found, errors, cpu


def judge(rule, limit, value, reference=None):
    """'pass', 'FAIL' or '' (printed only). A missing value fails wherever there is a rule."""
    if rule is None:
        return ""
    if value is None or math.isnan(value):
        return "FAIL"
    if rule == "max":
        return "pass" if value <= limit else "FAIL"
    if rule == "min":
        return "pass" if value >= limit else "FAIL"
    if rule == "range":
        return "pass" if limit[0] <= value <= limit[1] else "FAIL"
    if rule == "equal":
        return "pass" if abs(value - limit) <= 0.01 * limit else "FAIL"
    if rule == "present":
        return "pass" if value > 0 else "FAIL"
    if rule == "tt":
        return "pass" if abs(value) <= limit else "FAIL"
    raise ValueError(f"unknown rule {rule}")


def limit_text(rule, limit, source):
    if rule is None:
        return ""
    if rule == "range":
        text = f"{limit[0]:g} to {limit[1]:g}"
    elif rule == "present":
        text = "present"
    elif rule == "tt":
        text = f"within ±{limit:.0%} of tt"
    else:
        text = {"max": "≤ ", "min": "≥ ", "equal": ""}[rule] + f"{limit:g}"
        text += " ± 1 %" if rule == "equal" else ""
    return f"{text} ({source})" if source not in ("", "present") else text


def build_table(names):
    records = {name: load(name) for name in names}
    measured = {}
    for name, record in records.items():
        measured[name] = measures_of(record) if record else ({}, {"all": "not run"}, 0.0)

    against_reference(measured)

    header = ["Run", "Measure", "Limit"] + names
    rows = []
    failures = []
    previous = None
    for label, key, title, form, rule, limit, source in LIMITS:
        if label != previous:
            rows.append(run_row(label, names, measured, failures))
            previous = label
        cells = [label, title, limit_text(rule, limit, source)]
        for name in names:
            found, errors, _ = measured[name]
            value = found.get(label, {}).get(key)
            verdict = judge(rule, limit, value)
            text = "—" if value is None or math.isnan(value) else form.format(value)
            cells.append(f"{text} {verdict}".strip() if verdict != "pass" else text)
            if verdict == "FAIL":
                failures.append((name, label, title, text, limit_text(rule, limit, source)))
        rows.append(cells)

    cpu_row = ["all", "CPU minutes", ""]
    error_lines = []
    for name in names:
        found, errors, cpu = measured[name]
        cpu_row.append(f"{cpu / 60:.1f}")
        for label, error in errors.items():
            error_lines.append(f"{name}, {label}: {error}")
    rows.append(cpu_row)
    return header, rows, failures, error_lines


def against_reference(measured):
    """Adds each AGAINST_REFERENCE figure as its relative change from the reference run. With
    no reference figure the new measure stays missing, so its row fails."""
    reference_found = measured.get(REFERENCE, ({}, {}, 0))[0]
    for label, key, new_key, scaled in AGAINST_REFERENCE:
        reference = reference_found.get(label, {}).get(key)
        if reference is None or math.isnan(reference) or reference == 0:
            continue
        for name, (found, _, _) in measured.items():
            base, overrides = CROSSINGS[name]
            rscale = overrides.get("rscale", load_corner(base)["params"]["rscale"]) if scaled else 1
            run = found.get(label, {})
            if key in run and not math.isnan(run[key]):
                run[new_key] = run[key] * rscale / reference - 1


def run_row(label, names, measured, failures):
    """Whether the deck ran to its end as written. A deck that needed rshunt fails here, and its
    figures are those of the retry."""
    cells = [label, "run ended cleanly", "yes"]
    for name in names:
        _, errors, _ = measured[name]
        error = errors.get(label, errors.get("all"))
        if error is None:
            cells.append("yes")
            continue
        text = "rshunt" if error.startswith("rshunt") else "no"
        cells.append(f"{text} FAIL")
        failures.append((name, label, "run ended cleanly", text, "yes"))
    return cells


def render_text(header, rows):
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths))]
    lines.append("  ".join("-" * width for width in widths))
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(lines)


def render_rst(header, rows):
    """An RST simple table."""
    widths = [max(len(str(row[index])) for row in [header] + rows) for index in range(len(header))]
    border = "  ".join("=" * width for width in widths)
    lines = [border, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)),
             border]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    return "\n".join(lines + [border])


def show_table(names):
    header, rows, failures, errors = build_table(names)
    text = render_text(header, rows)
    print(text)
    print(f"\n{len(failures)} failures")
    for name, label, title, value, limit in failures:
        print(f"  {name}: {label}, {title} = {value} against {limit}")
    if errors:
        print("\nruns that did not end cleanly:")
        print("\n".join("  " + line for line in errors))
    (BUILD / "table.txt").write_text(text + "\n")
    (BUILD / "table.rst").write_text(render_rst(header, rows) + "\n")
    return 1 if failures or errors else 0


def main(argv):
    parser = argparse.ArgumentParser(prog=Path(argv[0]).name)
    parser.add_argument("action", choices=("run", "one", "table"))
    parser.add_argument("names", nargs="*", metavar="CROSSING")
    parser.add_argument("--jobs", type=int, default=PARALLEL,
                        help=f"crossings run at once, one core each ({PARALLEL} by default)")
    args = parser.parse_intermixed_args(argv[1:])
    names = args.names or list(CROSSINGS)
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        print(f"crossings: unknown {', '.join(unknown)} (known: {', '.join(CROSSINGS)})",
              file=sys.stderr)
        return 2

    try:
        if args.action == "one":
            for name in names:
                record = run_crossing(name)
                bad = [entry["label"] for entry in record["runs"] if entry["error"]]
                print(f"{name}: {len(record['runs'])} runs, failed: {', '.join(bad) or 'none'}")
            return 0
        if args.action == "run":
            failed = run_all(names, max(1, args.jobs))
            if failed:
                print(f"crossings: {', '.join(failed)} stopped early", file=sys.stderr)
        return show_table(names)
    except (HeaderError, TableError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
