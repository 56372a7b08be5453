#!/usr/bin/env python3
"""logic bench: the RTL closed around the real-number models, one self-checking case a run."""

import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import deck, rnm_sim  # noqa: E402
from model.lock import LockError, lock_time, read_trace  # noqa: E402

COLD_LOCK_LIMIT_S = 20e-6
# a lock must hold this long at the end of the 30 us run to count
COLD_LOCK_HOLD_S = 2e-6

# bench case name, testbench case, extra plusargs
CASES = [
    ("cold_lock_13", "cold_lock", ["+n=13"]),
    ("cold_lock_19", "cold_lock", ["+n=19"]),
    ("cold_lock_25", "cold_lock", ["+n=25"]),
    ("cal_out_of_reach_high", "cal_out_of_reach_high", []),
    ("cal_out_of_reach_low", "cal_out_of_reach_low", []),
    ("cal_dead_div16", "cal_dead_div16", []),
    ("cal_dead_fine_path", "cal_dead_fine_path", []),
    ("harmonic_handover", "harmonic_handover", []),
    ("lost_ref_stopped", "lost_ref_stopped", []),
    ("lost_frequency_step", "lost_frequency_step", []),
    ("standby_wake", "standby_wake", []),
    ("standby_new_n", "standby_new_n", []),
    ("acquire_never_confirms", "acquire_never_confirms", []),
    # Shifting the divider delay by one DCO period (160 ps at N = 25) only permutes the 16
    # sampling positions, so one DCO period of 10 ps steps covers every geometry here.
    ("jitter_delay_sweep", "jitter_delay_sweep", ["+sweep_steps=16"]),
    ("jitter_second_sample_40ps", "jitter_delay_sweep", ["+late_ps=40", "+sweep_steps=16"]),
    ("jitter_second_sample_120ps", "jitter_delay_sweep", ["+late_ps=120", "+sweep_steps=16"]),
    ("handover_15mhz_high", "handover_15mhz_high", []),
    ("handover_15mhz_low", "handover_15mhz_low", []),
    # Pump input offset of 0.22 V, about three sigma of the pump over 32 mismatch seeds at TRIM 0
    # (0.078 V unboosted, 0.053 V boosted, at tt). On the side where the offset's drift runs
    # away, the frequency check corrects the code through HOP.
    ("handover_15mhz_high_offset_plus", "handover_15mhz_high", ["+cp_offset_v=0.22"]),
    ("handover_15mhz_high_offset_minus", "handover_15mhz_high", ["+cp_offset_v=-0.22"]),
    ("handover_15mhz_low_offset_plus", "handover_15mhz_low", ["+cp_offset_v=0.22"]),
    ("handover_15mhz_low_offset_minus", "handover_15mhz_low", ["+cp_offset_v=-0.22"]),
    ("dac_step_below", "dac_step_below", []),
    ("dac_step_above", "dac_step_above", []),
    ("search_correction", "search_correction", []),
    ("bad_register_writes", "bad_register_writes", []),
    ("override_write_n", "override_write_n", []),
    ("override_standby_write_n", "override_standby_write_n", []),
    ("override_after_lock", "override_after_lock", []),
    ("n_write_at_window_end_24", "n_write_at_window_end", ["+n=24"]),
    ("n_write_at_window_end_23", "n_write_at_window_end", ["+n=23"]),
    ("n_write_at_check_end_24", "n_write_at_check_end", ["+n=24"]),
    ("acquire_corrections_exhausted", "acquire_corrections_exhausted", []),
    ("hop_valid", "hop_valid", []),
    ("hop_invalid", "hop_invalid", []),
    # An entry 300 or 400 MHz low hands over between two channels, and the check's search must
    # not raise HARMONIC.
    ("hop_beyond_correction", "hop_beyond_correction", ["+harmonic=0"]),
    ("hop_beyond_correction_400", "hop_beyond_correction", ["+offset_mhz=-400", "+harmonic=0"]),
    # The hop locks one channel away. Its sum can read a count or two short of a whole channel,
    # depending on where the DIV16 edges fall, so the entry is moved in 5 MHz steps.
    ("hop_harmonic_high_235", "hop_harmonic", ["+offset_mhz=235"]),
    ("hop_harmonic_high", "hop_harmonic", ["+offset_mhz=240"]),
    ("hop_harmonic_high_245", "hop_harmonic", ["+offset_mhz=245"]),
    ("hop_harmonic_low_235", "hop_harmonic", ["+offset_mhz=-235"]),
    ("hop_harmonic_low", "hop_harmonic", ["+offset_mhz=-240"]),
    ("hop_harmonic_low_245", "hop_harmonic", ["+offset_mhz=-245"]),
    ("hop_write_n_during_hop", "hop_write_n_during_hop", []),
    ("hop_standby_during_hop", "hop_standby_during_hop", []),
    ("standby_hop", "standby_hop", []),
    ("enable_hop", "enable_hop", []),
    ("table_writes", "table_writes", []),
    ("calibrate_every_rate", "calibrate_every_rate", []),
    ("calibrate_out_of_reach", "calibrate_out_of_reach", []),
    # The buffer's d crosses zero near trim 4.7 (or -5.9), and the comparator's offset of 10.5 mV
    # is three sigma of its 3.5 mV.
    ("duty_search", "duty_search", ["+duty_d0=-1.3", "+duty_offset_mv=10.5"]),
    ("duty_search_offset_minus", "duty_search", ["+duty_d0=1.6", "+duty_offset_mv=-10.5"]),
    ("duty_stuck_low", "duty_stuck", ["+duty_stuck=0"]),
    ("duty_stuck_high", "duty_stuck", ["+duty_stuck=1"]),
    ("duty_forced", "duty_forced", ["+duty_d0=-1.3", "+duty_offset_mv=10.5"]),
    ("duty_cut_by_hop", "duty_cut_by_hop", ["+duty_d0=-1.3", "+duty_offset_mv=-10.5"]),
]


def parameter_file():
    fitted = rnm_sim.ROOT / "rnm" / "params_tt.txt"
    if not fitted.is_file():
        raise SystemExit(f"logic bench: the fitted parameter file {fitted} is missing")
    return fitted


def cold_lock_reason(workdir, completed, n):
    """The phase-error judgement of a cold lock, or an empty string when it holds."""
    trace = workdir / f"cold_lock_{n}.txt"
    time_s, error_s = read_trace(trace)
    start = rnm_sim.figure(completed, "en_time_s")
    try:
        lock_s = lock_time(time_s, error_s, start, hold_s=COLD_LOCK_HOLD_S)
    except LockError as error:
        return f"phase error: {error}"
    print(f"cold_lock_us_{n} = {lock_s * 1e6:.2f}")
    if lock_s > COLD_LOCK_LIMIT_S:
        return f"phase lock {lock_s * 1e6:.2f} us after EN, limit {COLD_LOCK_LIMIT_S * 1e6:.0f} us"
    return ""


def main():
    started = time.time()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or rnm_sim.ROOT / "build" / "logic")
    params = parameter_file()
    print(f"params: {params.relative_to(rnm_sim.ROOT)}")
    executable = rnm_sim.compile(workdir)

    failures = 0
    for name, testbench_case, plusargs in CASES:
        extra = list(plusargs)
        if testbench_case == "cold_lock":
            n = int(plusargs[0].split("=")[1])
            extra.append(f"+trace={workdir / f'cold_lock_{n}.txt'}")
        completed = rnm_sim.run(executable, workdir, params, [f"+case={testbench_case}"] + extra)
        passed, reason = rnm_sim.verdict(completed, testbench_case)
        if testbench_case == "cold_lock":
            phase_reason = cold_lock_reason(workdir, completed, n)
            if phase_reason:
                passed = False
                reason = "; ".join(part for part in (reason, phase_reason) if part)
        for line in completed.stdout.splitlines():
            if " = " in line and not line.startswith("case "):
                print(f"  {name}: {line.replace(' = ', ' ')}")
        if passed:
            print(f"case {name}: pass")
        else:
            failures += 1
            print(f"case {name}: fail ({reason})")

    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    deck.print_minutes(started)


if __name__ == "__main__":
    try:
        main()
    except (rnm_sim.SimulationError, LockError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
