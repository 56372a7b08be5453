#!/usr/bin/env python3
"""dco bench: tuning curve at VMID and the fine path's span, on the whole transistor deck with REF held."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import deck  # noqa: E402
from benches.preset import free_run  # noqa: E402

CURVE_CODES = [0] + list(range(31, 1023, 32)) + [1023]
SPAN_CODES = [0, 128, 256, 384, 512, 640, 768, 896, 1023]
FINE_LOW = 0.20
FINE_HIGH = 0.45


def main():
    corner = deck.Corner.from_environment()

    curve = []
    for code in CURVE_CODES:
        run = free_run(corner, f"curve_{code}", deck.Controls(code=code, preset=1))
        curve.append((code, run["f"], run["vring"], run["vctrl"]))

    span = []
    for code in SPAN_CODES:
        low = free_run(corner, f"fine_low_{code}", deck.Controls(code=code), vctrl=FINE_LOW)
        high = free_run(corner, f"fine_high_{code}", deck.Controls(code=code), vctrl=FINE_HIGH)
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


if __name__ == "__main__":
    deck.run_command_bench("dco", main)
