"""Filter leakage in standby: the leakage sweep, the droop of C1 and the move of VCTRL."""

from pathlib import Path

import numpy as np

from model.measure import MeasureError

# The deck writes ngspice's own currents. Each probe is a source whose current leaves the node
# (the forcing sources) or runs from VCTRL into a block (the series probes), so the table turns
# them into currents that discharge the node, positive where the node would fall.
COLUMNS = ("v-sweep", "i(vc1)", "i(vam_lpf)", "i(vam_cp)", "i(vam_gm)", "i(vvctrl)")


def read_leakage(path):
    """The hold sweep as discharge currents (A) against VCTRL (V).

    Keys: vctrl, c1 (C1's node), lpf, pump and gm (each block's share at VCTRL) and vctrl_total.
    """
    try:
        lines = Path(path).read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read the leakage sweep ({error})") from error
    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty leakage sweep")
    names = tuple(name.lower() for name in numbered[0][1].split())
    if names != COLUMNS:
        raise MeasureError(f"{path}: columns {' '.join(names)}, expected {' '.join(COLUMNS)}")

    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise MeasureError(f"{path}: {len(rows)} sweep points, at least 3 are needed")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: VCTRL does not rise through the sweep")

    probe_lpf, probe_pump, probe_gm = table[:, 2], table[:, 3], table[:, 4]
    return {"vctrl": table[:, 0],
            "c1": -table[:, 1],
            # the pump's current reaches VCTRL through the filter's series wire, so its probe
            # reads the filter and the pump together
            "lpf": probe_lpf - probe_pump,
            "pump": probe_pump,
            "gm": probe_gm,
            "vctrl_total": -table[:, 5]}


def worst_signed(values):
    """The value of largest magnitude, with its sign; the first of equal magnitudes."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("a worst value needs one or more finite values")
    return float(values[int(np.argmax(np.abs(values)))])


def droop(current_a, time_s, capacitance_f):
    """Fall of a node's voltage under a constant discharge current (V, negative for a rise)."""
    if not (np.isfinite(current_a) and time_s > 0 and capacitance_f > 0):
        raise MeasureError("droop needs a finite current and a positive time and capacitance")
    return current_a * time_s / capacitance_f


def node_move(voltage, discharge, start_v, capacitance_f, time_s, steps=2000):
    """Change of a floating node's voltage over time_s, with its discharge current taken from a
    sweep against its own voltage (classical Runge-Kutta, linear between sweep points)."""
    voltage = np.asarray(voltage, dtype=float)
    discharge = np.asarray(discharge, dtype=float)
    if voltage.shape != discharge.shape or voltage.size < 2 or np.any(np.diff(voltage) <= 0):
        raise MeasureError("the sweep needs two rising voltages or more, one current each")
    if not (capacitance_f > 0 and time_s > 0 and steps >= 1):
        raise MeasureError("node_move needs a positive capacitance, time and step count")
    low, high = float(voltage[0]), float(voltage[-1])

    def slope(v):
        if not low <= v <= high:
            raise MeasureError(f"the node reaches {v:.4f} V, outside the sweep {low:.4f} to {high:.4f} V")
        return -float(np.interp(v, voltage, discharge)) / capacitance_f

    dt = time_s / steps
    v = float(start_v)
    slope(v)
    for _ in range(steps):
        k1 = slope(v)
        k2 = slope(v + 0.5 * dt * k1)
        k3 = slope(v + 0.5 * dt * k2)
        k4 = slope(v + dt * k3)
        v += dt * (k1 + 2 * k2 + 2 * k3 + k4) / 6
    return v - float(start_v)


def shared_step(c1_f, c1_step_v, c2_f, c2_step_v):
    """Step of VCTRL once R has joined C1 and C2 again after hold: their charge-weighted mean."""
    if not (c1_f > 0 and c2_f > 0):
        raise MeasureError("the capacitances must be positive")
    return (c1_f * c1_step_v + c2_f * c2_step_v) / (c1_f + c2_f)


def worst_phase(evaluate, coarse=32, levels=3, points=16):
    """Largest evaluate(phase) over restart phases in [0, 1) cycle, as (phase, value) pairs.

    A restart next to the detector's unstable crossing settles slowest, and how slowly depends
    on how close it lands, so a grid of coarse phases is refined levels times around its worst,
    points steps over the two grid steps beside it each time. The last step is
    1 / (coarse * (points / 2) ** levels) of a cycle.
    """
    return worst_phase_over(lambda _, phase: evaluate(phase), [None], coarse, levels, points)[None]


def worst_phase_over(evaluate, keys, coarse=32, levels=3, points=16):
    """Largest evaluate(key, phase) over keys and restart phases, as {key: (phase, value) pairs}.

    Every key gets the coarse grid of worst_phase, and the refinement goes around the worst
    (key, phase) of them all, the first key of equal values, so the other keys keep their
    coarse grid alone.
    """
    keys = list(keys)
    if coarse < 2 or levels < 0 or points < 2 or not keys:
        raise MeasureError("the phase search needs a key, 2 coarse phases and 2 points a level "
                           "or more")
    values = {key: {} for key in keys}

    def run(key, phase):
        phase = round(phase % 1.0, 9)
        if phase not in values[key]:
            value = float(evaluate(key, phase))
            if not np.isfinite(value):
                raise MeasureError(f"no finite value at restart phase {phase:.9f}")
            values[key][phase] = value

    for key in keys:
        for index in range(coarse):
            run(key, index / coarse)
    worst = max(keys, key=lambda key: max(values[key].values()))
    step = 1.0 / coarse
    for _ in range(levels):
        centre = max(values[worst], key=values[worst].get)
        fine = 2 * step / points
        for index in range(points + 1):
            run(worst, centre - step + index * fine)
        step = fine
    return {key: sorted(found.items()) for key, found in values.items()}
