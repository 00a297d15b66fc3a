import os
import pathlib
import shutil
import subprocess
import sys

import pytest

import logic_tb

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LOG = "rows = 8\nchecked = 12\nfailures = 2\nunknown_outputs = 1\n"


def test_figures_known_answer():
    assert logic_tb.figures(LOG, 8) == {"rows": 8, "checked": 12, "failures": 2, "unknown_outputs": 1}


def test_vector_rows_skip_comments_and_blanks():
    assert logic_tb.vector_rows("# title\n1 00 00 4 0\n\n0 01 0f 1 0\n# end\n") == 2


@pytest.mark.parametrize("name", logic_tb.FIGURES)
def test_figures_refuse_a_missing_count(name):
    text = "\n".join(line for line in LOG.splitlines() if not line.startswith(name + " "))
    with pytest.raises(ValueError, match=name):
        logic_tb.figures(text, 8)


@pytest.mark.parametrize("text", [LOG.replace("failures = 2", "failures = two"),
                                  LOG.replace("failures = 2", "failures = -2"),
                                  LOG + "failures = 0\n"])
def test_figures_refuse_a_garbled_or_repeated_count(text):
    with pytest.raises(ValueError, match="failures"):
        logic_tb.figures(text, 8)


@pytest.mark.parametrize("rows", [7, 9, 0])
def test_figures_refuse_rows_left_unchecked(rows):
    with pytest.raises(ValueError):
        logic_tb.figures(LOG, rows)


def run_bench(vectors, tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "logic_tb.py"), str(vectors)], cwd=ROOT,
                          env={"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path)},
                          capture_output=True, text=True)


def test_bench_counts_two_wrong_rows(tmp_path):
    result = run_bench(CASES / "smash_dout_two_wrong.txt", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "failures = 2\n" in result.stdout
    assert "unknown_outputs = 0\n" in result.stdout
    assert "mismatch at line 5:" in result.stdout and "mismatch at line 8:" in result.stdout


def test_bench_fails_on_a_garbled_vector(tmp_path):
    assert run_bench(CASES / "smash_dout_garbled.txt", tmp_path).returncode != 0


def test_bench_fails_without_vectors(tmp_path):
    assert run_bench(tmp_path / "missing.txt", tmp_path).returncode != 0
