"""The model's 128-clock mean code against the transistor run's, over the same clocks."""

import numpy as np

from model import loop

NOISE_SEED = 20261221


def code_fs(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("no codes")
    if not np.all((codes >= 0) & (codes <= loop.COMPARATORS) & (codes == np.round(codes))):
        raise ValueError("a code is not a ones count of 0 to 8")
    return loop.dac_level(codes)


def window_codes(params, dcin, settle, window):
    """Codes of the window clocks, the loop starting at x1 = x2 = 0 when reset is released.

    settle and window are the bench's clock plan (benches/modulator.py); the model's clock 0
    is the first after reset.
    """
    rng = np.random.default_rng(NOISE_SEED)
    run = loop.simulate(np.full(settle + window, float(dcin)), params, rng=rng)
    return run.code[settle:]


def diff_pct(model_codes, circuit_codes):
    """Mean codes apart, in percent of full scale, as a magnitude."""
    model_codes, circuit_codes = np.asarray(model_codes), np.asarray(circuit_codes)
    if model_codes.shape != circuit_codes.shape:
        raise ValueError(f"{model_codes.size} model clocks against {circuit_codes.size} circuit clocks")
    return 100.0 * abs(float(np.mean(code_fs(model_codes))) - float(np.mean(code_fs(circuit_codes))))
