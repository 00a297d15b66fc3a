"""Block-deck logs of an ideal design, as the model's decks print them, for the parsing tests."""

import numpy as np

from model import blocks

UNIT_F = {"ci1": 600e-15, "dac1": 600e-15, "ci2": 500e-15, "dac2": 187.5e-15, "cx": 75e-15, "cv": 75e-15}
KT_300 = 1.380649e-23 * 300.15


def logs(units, offsets_mv=None, alpha=0.5):
    """Text of the four logs; offsets_mv gives each of the 16 comparators an offset."""
    offsets = np.zeros(16) if offsets_mv is None else np.asarray(offsets_mv) / 1e3
    caps = [f"{name} = {UNIT_F[name.split('_')[1]]:.10e}" for name in blocks.unit_names_flat(units)]
    taps = {}
    for index, tap in enumerate(blocks.TAPS[:8]):
        taps[tap] = 0.6 + 0.5 * 0.2 * (2 * (index + 1) - 9) / 8
    for index, tap in enumerate(blocks.TAPS[8:]):
        taps[tap] = 0.6 + 0.5 * 0.2 * (2 * (index + 1) - 9) / 8
    cmp_lines = ["vrefp_v = 8.0000000000e-01", "vrefn_v = 4.0000000000e-01"]
    cmp_lines += [f"tap_{tap} = {value:.10e}" for tap, value in taps.items()]
    refs = blocks.STAGE1_REFS + blocks.STAGE2_REFS
    for k, (refp, refn) in enumerate(refs):
        cmp_lines.append(f"trip_{k} = {taps[refp] - taps[refn] + offsets[k]:.10e}")
        cmp_lines.append(f"window_{k} = 1.1718750000e-04")
    noise = [f"sampled_v2 = {KT_300 / 4.8e-12:.10e}", f"rppd_v2 = {KT_300 / 600e-15:.10e}"]
    return {"caps": "\n".join(caps) + "\n", "cmp": "\n".join(cmp_lines) + "\n",
            "alpha": f"alpha = {alpha:.10e}\n", "noise": "\n".join(noise) + "\n"}
