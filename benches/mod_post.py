"""Figures of a whole-modulator deck run (post script of mod_offset)."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import measure
import modulator

run_dir = os.environ["SIGNOFF_DIR"]
values = modulator.figures(run_dir, 0.0)
for name in ("offset_pct", "mean_code", "x1cm_err_mv", "x2cm_err_mv", "d2_changes"):
    print(measure.figure_line(name, values[name]))
