"""Whole modulator at one DC input (command bench): writes the deck, runs ngspice, prints figures."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import measure
import modulator
import sim_copies
from model import agree, blocks

ROOT = pathlib.Path.cwd()
LEVELS = ["spice/dacsel.spice", "spice/int1.spice", "spice/int2.spice", "spice/quant1.spice", "spice/quant2.spice",
          "spice/stage2.spice", "spice/smash_top.spice"]
PRINTED = ("err_pct", "offset_pct", "power_mw", "mean_code", "loop_breaks", "x1cm_err_mv", "x2cm_err_mv", "vcm_move_mv",
           "vref_mv", "d2_changes", "x1_peak_fs", "x2_peak_fs")


def spiceinit(run_dir):
    # signoff writes its own; a run by hand gets the kit's devices here
    if (run_dir / ".spiceinit").exists():
        return
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")


def start_state(path=pathlib.Path(__file__).resolve().parent / "start_state.inc"):
    """.ic lines that start vcm, the taps, the q1 island and the hold capacitors charged.

    They are the constant items of the short benches' start state, moved under xdut. The
    bias, the OTAs and the integrators still start from zero and settle in reset.
    """
    kept = []
    for line in path.read_text().splitlines():
        if not line.startswith(".ic "):
            continue
        for item in line.split()[1:]:
            match = re.fullmatch(r"v\(([\w.]+)\)=([0-9.]+)", item)
            if match and (match.group(1).startswith(("xlad.", "xq1.", "xs2.xq2."))
                          or match.group(1) in ("vcm", "q1p", "q1n")):
                kept.append(f"v(xdut.{match.group(1)})={match.group(2)}")
    if not kept:
        raise ValueError(f"no start state in {path}")
    return [".ic " + " ".join(kept[i:i + 4]) for i in range(0, len(kept), 4)]


def solver_cost(log_text):
    """Newton iterations, accepted time points and CPU seconds from ngspice's rusage."""
    found = {}
    for key, pattern in (("iterations", r"^Total iterations = (\d+)"),
                         ("accepted", r"^Accepted timepoints = (\d+)"),
                         ("rejected", r"^Rejected timepoints = (\d+)"),
                         ("cpu_s", r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")):
        match = re.search(pattern, log_text, re.MULTILINE)
        if match is None:
            raise ValueError(f"no '{key}' in the ngspice log (rusage all)")
        found[key] = float(match.group(1))
    return found


def model_diff_pct(run_dir, dcin):
    table = measure.read_table(run_dir / "mod.txt")
    circuit = modulator.read_clocks(table, modulator.window_clocks())["t1"]
    try:
        units, block_figures = blocks.simulate_blocks(run_dir, os.environ["SIGNOFF_HEADER"],
                                                      os.environ["SIGNOFF_NETLIST"],
                                                      float(os.environ["SIGNOFF_TEMP"]))
        params, _ = blocks.build_params(units, block_figures, float(os.environ["SIGNOFF_TEMP"]))
    except blocks.BlockError as error:
        sys.exit(f"mod_dc: model blocks: {error}")
    model = agree.window_codes(params, dcin, modulator.SETTLE_CLOCKS, modulator.WINDOW_CLOCKS)
    return agree.diff_pct(model, circuit)


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    # the DC input from the command line (mod_offset) or from the row's point (mod_dc)
    dcin = float(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DCIN", "nan"))
    if dcin != dcin:
        sys.exit("mod_dc: no DC input (argument or SIGNOFF_DCIN)")

    # the cells with rppd and isolbox on simulation copies of the kit's models (benches/sim_copies.py)
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    cells, rppd, isolbox = sim_copies.use_copies(pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    if rppd == 0 or isolbox == 0:
        sys.exit(f"mod_dc: {rppd} rppd and {isolbox} isolbox instances in the netlist, expected both")
    (run_dir / "cells_sim.spice").write_text(cells + "\n" + sim_copies.copies(header.read_text()))

    deck = [f"* sagebrush-mash whole modulator, DC input {dcin:+.3f} FS",
            f".include {header}",
            f".include {run_dir / 'cells_sim.spice'}"]
    deck += [f".include {ROOT / level}" for level in LEVELS]
    deck += [f".param dcin={dcin}", f".include {ROOT / 'benches/mod_bench.inc'}"]
    deck += start_state() + [".end"]
    (run_dir / "mod.sp").write_text("\n".join(deck) + "\n")
    spiceinit(run_dir)

    (run_dir / "mod.txt").unlink(missing_ok=True)
    with open(run_dir / "mod.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "mod.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    log_text = (run_dir / "mod.log").read_text()
    lowered = log_text.lower()
    if result.returncode != 0 or "timestep too small" in lowered or "error" in lowered or "failed" in lowered:
        sys.stdout.write(log_text[-3000:])
        sys.exit(f"mod_dc: ngspice failed (exit {result.returncode}), see {run_dir / 'mod.log'}")

    values = modulator.figures(run_dir, dcin)
    for name in PRINTED:
        print(measure.figure_line(name, values[name]))

    # model from the same reset, on this corner's and sample's block figures
    print(measure.figure_line("diff_pct", model_diff_pct(run_dir, dcin)))

    # cost of the run, per clock of the whole transient
    cost = solver_cost(log_text)
    clocks = modulator.STOP_NS / measure.PERIOD_NS
    print(measure.figure_line("newton_per_clock", cost["iterations"] / clocks))
    print(measure.figure_line("points_per_clock", cost["accepted"] / clocks))
    print(measure.figure_line("rejected_per_clock", cost["rejected"] / clocks))
    print(measure.figure_line("cpu_min", cost["cpu_s"] / 60))


if __name__ == "__main__":
    main()
