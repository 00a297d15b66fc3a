"""Model records from a model_sndr run at every corner: doc/model_records.md and two plots.

Usage: python3 doc/model_records.py RUN_DIR DOC_DIR
RUN_DIR is the --out folder of `signoff sim ... model_sndr` with every corner and its samples.
This script writes doc/model_records.md, doc/model_spectrum.png and doc/model_sndr_level.png.
"""

import datetime
import pathlib
import re
import subprocess
import sys
import time

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_sndr
from model import blocks, loop, spectrum

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
LEVELS_DBFS = np.arange(-60.0, 0.1, 3.0)
LEVEL_SEEDS = 4
OVERLOAD_START, OVERLOAD_CLOCKS, OVERLOAD_AFTER = 2000, 1000, 2000
OVERLOAD_DBFS = 1.0
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_run(folder):
    """Figures and parameters of one run, or None and the reason of a run that failed."""
    figures = {}
    text = (folder / "command.log").read_text() if (folder / "command.log").exists() else ""
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    if "sndr_db" not in figures or not (folder / "params.json").exists():
        reasons = [line for line in text.splitlines() if line.startswith("model_sndr:")]
        return None, (reasons[-1] if reasons else "no figures in command.log")
    return figures, blocks.params_from_json((folder / "params.json").read_text())


def collect(run_dir):
    runs = {}
    base = run_dir / "spec" / "model_sndr"
    for corner in CORNERS:
        nominal = base / corner
        samples = sorted(base.glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
        if not nominal.is_dir():
            raise SystemExit(f"{nominal}: missing")
        figures, params = read_run(nominal)
        if figures is None:
            raise SystemExit(f"{nominal}: {params}")
        runs[corner] = {"nominal": (figures, params), "samples": [], "failed": []}
        for path in samples:
            figures, params = read_run(path)
            if figures is None:
                runs[corner]["failed"].append((path.name, params))
            else:
                runs[corner]["samples"].append((figures, params))
    return runs


def level_sweep(params):
    """Mean SNDR over LEVEL_SEEDS noise seeds at each input level."""
    rows, variants, rngs = [], [], []
    for level in LEVELS_DBFS:
        u, bin_ = spectrum.sine(model_sndr.SAMPLES, 10 ** (level / 20), model_sndr.TONE_HZ)
        for seed in model_sndr.NOISE_SEEDS[:LEVEL_SEEDS]:
            rows.append(u)
            variants.append(params)
            rngs.append(np.random.default_rng(seed))
    codes = loop.simulate_batch(np.array(rows), variants, rngs).v1
    values = np.array([spectrum.sndr_db(row, bin_) for row in codes])
    return values.reshape(len(LEVELS_DBFS), LEVEL_SEEDS).mean(axis=1)


def overload(params):
    """Clocks after an overload burst until x1 and x2 stay within their envelope of a clean run.

    The envelope gets a quarter of margin, because the burst leaves the loop on another
    noise trajectory whose peaks can top the clean run's by a little, thousands of clocks later.
    """
    clocks = OVERLOAD_START + OVERLOAD_CLOCKS + OVERLOAD_AFTER
    clean, _ = spectrum.sine(clocks, 0.5, model_sndr.TONE_HZ)
    burst = clean.copy()
    loud, _ = spectrum.sine(clocks, 10 ** (OVERLOAD_DBFS / 20), model_sndr.TONE_HZ)
    end = OVERLOAD_START + OVERLOAD_CLOCKS
    burst[OVERLOAD_START:end] = loud[OVERLOAD_START:end]
    seed = model_sndr.NOISE_SEEDS[0]
    runs = loop.simulate_batch(np.array([clean, burst]), [params, params],
                               [np.random.default_rng(seed), np.random.default_rng(seed)])
    limit1, limit2 = 1.25 * np.abs(runs.x1[0]).max(), 1.25 * np.abs(runs.x2[0]).max()
    outside = (np.abs(runs.x1[1, end:]) > limit1) | (np.abs(runs.x2[1, end:]) > limit2)
    late = np.nonzero(outside)[0]
    recovery = 0 if len(late) == 0 else int(late[-1]) + 1
    return {"recovery": recovery, "x2_peak": float(np.abs(runs.x2[1, OVERLOAD_START:end]).max()),
            "x2_clean": float(limit2 / 1.25), "never": recovery >= OVERLOAD_AFTER - 1}


def spectrum_plot(params, corner, path):
    u, bin_ = spectrum.sine(model_sndr.SAMPLES, model_sndr.AMPLITUDE, model_sndr.TONE_HZ)
    run = loop.simulate(u, params, rng=np.random.default_rng(model_sndr.NOISE_SEEDS[0]))
    power = spectrum.power_spectrum(run.v1)
    # full scale is a sine of 1 FS peak, 0.25 in this power unit after the window's gain
    frequency = np.arange(len(power)) * spectrum.CLOCK_HZ / model_sndr.SAMPLES
    value = spectrum.sndr_db(run.v1, bin_)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / 0.25 + 1e-30), linewidth=0.6)
    axes.axvline(spectrum.BAND_HZ, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-160, 5)
    axes.set_title(f"Model output, -6 dBFS at {model_sndr.TONE_HZ / 1e3:.2f} kHz, {corner}: {value:.1f} dB SNDR")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def level_plot(sweeps, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, values in sweeps.items():
        axes.plot(LEVELS_DBFS, values, marker=".", label=corner)
    axes.axhline(60, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Input level (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title("Model SNDR against input level, nominal devices")
    axes.legend()
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def source_state(run_dir):
    """Commit and date of the run, as the Makefile noted them before it started."""
    noted = run_dir.parent / (run_dir.name + ".commit")
    if noted.exists():
        return noted.read_text().strip()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return f"{commit.stdout.strip() or 'unknown'} (commit when the records were written), " \
           f"{datetime.date.today().isoformat()}"


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    start = time.process_time()
    run_dir, doc_dir = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    runs = collect(run_dir)
    block_cpu = sum(figures["cpu_s"] for corner in runs.values()
                    for figures, _ in [corner["nominal"]] + corner["samples"])
    finished = sum(1 + len(runs[corner]["samples"]) for corner in CORNERS)

    sweeps = {corner: level_sweep(runs[corner]["nominal"][1]) for corner in CORNERS}
    recoveries = {corner: overload(runs[corner]["nominal"][1]) for corner in CORNERS}
    worst = min(CORNERS, key=lambda corner: runs[corner]["nominal"][0]["sndr_db"])
    spectrum_plot(runs[worst]["nominal"][1], worst, doc_dir / "model_spectrum.png")
    level_plot(sweeps, doc_dir / "model_sndr_level.png")
    own_cpu = time.process_time() - start

    lines = ["# Model records", "",
             f"These figures come from `make model-records` on commit {source_state(run_dir)}. "
             "Every figure is from the behavioural model, on parameters from the block simulations "
             "of the transistor schematics at that corner.", "",
             "## Nominal devices", "",
             "The SNDR is the lowest of eight fixed noise seeds at -6 dBFS and 156.25 kHz, 16,384 samples. "
             "The DAC2 shift is the largest change of the eight-seed mean SNDR when one C_v unit is made "
             "1% large or small.", "",
             "| Corner | SNDR (dB) | Mean SNDR (dB) | DAC2 shift (dB) | OTA1 gain (dB) | OTA2 gain (dB) "
             "| tau1 (ns) | tau2 (ns) | alpha |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        f = runs[corner]["nominal"][0]
        lines.append(f"| {corner} | {f['sndr_db']:.2f} | {f['sndr_mean_db']:.2f} | {f['dac2_shift_db']:.2f} "
                     f"| {f['gain1_db']:.1f} | {f['gain2_db']:.1f} | {f['tau1_ns']:.2f} | {f['tau2_ns']:.2f} "
                     f"| {f['alpha']:.4f} |")
    lines += ["", "## Mismatch samples", "",
              "Each sample draws the kit's mismatch for every capacitor unit and comparator, and the model "
              "runs on that draw.", "",
              "| Corner | Samples run | Failed | Lowest SNDR (dB) | Median (dB) | Highest (dB) "
              "| Largest comparator offset (mV) |",
              "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        samples, failed = runs[corner]["samples"], runs[corner]["failed"]
        if not samples:
            lines.append(f"| {corner} | 0 | {len(failed)} | | | | |")
            continue
        values = np.array([figures["sndr_db"] for figures, _ in samples])
        offsets = max(max(figures["offset1_max_mv"], figures["offset2_max_mv"]) for figures, _ in samples)
        lines.append(f"| {corner} | {len(values) + len(failed)} | {len(failed)} | {values.min():.2f} "
                     f"| {np.median(values):.2f} | {values.max():.2f} | {offsets:.1f} |")
    failures = [(corner, name, reason) for corner in CORNERS for name, reason in runs[corner]["failed"]]
    if failures:
        lines += ["", "These samples gave no figure:", ""]
        lines += [f"- {name}: {reason.removeprefix('model_sndr: ').split(', see ')[0]}"
                  for _, name, reason in failures]
    lines += ["", "## SNDR against input level", "",
              f"Mean of {LEVEL_SEEDS} noise seeds, nominal devices (doc/model_sndr_level.png).", "",
              "| Level (dBFS) | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for index, level in enumerate(LEVELS_DBFS):
        lines.append(f"| {level:.0f} | " + " | ".join(f"{sweeps[c][index]:.1f}" for c in CORNERS) + " |")
    lines += ["", "## Overload recovery", "",
              f"A -6 dBFS sine is raised to {OVERLOAD_DBFS:+.0f} dBFS for {OVERLOAD_CLOCKS} clocks. Recovery "
              "counts the clocks after it returns until x1 and x2 stay within 1.25 times the largest values of "
              "a run without the burst.", "",
              "| Corner | Recovery (clocks) | Largest x2 in the burst (FS) | Largest x2 without it (FS) |",
              "|---|---|---|---|"]
    for corner in CORNERS:
        r = recoveries[corner]
        text = f"over {OVERLOAD_AFTER}" if r["never"] else str(r["recovery"])
        lines.append(f"| {corner} | {text} | {r['x2_peak']:.2f} | {r['x2_clean']:.2f} |")
    lines += ["", "## Cost", "",
              f"The block simulations and model runs took {block_cpu / 60:.1f} CPU minutes over the "
              f"{finished} runs that gave figures, and this script "
              f"{own_cpu / 60:.1f} CPU minutes. doc/model_spectrum.png shows the spectrum at {worst}, "
              "the corner with the lowest nominal SNDR.", ""]
    (doc_dir / "model_records.md").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
