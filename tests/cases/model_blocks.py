"""Block-deck logs of an ideal design, as the model's decks print them, for the parsing tests."""

import numpy as np

from model import blocks

UNIT_F = {"ci1": 600e-15, "dac1": 600e-15, "ci2": 500e-15, "dac2": 187.5e-15, "cx": 75e-15, "cv": 75e-15}
KT_300 = 1.380649e-23 * 300.15
OTA = {"gain1": 3000.0, "gain2": 2000.0, "tau1_ns": 3.0, "tau2_ns": 6.0, "slew1_fs_ns": 0.4,
       "slew2_fs_ns": 0.25, "swing1": 1.6, "swing2": 5.0}
SWING1, SWING2 = 1.6, 5.0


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


def _integrator(time_ns, targets, tau, slew, p2_close=53.0):
    """One integrator's output: held in p1, slewing then settling in each p2 towards its target."""
    out = np.zeros_like(time_ns)
    level = 0.0
    for clock, target in enumerate(targets):
        start = clock * 100 + p2_close
        inside = (time_ns >= start) & (time_ns < start + 47.5)
        after = time_ns >= start + 47.5
        step = target - level
        elapsed = time_ns[inside] - start
        slew_ns = max(abs(step) / slew - tau, 0.0)
        moved = np.where(elapsed < slew_ns, slew * elapsed,
                         abs(step) - slew * tau * np.exp(-(elapsed - slew_ns) / tau))
        if slew_ns == 0.0:
            moved = abs(step) * (1 - np.exp(-elapsed / tau))
        out[inside] = level + np.sign(step) * moved
        level = target
        out[after] = level
    return out


def step_table(tau1=3.0, tau2=6.0, slew1=0.4, slew2=0.5, gain1=3000.0, gain2=2000.0, stage2_sign=1.0):
    """The step run's wrdata table for integrators of known figures, in the deck's clocks."""
    clocks = blocks.RESET_CLOCKS + len(blocks.STEP_CODES)
    time_ns = np.arange(0.0, clocks * 100 + 5, 0.1)
    x1_targets, x2_targets = [0.0] * blocks.RESET_CLOCKS, [0.0] * blocks.RESET_CLOCKS
    x1, x2 = 0.0, 0.0
    for code in blocks.STEP_CODES:
        v1 = (code - 4) / 4
        x1, x2 = min(x1 - v1, SWING1), min(x2 + stage2_sign * 6 * (x1 - v1), SWING2)
        x1_targets.append(x1)
        x2_targets.append(x2)
    x1_wave = _integrator(time_ns, x1_targets, tau1, slew1)
    x2_wave = _integrator(time_ns, x2_targets, tau2, slew2)
    table = {"time": time_ns * 1e-9}
    for name, wave, scale, gain in (("x1", x1_wave, 1.0, gain1), ("x2", x2_wave, 2.0, gain2)):
        volts = wave * 0.4 / scale
        table[f"v({name}p)"] = 0.6 + volts / 2
        table[f"v({name}n)"] = 0.6 - volts / 2
        stage = "xint" if name == "x1" else "xint2"
        table[f"v({stage}.inp)"] = 0.3 - volts / gain / 2
        table[f"v({stage}.inn)"] = 0.3 + volts / gain / 2
    return table
