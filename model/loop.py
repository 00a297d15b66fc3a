"""Clock-by-clock model of the sturdy-MASH 1-1 loop in full-scale units."""

from dataclasses import dataclass

import numpy as np

LEVELS = 9
COMPARATORS = LEVELS - 1


def thresholds(alpha=1.0):
    """The eight ideal transition points of a 9-level flash, lowest first."""
    k = np.arange(1, COMPARATORS + 1)
    return alpha * (2 * k - 9) / 8.0


def dac_level(code):
    return (np.asarray(code) - COMPARATORS / 2) / (COMPARATORS / 2)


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


def simulate(u, params=None, rng=None, x1_0=0.0, x2_0=0.0):
    u = np.asarray(u, dtype=float)
    n = len(u)
    g, c = 6.0, 0.25
    tap = thresholds()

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
        bits2 = state2 >= tap
        d2[i] = bits2
        v2[i] = dac_level(bits2.sum())

        # stage 1 sees x1 plus a quarter of V2
        q1[i] = state1 + c * v2[i]
        bits1 = q1[i] >= tap
        d1[i] = bits1
        v1[i] = dac_level(bits1.sum())

        # both integrators on the same error
        error = state1 - v1[i]
        state1 = state1 + u[i] - v1[i]
        state2 = state2 + g * error

    return Run(d1=d1, d2=d2, code=d1.sum(axis=1).astype(int), code2=d2.sum(axis=1).astype(int),
               x1=x1, x2=x2, q1=q1, v1=v1, v2=v2)
