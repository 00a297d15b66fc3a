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
    plan = _settling_plan(np.atleast_1d(float(tau_ns)), np.atleast_1d(float(slew_fs_ns)), phase_ns)
    return float(_settle(np.atleast_1d(float(step)), *plan)[0])


def _settling_plan(tau_ns, slew_fs_ns, phase_ns):
    """Per-run constants: linear share, largest linear step, slew rate, time constant, phase."""
    tau_ns = np.asarray(tau_ns, dtype=float)
    phase = np.broadcast_to(np.asarray(phase_ns, dtype=float), tau_ns.shape)
    ideal = tau_ns <= 0
    tau = np.where(ideal, 1.0, tau_ns)
    share = np.where(ideal, 1.0, 1 - np.exp(-phase / tau))
    slew = np.where((np.asarray(slew_fs_ns) > 0) & ~ideal, slew_fs_ns, np.inf)
    return share, slew * tau, slew, tau, phase


def _settle(step, share, linear_limit, slew, tau, phase):
    size = np.abs(step)
    slewing = size > linear_limit
    if not slewing.any():
        return step * share

    # slewing until the remaining error equals slew times tau, then linear
    with np.errstate(invalid="ignore", over="ignore"):
        slew_ns = size / slew - tau
        tail = size - linear_limit * np.exp(-np.maximum(phase - slew_ns, 0.0) / tau)
    slewed = np.where(slew_ns >= phase, slew * phase, tail)
    return np.sign(step) * np.where(slewing, slewed, size * share)


def _stack(params, name):
    return np.array([np.asarray(getattr(p, name), dtype=float) for p in params])


def simulate_batch(u, params, rngs=None, x1_0=0.0, x2_0=0.0):
    """Several loops side by side, one parameter set and one generator each.

    u is one input for every loop, or one row of input per loop.
    """
    runs = len(params)
    u = np.asarray(u, dtype=float)
    u = np.broadcast_to(u, (runs, u.shape[-1])) if u.ndim == 1 else u
    if u.shape[0] != runs:
        raise ValueError(f"{u.shape[0]} input rows for {runs} loops")
    n = u.shape[1]
    rngs = rngs if rngs is not None else [None] * runs

    vref = _stack(params, "vref")[:, None]
    dac1 = _stack(params, "dac1")
    dac2 = _stack(params, "dac2")
    cv = _stack(params, "cv") * vref
    tap1 = _stack(params, "thresholds1")
    tap2 = _stack(params, "thresholds2")
    poles1, gains1 = np.array([leak_and_gain(d.sum(), p.gain1) for d, p in zip(dac1, params)]).T
    poles2, gains2 = np.array([leak_and_gain(d.sum() / 2, p.gain2) for d, p in zip(dac2, params)]).T
    phase = _stack(params, "phase_ns")
    plan1 = _settling_plan(_stack(params, "tau1_ns"), _stack(params, "slew1_fs_ns"), phase)
    plan2 = _settling_plan(_stack(params, "tau2_ns"), _stack(params, "slew2_fs_ns"), phase)
    swing1, swing2 = _stack(params, "swing1"), _stack(params, "swing2")

    white1 = np.zeros((runs, n))
    white2 = np.zeros((runs, n))
    for run, (p, rng) in enumerate(zip(params, rngs)):
        if p.noise1 > 0 or p.noise2 > 0:
            if rng is None:
                raise ValueError("a model with noise needs a seeded numpy Generator")
            white1[run] = rng.standard_normal(n) * p.noise1
            white2[run] = rng.standard_normal(n) * p.noise2

    d1 = np.zeros((runs, n, COMPARATORS), dtype=np.int8)
    d2 = np.zeros((runs, n, COMPARATORS), dtype=np.int8)
    x1 = np.empty((runs, n))
    x2 = np.empty((runs, n))
    q1 = np.empty((runs, n))
    state1 = np.full(runs, float(x1_0))
    state2 = np.full(runs, float(x2_0))

    # V2 = Q9(x2), q1 = x1 + c V2, V1 = Q9(q1), x1 += u - V1, x2 += g (x1 - V1)
    for i in range(n):
        x1[:, i], x2[:, i] = state1, state2

        # stage 2 decides first
        bits2 = state2[:, None] >= tap2
        sign2 = 2.0 * bits2 - 1.0
        d2[:, i] = bits2

        # stage 1 sees x1 plus the C_v charge
        q1[:, i] = state1 + (cv * sign2).sum(axis=1)
        bits1 = q1[:, i, None] >= tap1
        sign1 = 2.0 * bits1 - 1.0
        d1[:, i] = bits1

        # both integrators in p2
        dac_level1 = sign1 * vref
        wanted1 = (dac1 * (u[:, i, None] - dac_level1)).sum(axis=1) + white1[:, i]
        wanted2 = (dac2 * (state1[:, None] - dac_level1)).sum(axis=1) + white2[:, i]
        new1 = poles1 * state1 + gains1 * wanted1
        new2 = poles2 * state2 + gains2 * wanted2
        state1 = np.clip(state1 + _settle(new1 - state1, *plan1), -swing1, swing1)
        state2 = np.clip(state2 + _settle(new2 - state2, *plan2), -swing2, swing2)

    code = d1.sum(axis=2).astype(int)
    code2 = d2.sum(axis=2).astype(int)
    return Run(d1=d1, d2=d2, code=code, code2=code2, x1=x1, x2=x2, q1=q1,
               v1=dac_level(code), v2=dac_level(code2))


def simulate(u, params=None, rng=None, x1_0=0.0, x2_0=0.0):
    batch = simulate_batch(u, [params or Params()], [rng], x1_0, x2_0)
    return Run(**{name: value[0] for name, value in vars(batch).items()})
