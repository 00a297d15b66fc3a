"""Plot one whole-modulator run: x1, x2 and both codes over the clocks.

Usage: python3 doc/plot_mod.py RUN_DIR OUT.png TITLE
RUN_DIR is a mod_dc run folder of signoff (it holds mod.txt). The PNGs in doc/ were made by this
script; the README names the run of each.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import measure
import modulator


def main(run_dir, out, title):
    table = measure.read_table(pathlib.Path(run_dir) / "mod.txt")
    time = table["time"]
    vdd = float(np.median(table["v(vdd)"]))
    clocks = np.arange(2, int(time[-1] / 100e-9))
    instants = (clocks * measure.PERIOD_NS + modulator.SAMPLE_NS) * 1e-9
    code1 = measure.thermometer_counts(time, [table[f"v(d1_{k})"] for k in range(8)], instants, vdd)
    code2 = measure.thermometer_counts(time, [table[f"v(d2_{k})"] for k in range(8)], instants, vdd)
    x1 = (table["v(xdut.x1p)"] - table["v(xdut.x1n)"]) / modulator.FULL_SCALE_V
    x2 = 2 * (table["v(xdut.x2p)"] - table["v(xdut.x2n)"]) / modulator.FULL_SCALE_V

    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    axes[0].plot(time * 1e6, x1, linewidth=0.6)
    axes[0].set_ylabel("x1 (FS)")
    axes[1].plot(time * 1e6, x2, linewidth=0.6, color="tab:orange")
    axes[1].set_ylabel("x2 (FS)")
    axes[2].step(instants * 1e6, code1, where="mid", label="stage 1")
    axes[2].step(instants * 1e6, code2, where="mid", label="stage 2", alpha=0.7)
    axes[2].set_ylabel("ones count")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper right", fontsize=8)
    first = modulator.window_clocks()[0] * measure.PERIOD_NS * 1e-3
    for axis in axes:
        axis.axvline(first, color="gray", linewidth=0.8, linestyle=":")
        axis.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
