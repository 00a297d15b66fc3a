import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

import int1_post

BENCHES = pathlib.Path(__file__).resolve().parent.parent / "benches"
VDD = 1.08
RESET_CLOCK = 3
STEP_START = (RESET_CLOCK + 2) * 100e-9
P2_CLOSE = 53.1e-9
P2_OPEN = 100.6e-9
TAU = 3e-9
ONSET = 2e-12


def synthetic(step_v=-0.4, tau=TAU, late_step_v=0.0, late_after=45e-9, codes=(4, 8),
              reset_clock=RESET_CLOCK):
    """A table like the bench's: x1 steps with one time constant from the instant p2 closes."""
    # a fine grid around the step, so that no sample falls between p2 crossing and the step's start
    step_start = (reset_clock + 2) * 100e-9
    close = step_start + P2_CLOSE
    fine = close + np.arange(-1e-9, 1e-9, 1e-12)
    time = np.union1d(np.arange(0, step_start + 0.12e-6, 0.02e-9), fine)
    phase = np.mod(time, 100e-9)
    high = (phase >= P2_CLOSE) | ((phase < P2_OPEN - 100e-9) & (time > 100e-9))
    p2 = np.where(high, VDD, 0.0)

    start = close + ONSET
    elapsed = np.clip(time - start, 0, None)
    x1 = np.where(time > start, step_v * (1 - np.exp(-elapsed / tau)), 0.0)
    x1 = x1 + np.where(time > close + late_after, late_step_v, 0.0)

    # bits 0 to 3 and bits 4 to 7 are one node each in the bench
    low, high = codes
    if low not in (0, 4, 8) or high not in (0, 4, 8):
        raise ValueError("the bench code moves in groups of four bits")
    count = np.where(time < step_start + 50.5e-9, low, high)
    bits = {"v(d1lo)": np.where(count >= 4, VDD, 0.0), "v(d1hi)": np.where(count >= 8, VDD, 0.0)}

    table = {
        "time": time,
        "v(x1p)": 0.6 + 0.5 * x1 + 0.002,
        "v(x1n)": 0.6 - 0.5 * x1 + 0.002,
        "v(p2)": p2,
        "v(xint.inp)": np.full_like(time, 0.31),
        "v(xint.inn)": np.full_like(time, 0.33),
        "v(vdd)": np.full_like(time, VDD),
        "v(vcm)": np.where(time < reset_clock * 100e-9 + 10e-9, 0.597, 0.604),
    }
    table.update(bits)
    return table


def one_pole_settling_ns(tau):
    """Entry into +-0.1% of the value read 0.2 ns before p2 opens, in ns after p2 closes."""
    read = P2_OPEN - P2_CLOSE - 0.2e-9 - ONSET
    return 1e9 * (ONSET + tau * -math.log(1e-3 + math.exp(-read / tau)))


def test_settling_time_of_one_pole():
    result = int1_post.figures(synthetic())
    assert result["settle_ns"] == pytest.approx(one_pole_settling_ns(TAU), abs=0.01)


def test_settling_time_of_a_slower_pole():
    # a doubled tolerance would read about tau ln(500), 2.8 ns short at tau = 4 ns
    result = int1_post.figures(synthetic(tau=4e-9))
    assert result["settle_ns"] == pytest.approx(one_pole_settling_ns(4e-9), abs=0.01)


def test_step_size_and_sign():
    assert int1_post.figures(synthetic())["step_fs"] == pytest.approx(-1.0, abs=1e-4)
    assert int1_post.figures(synthetic(step_v=0.2))["step_fs"] == pytest.approx(0.5, abs=1e-4)


def test_a_late_disturbance_sets_the_settling_time():
    # a 1 mV step 45 ns after p2 closes, 2.4 ns before the final value is read
    result = int1_post.figures(synthetic(late_step_v=1e-3, late_after=45e-9))
    assert result["settle_ns"] == pytest.approx(45.0, abs=0.05)
    assert result["step_fs"] == pytest.approx(-1.0 + 1e-3 / 0.4, abs=1e-4)


def test_a_disturbance_after_the_sample_instant_is_ignored():
    # p2 is high for 47.5 ns and the final value is read 0.2 ns before it opens
    result = int1_post.figures(synthetic(late_step_v=1e-3, late_after=47.4e-9))
    assert result["settle_ns"] == pytest.approx(one_pole_settling_ns(TAU), abs=0.01)


def test_input_common_mode():
    assert int1_post.figures(synthetic())["vicm_first_p2_v"] == pytest.approx(0.32, abs=1e-9)


def test_vcm_and_output_common_mode():
    result = int1_post.figures(synthetic())
    assert result["vcm_reset_shift_mv"] == pytest.approx(-7.0, abs=1e-6)
    assert result["x1cm_release_mv"] == pytest.approx(-2.0, abs=1e-6)


def test_swapped_outputs_flip_the_step():
    table = synthetic()
    table["v(x1p)"], table["v(x1n)"] = table["v(x1n)"], table["v(x1p)"]
    assert int1_post.figures(table)["step_fs"] == pytest.approx(1.0, abs=1e-4)


def test_a_wrong_code_fails():
    with pytest.raises(ValueError, match="code"):
        int1_post.figures(synthetic(codes=(4, 4)))
    with pytest.raises(ValueError, match="code"):
        int1_post.figures(synthetic(codes=(8, 8)))


def test_a_missing_column_fails():
    table = synthetic()
    del table["v(vcm)"]
    with pytest.raises(KeyError):
        int1_post.figures(table)


def write_table(path, table, names):
    data = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data[::5]:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(directory, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, str(BENCHES / "int1_post.py"), *arguments],
                          env=environment, capture_output=True, text=True)


def table_names():
    return ["time", "v(x1p)", "v(x1n)", "v(p2)", "v(xint.inp)", "v(xint.inn)", "v(vdd)", "v(vcm)",
            "v(d1lo)", "v(d1hi)"]


def test_the_script_prints_its_figures(tmp_path):
    write_table(tmp_path / "settle.txt", synthetic(), table_names())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"settle_ns", "step_fs", "vicm_first_p2_v", "vcm_reset_shift_mv", "x1cm_release_mv"}
    assert float(printed["settle_ns"]) == pytest.approx(one_pole_settling_ns(TAU), abs=0.1)


def test_the_script_fails_without_a_table(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "settle.txt" in result.stderr


def test_the_script_fails_on_a_garbled_table(tmp_path):
    write_table(tmp_path / "settle.txt", synthetic(), table_names())
    lines = (tmp_path / "settle.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e-", "e*", 1)
    (tmp_path / "settle.txt").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_the_script_fails_on_a_cut_table(tmp_path):
    # a run that stopped before the step clock has no p2 edge to measure from
    table = synthetic()
    keep = table["time"] < STEP_START + 60e-9
    write_table(tmp_path / "settle.txt", {name: values[keep] for name, values in table.items()}, table_names())
    result = run_post(tmp_path)
    assert result.returncode != 0


def test_a_later_reset_release_moves_every_window():
    table = synthetic(reset_clock=6, tau=4e-9)
    result = int1_post.figures(table, reset_clock=6)
    assert result["settle_ns"] == pytest.approx(one_pole_settling_ns(4e-9), abs=0.01)
    assert result["step_fs"] == pytest.approx(-1.0, abs=1e-4)
    assert result["vcm_reset_shift_mv"] == pytest.approx(-7.0, abs=1e-6)


def test_the_default_reset_clock_misses_a_later_step():
    # the clock before the default step clock holds no code change, so it fails rather than
    # measuring the wrong clock
    with pytest.raises(ValueError, match="code"):
        int1_post.figures(synthetic(reset_clock=6))


def test_the_script_takes_the_reset_clock(tmp_path):
    write_table(tmp_path / "settle.txt", synthetic(reset_clock=6), table_names())
    result = run_post(tmp_path, "--reset-clocks", "6")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["settle_ns"]) == pytest.approx(one_pole_settling_ns(TAU), abs=0.1)
    assert float(printed["step_fs"]) == pytest.approx(-1.0, abs=1e-3)


def test_the_script_fails_on_the_wrong_reset_clock(tmp_path):
    write_table(tmp_path / "settle.txt", synthetic(reset_clock=6), table_names())
    assert run_post(tmp_path).returncode != 0
    assert run_post(tmp_path, "--reset-clocks", "0").returncode != 0


def test_settling_only_leaves_out_the_common_mode_figures(tmp_path):
    write_table(tmp_path / "settle.txt", synthetic(), table_names())
    result = run_post(tmp_path, "--reset-clocks", "3", "--settling-only")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"settle_ns", "step_fs"}
    assert float(printed["settle_ns"]) == pytest.approx(one_pole_settling_ns(TAU), abs=0.1)
