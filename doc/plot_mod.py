"""Plot one whole-modulator run: x1, x2 and both codes over the clocks.

Usage: python3 doc/plot_mod.py RUN_DIR OUT.png TITLE DCIN
RUN_DIR is a mod_dc run folder of signoff (it holds mod.txt). Clocks that break the loop
equations are marked in red.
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


def main(run_dir, out, title, dcin):
    table = measure.read_table(pathlib.Path(run_dir) / "mod.txt")
    time = table["time"] * 1e6
    clocks = np.arange(modulator.RESET_CLOCKS + 1, modulator.window_clocks()[-1] + 1)
    read = modulator.read_clocks(table, clocks)
    breaks = modulator.loop_breaks(float(dcin), read["x1"], read["x2"], read["t1"], read["t2"])
    start = clocks * measure.PERIOD_NS * 1e-3
    states = read["x_at"] * 1e6

    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    axes[0].plot(time, (table["v(xdut.x1p)"] - table["v(xdut.x1n)"]) / modulator.FULL_SCALE_V,
                 linewidth=0.4, color="tab:blue", alpha=0.5)
    axes[0].plot(states, read["x1"], ".", markersize=3, color="tab:blue")
    axes[0].set_ylabel("x1 (FS)")
    axes[1].plot(time, modulator.X2_SCALE * (table["v(xdut.x2p)"] - table["v(xdut.x2n)"]) / modulator.FULL_SCALE_V,
                 linewidth=0.4, color="tab:orange", alpha=0.5)
    axes[1].plot(states, read["x2"], ".", markersize=3, color="tab:orange")
    axes[1].set_ylabel("x2 (FS)")
    axes[2].step(start, read["t1"], where="post", label="stage 1")
    axes[2].step(start, read["t2"], where="post", label="stage 2", alpha=0.7)
    axes[2].plot(start[breaks], np.full(np.count_nonzero(breaks), 8.6), "v", color="tab:red", markersize=3,
                 label="breaks the loop equations")
    axes[2].set_ylabel("ones count")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="lower right", fontsize=7)
    first = modulator.window_clocks()[0] * measure.PERIOD_NS * 1e-3
    for axis in axes:
        axis.axvline(first, color="gray", linewidth=0.8, linestyle=":")
        axis.grid(alpha=0.3)
    axes[0].set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(*sys.argv[1:])
