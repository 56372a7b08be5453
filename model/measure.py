"""Waveform measurements for the vioclk benches."""

import numpy as np


class MeasureError(ValueError):
    """A waveform file or signal that cannot give a figure."""


def read_wrdata(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read waveform file ({error})") from error

    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty waveform file")

    # header
    names = [name.lower() for name in numbered[0][1].split()]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time (is wr_vecnames set?)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header (is wr_singlescale set?)")

    # rows
    rows = [parse_row(path, number, line, len(names)) for number, line in numbered[1:]]
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least 2 are needed")
    table = np.array(rows)

    steps = np.diff(table[:, 0])
    if np.any(steps <= 0):
        stall = table[int(np.argmax(steps <= 0)), 0]
        raise MeasureError(f"{path}: time does not increase after {stall:.6g} s")

    return {name: table[:, column].copy() for column, name in enumerate(names)}


def parse_row(path, number, line, width, separator=None):
    """One row of a numeric table: width finite numbers split at separator (None: white space)."""
    fields = line.split(separator)
    if len(fields) != width:
        raise MeasureError(f"{path}:{number}: {len(fields)} fields, the header has {width}")
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise MeasureError(f"{path}:{number}: not a number ({error})") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}:{number}: value is not finite")
    return values


def _samples(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time and signal differ in shape ({t.shape} and {v.shape})")
    if t.size < 2:
        raise MeasureError(f"{t.size} samples, at least 2 are needed")
    if np.any(np.isnan(t)) or np.any(np.isnan(v)):
        raise MeasureError("NaN in time or signal")
    return t, v


def crossings(t, v, level, direction):
    t, v = _samples(t, v)
    if direction not in (-1, 0, 1):
        raise MeasureError(f"direction must be -1, 0 or 1, not {direction!r}")

    # A sample exactly at the level counts as above it. A touch from below then gives a
    # rising and a falling crossing at the same instant, which keeps the two counts paired.
    above = v >= level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    selected = {1: rising, -1: falling, 0: rising | falling}[direction]

    # linear interpolation
    index = np.flatnonzero(selected)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None):
    times = crossings(t, v, level, 1)
    if start is not None:
        times = times[times >= start]
    if stop is not None:
        times = times[times <= stop]

    if times.size < 3:
        raise MeasureError(f"{times.size} rising crossings of {level:g}, at least 3 are needed")
    return (times.size - 1) / (times[-1] - times[0])


def period_spread(t, v, level, start):
    """Spread (largest less smallest) of the periods between rising crossings after start, as a
    share of their mean."""
    times = crossings(t, v, level, 1)
    periods = np.diff(times[times >= start])
    if periods.size < 2:
        raise MeasureError(f"{periods.size} whole periods after {start:g} s, at least 2 are needed")
    return float(np.ptp(periods) / np.mean(periods))


def cycle_count(t, v, level, start, stop):
    if not start < stop:
        raise MeasureError(f"empty window from {start:g} to {stop:g} s")
    times = crossings(t, v, level, 1)
    return int(np.count_nonzero((times >= start) & (times < stop)))


def phase_errors(ref_edges, crossings_times, period):
    edges = np.asarray(ref_edges, dtype=float)
    times = np.sort(np.asarray(crossings_times, dtype=float))
    if times.size == 0:
        raise MeasureError("no oscillator crossings to compare with the reference edges")

    # nearest crossing either side
    index = np.searchsorted(times, edges)
    before = times[np.maximum(index - 1, 0)] - edges
    after = times[np.minimum(index, times.size - 1)] - edges
    errors = np.where(np.abs(after) < np.abs(before), after, before)

    missing = np.abs(errors) > period
    if np.any(missing):
        edge = edges[int(np.argmax(missing))]
        raise MeasureError(f"no oscillator crossing within {period:g} s of the edge at {edge:g} s")
    return errors


def continuous_errors(errors, period):
    """Phase errors taken to the nearest crossing, which wrap at half a period, made continuous
    again. A step of more than a quarter period from one error to the next is refused, because
    its wrap could go either way."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 2:
        raise MeasureError("a phase history needs two errors or more")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("a phase error is not finite")
    if not period > 0:
        raise MeasureError(f"the period must be positive, not {period!r}")
    steps = np.diff(errors)
    steps -= period * np.round(steps / period)
    if np.any(np.abs(steps) > period / 4):
        index = int(np.argmax(np.abs(steps) > period / 4))
        raise MeasureError(f"phase error {index + 1} steps {steps[index]:.4g} s from the one "
                           f"before, more than a quarter period")
    return errors[0] + np.concatenate([[0.0], np.cumsum(steps)])


def wander(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasureError("no phase errors to take the wander of")
    return float(np.max(np.abs(errors - errors.mean())))


def line_slope(x, y):
    """Slope of the least-squares straight line through the points (x, y)."""
    x, y = _samples(x, y)
    if x.size < 3:
        raise MeasureError(f"{x.size} points, at least 3 are needed for a slope")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("a point of the line is not finite")
    spread = x - x.mean()
    if not np.any(spread):
        raise MeasureError("every point lies at one x, so the line has no slope")
    return float(np.sum(spread * (y - y.mean())) / np.sum(spread ** 2))


def lock_figures(t, ref, osc_p, osc_n, n_ratio, ref_level, cycles=10, f_ref=250e6):
    edges = crossings(t, ref, ref_level, 1)
    if edges.size < cycles + 1:
        raise MeasureError(f"{edges.size} rising REF edges, {cycles + 1} are needed for {cycles} cycles")
    edges = edges[-cycles - 1:]

    # differential oscillator
    positive = np.asarray(osc_p, dtype=float)
    negative = np.asarray(osc_n, dtype=float)
    if positive.shape != negative.shape:
        raise MeasureError(f"osc_p and osc_n differ in shape ({positive.shape} and {negative.shape})")
    differential = positive - negative
    count = cycle_count(t, differential, 0.0, edges[0], edges[-1])

    # The search spans a whole reference period, so a loop that is off frequency still
    # gives figures. Only an oscillator that has stopped raises here.
    falling = crossings(t, differential, 0.0, -1)
    errors_ps = phase_errors(edges, falling, 1 / f_ref) * 1e12

    return {
        "cycles_off": abs(count - cycles * n_ratio),
        "errors_ps": errors_ps,
        "wander_ps": wander(errors_ps),
    }


def window_mean(t, v, start, stop):
    """Time average of v from start to stop, with v interpolated at both ends."""
    t, v = _samples(t, v)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window from {start:g} to {stop:g} s is empty or outside the "
                           f"signal's {t[0]:g} to {t[-1]:g} s")
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


# largest share of the median by which a judged period may differ from it
IRREGULAR = 0.25


def high_times(t, v, level, start, cycles):
    """High time and period (s) of each of cycles whole periods of v about level, from the
    first rising crossing at or after start."""
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"duty needs a whole number of cycles, not {cycles!r}")
    cycles = int(cycles)
    rising = crossings(t, v, level, 1)
    falling = crossings(t, v, level, -1)
    rising = rising[rising >= start]
    if rising.size < cycles + 1:
        raise MeasureError(f"{rising.size} rising crossings of {level:g} after {start:g} s, "
                           f"{cycles + 1} are needed for {cycles} cycles")
    edges = rising[:cycles + 1]
    periods = np.diff(edges)

    # A runt pulse would split one period in two, so every period must be near the median.
    median = np.median(periods)
    if np.any(np.abs(periods - median) > IRREGULAR * median):
        raise MeasureError(f"periods of {level:g} crossings from {periods.min():.4g} to "
                           f"{periods.max():.4g} s are irregular")

    # crossings alternate, so one falls inside every period
    falls = falling[(falling > edges[0]) & (falling < edges[-1])]
    return falls - edges[:-1], periods


def duty_cycle(t, v, level, start, cycles):
    """Duty cycle (%) of v about level over cycles whole periods from the first rising crossing
    at or after start."""
    high, period = high_times(t, v, level, start, cycles)
    return float(100 * high.sum() / period.sum())


OUTPUT_COLUMNS = ("v(outp)", "v(outn)")


def output_waves(path):
    """Time, v(outp) and v(outn) from a wrdata file."""
    wave = read_wrdata(path)
    missing = [name for name in OUTPUT_COLUMNS if name not in wave]
    if missing:
        raise MeasureError(f"{path}: no column " + ", ".join(missing))
    return wave["time"], wave["v(outp)"], wave["v(outn)"]


def output_duty(path, vdd, start, cycles):
    """Duty cycles of the buffer's outputs from a wrdata file with v(outp) and v(outn).

    OUTP and OUTN are judged at vdd / 2 and OUTP - OUTN at zero, over the same count of whole
    periods from start. Returns {output: duty %}, {output: duty of the second half of the
    periods less that of the first, %} and the frequency of OUTP - OUTN over those periods.
    """
    if int(cycles) != cycles or cycles < 2:
        raise MeasureError(f"output duty needs 2 whole cycles or more, not {cycles!r}")
    t, positive, negative = output_waves(path)
    signals = {"OUTP": (positive, vdd / 2), "OUTN": (negative, vdd / 2),
               "OUTP-OUTN": (positive - negative, 0.0)}

    duties, drifts, periods = {}, {}, {}
    half = int(cycles) // 2
    for output, (signal, level) in signals.items():
        high, period = high_times(t, signal, level, start, cycles)
        duties[output] = float(100 * high.sum() / period.sum())
        drifts[output] = float(100 * (high[half:].sum() / period[half:].sum()
                                      - high[:half].sum() / period[:half].sum()))
        periods[output] = period
    return duties, drifts, float(cycles / periods["OUTP-OUTN"].sum())


def output_mean_difference(path, start, cycles):
    """Mean of OUTP - OUTN (V) over whole periods of OUTP - OUTN from its first rising zero
    crossing at or after start, the quantity that the duty detector's filters compare.

    For linear edges the mean of a rail-to-rail clock is VDD times its duty at VDD / 2, so this is
    VDD times the difference of the two outputs' duties.
    """
    if int(cycles) != cycles or cycles < 1:
        raise MeasureError(f"mean difference needs a whole number of cycles, not {cycles!r}")
    t, positive, negative = output_waves(path)
    difference = positive - negative
    rising = crossings(t, difference, 0.0, 1)
    rising = rising[rising >= start]
    if rising.size < int(cycles) + 1:
        raise MeasureError(f"{rising.size} rising crossings of OUTP - OUTN after {start:g} s, "
                           f"{int(cycles) + 1} are needed for {cycles} cycles")
    return window_mean(t, difference, rising[0], rising[int(cycles)])


def worst_duty(duties):
    """The duty farthest from 50 %, as (key, duty %, |duty - 50| %), from {key: duty %}."""
    if not duties:
        raise MeasureError("no duty cycles to take the worst of")
    worst = None
    for key, duty in duties.items():
        if not np.isfinite(duty):
            raise MeasureError(f"duty cycle of {key} is not finite")
        error = abs(duty - 50.0)
        if worst is None or error > worst[2]:
            worst = (key, float(duty), float(error))
    return worst


def supply_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop]; current is the source's, negative when it delivers."""
    t, current = np.asarray(t, dtype=float), np.asarray(current, dtype=float)
    if t.shape != current.shape or t.ndim != 1:
        raise MeasureError("time and current differ in shape")
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    if not np.all(np.isfinite(current)):
        raise MeasureError("the supply current is not finite")
    inside = (t >= start) & (t <= stop)
    return -vdd * np.trapezoid(current[inside], t[inside]) / (t[inside][-1] - t[inside][0])
