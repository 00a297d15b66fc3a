"""Clock-by-clock model of the sturdy-MASH 1-1 loop in full-scale units."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

LEVELS = 9
COMPARATORS = LEVELS - 1
FS_V = 0.4


def thresholds(alpha=1.0):
    """The eight ideal transition points of a 9-level flash, lowest first."""
    k = np.arange(1, COMPARATORS + 1)
    return alpha * (2 * k - 9) / 8.0


def dac_level(code):
    return (np.asarray(code) - COMPARATORS / 2) / (COMPARATORS / 2)


def _units(value):
    return np.full(COMPARATORS, value)


@dataclass
class Params:
    """Loop parameters in full-scale units. The defaults are the ideal loop."""

    # stage 1: each input and DAC1 unit over Ci1, C_v units over C_x
    dac1: np.ndarray = field(default_factory=lambda: _units(1 / 8))
    cv: np.ndarray = field(default_factory=lambda: _units(1 / 32))
    # stage 2: each unit over Ci2, times 2 because x2 is held at half scale
    dac2: np.ndarray = field(default_factory=lambda: _units(6 / 8))
    # on-chip vrefp - vrefn in FS
    vref: float = 1.0
    # transition points of x1 + c V2 and of x2, offsets and taps included
    thresholds1: np.ndarray = field(default_factory=thresholds)
    thresholds2: np.ndarray = field(default_factory=thresholds)
    # OTA DC gain (linear), 0 for an ideal OTA
    gain1: float = 0.0
    gain2: float = 0.0
    # linear settling time constant and slew rate (FS/ns) over the phase time
    tau1_ns: float = 0.0
    tau2_ns: float = 0.0
    slew1_fs_ns: float = 0.0
    slew2_fs_ns: float = 0.0
    phase_ns: float = 40.0
    # output swing, |x| at most this many FS
    swing1: float = math.inf
    swing2: float = math.inf
    # input-referred noise per clock (FS rms) added to each integrator's step
    noise1: float = 0.0
    noise2: float = 0.0

    def with_(self, **changes):
        return replace(self, **changes)


def ideal():
    return Params()


@dataclass
class Run:
    d1: np.ndarray
    d2: np.ndarray
    code: np.ndarray
    code2: np.ndarray
    x1: np.ndarray
    x2: np.ndarray
    q1: np.ndarray
    v1: np.ndarray
    v2: np.ndarray


def leak_and_gain(ratio, gain):
    """Pole and step gain of a switched-capacitor integrator with a finite-gain OTA."""
    if gain <= 0:
        return 1.0, 1.0
    pole = (1 + 1 / gain) / (1 + (1 + ratio) / gain)
    return pole, 1 / (1 + (1 + ratio) / gain)


def settle(step, tau_ns, slew_fs_ns, phase_ns):
    """What an OTA delivers of a wanted output step within one phase."""
    if tau_ns <= 0:
        return step
    size = abs(step)

    # linear from the start
    if slew_fs_ns <= 0 or size <= slew_fs_ns * tau_ns:
        return step * (1 - math.exp(-phase_ns / tau_ns))

    # slewing until the remaining error equals slew times tau
    slew_ns = size / slew_fs_ns - tau_ns
    if slew_ns >= phase_ns:
        return math.copysign(slew_fs_ns * phase_ns, step)
    left = slew_fs_ns * tau_ns * math.exp(-(phase_ns - slew_ns) / tau_ns)
    return math.copysign(size - left, step)


def simulate(u, params=None, rng=None, x1_0=0.0, x2_0=0.0):
    u = np.asarray(u, dtype=float)
    p = params or Params()
    n = len(u)

    dac1 = np.asarray(p.dac1, dtype=float)
    dac2 = np.asarray(p.dac2, dtype=float)
    cv = np.asarray(p.cv, dtype=float) * p.vref
    tap1 = np.asarray(p.thresholds1, dtype=float)
    tap2 = np.asarray(p.thresholds2, dtype=float)
    pole1, step_gain1 = leak_and_gain(dac1.sum(), p.gain1)
    pole2, step_gain2 = leak_and_gain(dac2.sum() / 2, p.gain2)
    noisy = p.noise1 > 0 or p.noise2 > 0
    if noisy and rng is None:
        raise ValueError("a model with noise needs a seeded numpy Generator")
    white1 = rng.standard_normal(n) * p.noise1 if noisy else np.zeros(n)
    white2 = rng.standard_normal(n) * p.noise2 if noisy else np.zeros(n)

    d1 = np.zeros((n, COMPARATORS), dtype=np.int8)
    d2 = np.zeros((n, COMPARATORS), dtype=np.int8)
    x1 = np.empty(n)
    x2 = np.empty(n)
    q1 = np.empty(n)
    v1 = np.empty(n)
    v2 = np.empty(n)
    state1, state2 = float(x1_0), float(x2_0)

    for i in range(n):
        x1[i], x2[i] = state1, state2

        # stage 2 decides first
        bits2 = state2 >= tap2
        sign2 = 2.0 * bits2 - 1.0
        d2[i] = bits2
        v2[i] = dac_level(bits2.sum())

        # stage 1 sees x1 plus the C_v charge
        q1[i] = state1 + float(cv @ sign2)
        bits1 = q1[i] >= tap1
        sign1 = 2.0 * bits1 - 1.0
        d1[i] = bits1
        v1[i] = dac_level(bits1.sum())

        # both integrators in p2
        wanted1 = float(dac1 @ (u[i] - sign1 * p.vref)) + white1[i]
        wanted2 = float(dac2 @ (state1 - sign1 * p.vref)) + white2[i]
        new1 = pole1 * state1 + step_gain1 * wanted1
        new2 = pole2 * state2 + step_gain2 * wanted2
        state1 += settle(new1 - state1, p.tau1_ns, p.slew1_fs_ns, p.phase_ns)
        state2 += settle(new2 - state2, p.tau2_ns, p.slew2_fs_ns, p.phase_ns)
        state1 = min(max(state1, -p.swing1), p.swing1)
        state2 = min(max(state2, -p.swing2), p.swing2)

    return Run(d1=d1, d2=d2, code=d1.sum(axis=1).astype(int), code2=d2.sum(axis=1).astype(int),
               x1=x1, x2=x2, q1=q1, v1=v1, v2=v2)
