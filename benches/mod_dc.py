"""Whole modulator at one DC input (command bench): writes the deck, runs ngspice, prints figures."""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure
import modulator

ROOT = pathlib.Path.cwd()
LEVELS = ["spice/dacsel.spice", "spice/int1.spice", "spice/int2.spice", "spice/quant1.spice", "spice/quant2.spice", "spice/stage2.spice",
          "spice/smash_top.spice"]


def spiceinit(run_dir):
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (run_dir / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    dcin = float(os.environ.get("SIGNOFF_DCIN", os.environ.get("MOD_DCIN", "nan")))
    if dcin != dcin:
        sys.exit("mod_dc: no DC input (SIGNOFF_DCIN)")

    deck = [f"* sagebrush-mash whole modulator, DC input {dcin:+.3f} FS",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]
    deck += [f".include {ROOT / level}" for level in LEVELS]
    deck += [f".param dcin={dcin}", f".include {ROOT / 'benches/mod_bench.inc'}", ".end"]
    (run_dir / "mod.sp").write_text("\n".join(deck) + "\n")
    spiceinit(run_dir)

    for stale in ("mod.txt", "power.txt"):
        (run_dir / stale).unlink(missing_ok=True)
    with open(run_dir / "mod.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "mod.sp"], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    log_text = (run_dir / "mod.log").read_text()
    if result.returncode != 0 or "failed" in log_text.lower() or "error" in log_text.lower():
        sys.stdout.write(log_text[-3000:])
        sys.exit(f"mod_dc: ngspice failed (exit {result.returncode}), see {run_dir / 'mod.log'}")

    values = modulator.figures(run_dir, dcin)
    values["power_mw"] = 1e3 * modulator.read_power(run_dir / "power.txt")
    for name in ("err_pct", "power_mw", "mean_code", "x1cm_err_mv", "x2cm_err_mv", "vref_mv",
                 "d2_changes", "x2_peak_fs"):
        print(measure.figure_line(name, values[name]))


if __name__ == "__main__":
    main()
