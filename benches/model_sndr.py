"""Loop model on parameters from this corner's block simulations (command bench)."""

import os
import pathlib
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import numpy as np

import mod_dc
from model import blocks, loop, spectrum

SAMPLES = 16384
AMPLITUDE = 0.5
TONE_HZ = 156.25e3
DAC2_ERROR = 0.01
# The SNDR of one record moves by about 0.5 dB with the noise seed alone, as much as a 1%
# C_v error moves it, so every figure is taken over the same eight fixed noise seeds.
NOISE_SEEDS = [20261221 + index for index in range(8)]


def sndr_table(variants, u, bin_):
    """SNDR of each parameter set on every noise seed, one row per set."""
    runs = [variant for variant in variants for _ in NOISE_SEEDS]
    rngs = [np.random.default_rng(seed) for _ in variants for seed in NOISE_SEEDS]
    codes = loop.simulate_batch(u, runs, rngs).v1
    values = [spectrum.sndr_db(row, bin_) for row in codes]
    return np.array(values).reshape(len(variants), len(NOISE_SEEDS))


def dac2_variants(params):
    """Each C_v unit 1% large and 1% small in turn."""
    variants = []
    for unit in range(loop.COMPARATORS):
        for sign in (1, -1):
            cv = np.array(params.cv, dtype=float)
            cv[unit] *= 1 + sign * DAC2_ERROR
            variants.append(params.with_(cv=cv))
    return variants


def main():
    start = time.process_time()
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    mod_dc.spiceinit(run_dir)
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    try:
        units, figures = blocks.simulate_blocks(run_dir, os.environ["SIGNOFF_HEADER"],
                                                os.environ["SIGNOFF_NETLIST"], temp_c)
        params, summary = blocks.build_params(units, figures, temp_c)
    except blocks.BlockError as error:
        sys.exit(f"model_sndr: {error}")
    (run_dir / "params.json").write_text(blocks.params_json(params, summary))

    u, bin_ = spectrum.sine(SAMPLES, AMPLITUDE, TONE_HZ)
    table = sndr_table([params] + dac2_variants(params), u, bin_)
    means = table.mean(axis=1)
    print(f"sndr_db = {table[0].min():.3f}")
    print(f"sndr_mean_db = {means[0]:.3f}")
    print(f"dac2_shift_db = {np.max(np.abs(means[1:] - means[0])):.3f}")
    for key in ("alpha", "a1", "g", "c", "vref_fs", "tau1_ns", "tau2_ns", "slew1_fs_ns", "slew2_fs_ns",
                "swing1", "swing2"):
        print(f"{key} = {summary[key]:.5g}")
    print(f"gain1_db = {20 * np.log10(summary['gain1']):.2f}")
    print(f"gain2_db = {20 * np.log10(summary['gain2']):.2f}")
    print(f"offset1_max_mv = {np.max(np.abs(summary['offsets1_mv'])):.3f}")
    print(f"offset2_max_mv = {np.max(np.abs(summary['offsets2_mv'])):.3f}")
    print(f"noise1_ufs = {summary['noise1_fs'] * 1e6:.2f}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - start + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    main()
