#!/usr/bin/env python3
"""Pump transfer at tt: output current against the detector's differential output, and its linear range."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sim import deck  # noqa: E402

LINEAR_TOLERANCE = 0.10
SWING = 0.5
COMMON_MODE = 0.25
VCTRL = 0.325


def kit_card(pdk_root):
    if not pdk_root:
        raise deck.BenchError("PDK_ROOT is not set")
    card = Path(pdk_root) / "asap7" / "models" / "ngspice" / "7nm_TT.pm"
    if not card.is_file():
        raise deck.BenchError(f"the kit's tt model card is missing: {card}")
    return card


def pump_deck():
    card = kit_card(os.environ.get("PDK_ROOT"))
    return f"""pump transfer at tt
.include {card}
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.temp 25
.include {deck.ROOT / 'blocks' / 'sscp.sp'}

* supply, nominal trim (5), window held open
Vdd VDD 0 {{vdd}}
Ven EN 0 {{vdd}}
Vcp CPEN 0 {{vdd}}
Vt0 TRIM0 0 {{vdd}}
Vt1 TRIM1 0 0
Vt2 TRIM2 0 {{vdd}}
Vt3 TRIM3 0 0
Vbst BOOST 0 0
Ibias VDD IB_CP 5u

* differential input around the detector's common mode, output held on the filter
Vd VD 0 0
Vcm CM 0 {COMMON_MODE}
Ep VSP CM VD 0 0.5
En VSN CM VD 0 -0.5
Vout OUT 0 {VCTRL}
X1 VDD 0 EN VSP VSN CPEN TRIM0 TRIM1 TRIM2 TRIM3 BOOST IB_CP OUT sscp

.control
set wr_singlescale
set wr_vecnames
dc Vd -{SWING} {SWING} 0.01
let iout = i(Vout)
wrdata transfer.txt iout
echo VIOCLK_RUN_COMPLETE
.endc
.end
"""


def linear_range(vd, current, tolerance=LINEAR_TOLERANCE):
    """Largest |Vd| up to which the chord slope from zero stays within tolerance of the slope at zero."""
    centre = np.argmin(np.abs(vd))
    slope = (current[centre + 1] - current[centre - 1]) / (vd[centre + 1] - vd[centre - 1])
    if slope <= 0:
        raise deck.BenchError(f"the pump's slope at zero input is not positive ({slope:g} A/V)")
    reach = 0.0
    for index in np.argsort(np.abs(vd)):
        if index == centre:
            continue
        chord = (current[index] - current[centre]) / (vd[index] - vd[centre])
        if abs(chord / slope - 1) > tolerance:
            break
        reach = abs(vd[index])
    return slope, reach


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else deck.ROOT / "build" / "pump"
    deck.run_ngspice(folder, "pump", pump_deck())
    data = np.loadtxt(folder / "transfer.txt", skiprows=1)
    vd, current = data[:, 0], data[:, 1]
    slope, reach = linear_range(vd, current)
    print("vd_v  iout_ua")
    for value in np.arange(-SWING, SWING + 1e-9, 0.1):
        print(f"{value:+.2f}  {np.interp(value, vd, current) * 1e6:+.3f}")
    print(f"g_cp_us = {slope * 1e6:.2f}")
    print(f"linear_range_v = {reach:.2f}")
    print(f"offset_ua = {np.interp(0.0, vd, current) * 1e6:.3f}")


if __name__ == "__main__":
    deck.run_command_bench("pump", lambda: main(sys.argv))
