"""Output logic testbench (command bench): Icarus on the committed vectors, prints its counts."""

import os
import pathlib
import re
import subprocess
import sys

SOURCES = ["rtl/smash_dout.sv", "rtl/smash_dout_tb.sv"]
VECTORS = "tests/cases/smash_dout_vectors.txt"
FIGURES = ("rows", "checked", "failures", "unknown_outputs")
PROLOGUE_CHECKS = 4


def vector_rows(text):
    """Vector rows in the file, comments and blank lines left out."""
    return sum(1 for line in text.splitlines() if line.strip() and not line.startswith("#"))


def figures(log_text, rows):
    """The testbench's counts, refused unless each is printed once and every row was checked."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (\d+)\s*$", log_text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"'{name} = N' printed {len(values)} times in the simulation log")
        found[name] = int(values[0])
    if rows == 0:
        raise ValueError("no vectors")
    if found["rows"] != rows or found["checked"] != rows + PROLOGUE_CHECKS:
        raise ValueError(f"{found['rows']} rows read and {found['checked']} checks for {rows} vector rows")
    return found


def main():
    out = pathlib.Path(os.environ.get("SIGNOFF_DIR", "build/logic_tb"))
    out.mkdir(parents=True, exist_ok=True)
    vectors = sys.argv[1] if len(sys.argv) > 1 else VECTORS
    rows = vector_rows(pathlib.Path(vectors).read_text())

    binary = out / "smash_dout_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *SOURCES],
                              capture_output=True, text=True)
    (out / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        sys.exit(f"logic_tb: iverilog failed\n{compiled.stderr}")

    run = subprocess.run(["vvp", "-n", str(binary), f"+vectors={vectors}"], capture_output=True, text=True)
    (out / "vvp.log").write_text(run.stdout + run.stderr)
    print(run.stdout, end="")
    if run.returncode != 0:
        sys.exit(f"logic_tb: vvp exited with {run.returncode}\n{run.stderr}")
    try:
        figures(run.stdout, rows)
    except ValueError as error:
        sys.exit(f"logic_tb: {error}")
    print(f"vector_rows = {rows}")


if __name__ == "__main__":
    main()
