"""The sampled loop in the DCO's phase: z-domain transfer, bandwidth, peaking and settling."""

from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import brentq

T_REF = 4e-9
F_REF = 1 / T_REF


class LoopError(ValueError):
    """Loop parameters that give no figure: not physical, or a loop that is not stable."""


@dataclass(frozen=True)
class Loop:
    kpd: float          # detector, V/rad of DCO phase
    gcp: float          # pump, A/V with the window open
    window: float       # pump window, s
    delay: float        # sampling instant to the window's opening, s
    r: float            # filter
    c1: float
    c2: float
    kfine: float        # DCO fine gain, Hz/V
    t_ref: float = T_REF

    def check(self):
        values = (self.kpd, self.gcp, self.window, self.r, self.c1, self.c2, self.kfine, self.t_ref)
        if not all(np.isfinite(v) and v > 0 for v in values) or not np.isfinite(self.delay):
            raise LoopError(f"loop parameters must be finite and positive: {self}")
        if self.delay < 0 or self.delay + self.window >= self.t_ref:
            raise LoopError(f"the pump window ({self.delay:.3g} s + {self.window:.3g} s) must end "
                            f"inside the reference period {self.t_ref:.3g} s")
        return self

    def scaled(self, gain):
        """The same loop with its pump gain times gain."""
        return replace(self, gcp=self.gcp * gain)


# state: C1 voltage, VCTRL (on C2), DCO phase in rad; input: pump current into VCTRL

def continuous(loop):
    loop.check()
    rc1, rc2 = loop.r * loop.c1, loop.r * loop.c2
    a = np.array([[-1 / rc1, 1 / rc1, 0.0],
                  [1 / rc2, -1 / rc2, 0.0],
                  [0.0, 2 * np.pi * loop.kfine, 0.0]])
    b = np.array([0.0, 1 / loop.c2, 0.0])
    return a, b


def discrete(loop):
    """State over one reference period, and the state that a unit current in the window adds.

    The window runs from delay to delay + window after the sample, so its charge reaches the
    phase at the next sample: x[k+1] = A x[k] + B i[k].
    """
    a, b = continuous(loop)
    step = expm(a * loop.t_ref)
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = a
    augmented[:3, 3] = b
    pulse = expm(augmented * loop.window)[:3, 3]
    tail = loop.t_ref - loop.delay - loop.window
    return step, expm(a * tail) @ pulse


PHASE = np.array([0.0, 0.0, 1.0])


def open_loop(loop, frequency):
    """G(z) at z = exp(j 2 pi f T): DCO phase at the next samples per rad of sampled error."""
    step, pulse = discrete(loop)
    z = np.exp(2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float)) * loop.t_ref)
    identity = np.eye(3)
    gain = loop.kpd * loop.gcp
    return np.array([gain * PHASE @ np.linalg.solve(zk * identity - step, pulse) for zk in z])


def closed_loop_poles(loop):
    step, pulse = discrete(loop)
    return np.linalg.eigvals(step - loop.kpd * loop.gcp * np.outer(pulse, PHASE))


def check_stable(loop):
    radius = float(np.max(np.abs(closed_loop_poles(loop))))
    if radius >= 1.0:
        raise LoopError(f"the sampled loop is not stable (pole radius {radius:.4f})")


def jitter_transfer(loop, frequency):
    """H(z) = G / (1 + G): reference phase to DCO phase at the samples."""
    g = open_loop(loop, frequency)
    return g / (1 + g)


def error_transfer(loop, frequency):
    """1 / (1 + G): what the loop leaves of the DCO's own phase at the samples."""
    return 1 / (1 + open_loop(loop, frequency))


def grid(loop, points=2000, start=1e3):
    return np.logspace(np.log10(start), np.log10(0.499 / loop.t_ref), points)


def bandwidth(loop):
    """The lowest frequency where |H| falls through -3 dB, refined between grid points."""
    check_stable(loop)
    frequency = grid(loop)
    level = np.abs(jitter_transfer(loop, frequency)) - 1 / np.sqrt(2)
    below = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if below.size == 0:
        raise LoopError("|H| never falls through -3 dB below half the reference frequency")
    index = int(below[0])

    def gap(f):
        return float(np.abs(jitter_transfer(loop, f))[0] - 1 / np.sqrt(2))

    return brentq(gap, frequency[index], frequency[index + 1], xtol=1.0, rtol=1e-9)


def peaking_db(loop):
    """Largest |H| in dB over the grid, refined on a fine grid around the largest point."""
    check_stable(loop)
    frequency = grid(loop)
    magnitude = np.abs(jitter_transfer(loop, frequency))
    index = int(np.argmax(magnitude))
    low, high = frequency[max(index - 1, 0)], frequency[min(index + 1, frequency.size - 1)]
    fine = np.linspace(low, high, 201)
    peak = max(float(np.max(np.abs(jitter_transfer(loop, fine)))), float(magnitude[index]))
    return 20 * np.log10(peak)


def continuous_open_loop(loop, frequency):
    """The loop gain with the sampler averaged: K_pd g_cp (1/T) P(s) Z(s) 2 pi K_fine / s, where
    P(s) is the window as a pulse of width T_cp after the delay."""
    loop.check()
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    pulse = np.exp(-s * loop.delay) * (1 - np.exp(-s * loop.window)) / s
    total = loop.c1 + loop.c2
    series = loop.r * loop.c1 * loop.c2 / total
    impedance = (1 + s * loop.r * loop.c1) / (s * total * (1 + s * series))
    return loop.kpd * loop.gcp / loop.t_ref * pulse * impedance * 2 * np.pi * loop.kfine / s


def phase_margin(loop):
    """Crossover frequency and phase margin in degrees of the averaged loop gain."""
    def excess(log_f):
        return float(np.abs(continuous_open_loop(loop, 10 ** log_f))[0] - 1)

    frequency = grid(loop)
    level = np.abs(continuous_open_loop(loop, frequency)) - 1
    through = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
    if through.size == 0:
        raise LoopError("the loop gain never crosses 1 below half the reference frequency")
    index = int(through[0])
    crossover = 10 ** brentq(excess, np.log10(frequency[index]), np.log10(frequency[index + 1]),
                             xtol=1e-9)
    angle = np.degrees(np.angle(continuous_open_loop(loop, crossover)[0]))
    return crossover, 180.0 + angle


# settling with the measured detector and pump

def triangle_detector(kpd, swing):
    """Held VSP - VSN against phase error in rad: a triangle through zero with slope kpd,
    clipped at the detector's swing, as the real-number model of the detector has it."""
    def held(error_rad):
        wrapped = (error_rad + np.pi) % (2 * np.pi) - np.pi
        folded = np.where(wrapped > np.pi / 2, np.pi - wrapped,
                          np.where(wrapped < -np.pi / 2, -np.pi - wrapped, wrapped))
        return np.clip(kpd * folded, -swing, swing)
    return held


def table_pump(table, scale=1.0):
    """Pump current against held voltage, from the measured transfer (V, A rows), times scale."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 3 or np.any(np.diff(table[:, 0]) <= 0):
        raise LoopError("the pump table needs three rising (V, A) rows or more")

    def current(held):
        return scale * np.interp(held, table[:, 0], table[:, 1])
    return current


def settle(loop, f_dco, initial_error_s, cycles, frequency_offset=0.0, detector=None, pump=None):
    """Phase error in seconds at each of cycles + 1 samples after a reference phase step.

    The error is the DCO's falling crossing less the sampling instant, so a late DCO is positive
    and the loop speeds it up. frequency_offset is the DCO's frequency less its target at the
    start. Without a detector or pump the loop is linear (slope kpd, gain gcp).
    """
    if cycles < 1 or not np.isfinite(initial_error_s) or f_dco <= 0:
        raise LoopError("settle needs a positive cycle count and DCO frequency, and a finite error")
    detector = detector or (lambda e: loop.kpd * e)
    pump = pump or (lambda v: loop.gcp * v)
    step, pulse = discrete(loop)
    omega = 2 * np.pi * f_dco
    state = np.zeros(3)
    errors = np.empty(cycles + 1)
    for k in range(cycles + 1):
        error_rad = initial_error_s * omega - state[2]
        errors[k] = error_rad / omega
        current = float(pump(detector(error_rad)))
        state = step @ state + pulse * current
        state[2] += 2 * np.pi * frequency_offset * loop.t_ref
    return errors


# the loop at a channel, from the block fit

def pump_slope(table, around=0.0, points=5):
    """Small-signal gain of the measured pump transfer (V, A rows) at the input around."""
    table = np.asarray(table, dtype=float)
    nearest = np.argsort(np.abs(table[:, 0] - around))[:points]
    if nearest.size < 3:
        raise LoopError("the pump table has fewer than 3 points")
    slope = np.polyfit(table[nearest, 0], table[nearest, 1], 1)[0]
    if not slope > 0:
        raise LoopError(f"the pump's small-signal gain is not positive ({slope:g} A/V)")
    return float(slope)


def at_code(params, code):
    """The DCO's fine gain and the detector's gain at a DAC code, between the fitted codes."""
    dco = np.array(params["dco"], dtype=float)
    detector = np.array(params["kpd"], dtype=float)
    return (float(np.interp(code, dco[:, 0], dco[:, 2])),
            float(np.interp(code, detector[:, 0], detector[:, 1])))


def from_params(params, kfine, trim, boost=False, kpd=None):
    """The loop of a fitted corner with the DCO's fine gain at the channel and the pump at trim;
    the detector's gain is the one measured at the top code unless kpd is given.

    kfine is the secant from VMID to VCAL, as the dco table and the logic's count have it. The
    loop works on the slope at VMID, which is fine_local_ratio times that.
    """
    scale = {int(row[0]): row[1] for row in params["cp_scale"]}
    if int(trim) not in scale:
        raise LoopError(f"no pump scale for trim {trim}")
    gain = pump_slope(params["cp"]) * scale[int(trim)] * (params["cp_boost"] if boost else 1.0)
    return Loop(kpd=params["kpd_v_per_rad"] if kpd is None else kpd, gcp=gain, window=params["cp_window_s"],
                delay=params["cp_delay_s"], r=params["lpf_r_ohm"], c1=params["lpf_c1_f"],
                c2=params["lpf_c2_f"], kfine=kfine * params["fine_local_ratio"]).check()
