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
NOISE_SEED = 20261221


def sndr(params, u, bin_):
    run = loop.simulate(u, params, rng=np.random.default_rng(NOISE_SEED))
    return spectrum.sndr_db(run.v1, bin_)


def dac2_shift(params, u, bin_, base):
    """Largest SNDR change over the eight C_v units, each 1% large in turn."""
    worst = 0.0
    for unit in range(loop.COMPARATORS):
        cv = np.array(params.cv, dtype=float)
        cv[unit] *= 1 + DAC2_ERROR
        shift = sndr(params.with_(cv=cv), u, bin_) - base
        worst = max(worst, abs(shift))
    return worst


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
    base = sndr(params, u, bin_)
    print(f"sndr_db = {base:.3f}")
    print(f"dac2_shift_db = {dac2_shift(params, u, bin_, base):.3f}")
    for key in ("alpha", "a1", "g", "c", "vref_fs"):
        print(f"{key} = {summary[key]:.5f}")
    print(f"offset1_max_mv = {np.max(np.abs(summary['offsets1_mv'])):.3f}")
    print(f"offset2_max_mv = {np.max(np.abs(summary['offsets2_mv'])):.3f}")
    print(f"noise1_ufs = {summary['noise1_fs'] * 1e6:.2f}")
    children = os.times()
    print(f"cpu_s = {time.process_time() - start + children.children_user + children.children_system:.1f}")


if __name__ == "__main__":
    main()
