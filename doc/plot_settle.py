"""Plot the first integrator's settling after the full-scale DAC step, from one int1_settle run.

Usage: python3 doc/plot_settle.py RUN_DIR OUT.png TITLE
RUN_DIR is an int1_settle run folder of signoff (it holds settle.txt). The settling time and its
reference, labelled "final value" (x1 0.2 ns before p2 opens), are those of benches/int1_post.py,
so the plot shows the figure that the row judges.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import int1_post
import measure

# nrst of benches/int1_settle_drawn.sp, as its post line passes it
RESET_CLOCKS = 3
LIMIT_NS = 40.0


def main(run_dir, out, title):
    table = measure.read_table(pathlib.Path(run_dir) / "settle.txt")
    results = int1_post.figures(table, reset_clock=RESET_CLOCKS)

    # the step clock's p2 phase, as the post script finds it
    time = table["time"]
    vdd = float(sorted(table["v(vdd)"])[len(time) // 2])
    step_clock = RESET_CLOCKS + int1_post.SETTLING_CLOCKS
    close, opening = int1_post.p2_phase(time, table["v(p2)"], vdd, step_clock)
    end = opening - int1_post.OPEN_MARGIN_S
    x1 = table["v(x1p)"] - table["v(x1n)"]
    final = measure.sample(time, x1, [end])[0]

    shown = (time > close - 5e-9) & (time < end)
    t_ns = (time[shown] - close) * 1e9
    band_mv = int1_post.TOLERANCE_V * 1e3

    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(t_ns, x1[shown], color="tab:blue", linewidth=1)
    axes[0].set_ylabel("x1p - x1n (V)")
    axes[0].set_title(title, fontsize=10)

    axes[1].plot(t_ns, (x1[shown] - final) * 1e3, color="tab:blue", linewidth=1)
    axes[1].axhspan(-band_mv, band_mv, color="tab:green", alpha=0.2, label="0.1% of full scale")
    axes[1].set_ylim(-8 * band_mv, 8 * band_mv)
    axes[1].set_ylabel("error to final value (mV)")
    axes[1].set_xlabel("time from p2 closing (ns)")

    for axis in axes:
        axis.axvline(LIMIT_NS, color="tab:red", linewidth=1, linestyle="--")
        axis.axvline(results["settle_ns"], color="gray", linewidth=1, linestyle=":")
        axis.grid(alpha=0.3)
    axes[1].text(LIMIT_NS + 0.5, 6 * band_mv, "40 ns limit", color="tab:red", fontsize=8)
    axes[1].text(results["settle_ns"] + 0.5, -6.5 * band_mv, f"settled at {results['settle_ns']:.1f} ns",
                 fontsize=8)
    axes[1].legend(loc="lower left", fontsize=8)

    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
