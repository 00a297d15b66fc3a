import pathlib
import sys

import numpy as np
import pytest

import measure
import modulator

CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES))

import synthetic


@pytest.fixture(scope="module")
def clean():
    return synthetic.mod_table()


@pytest.fixture(scope="module")
def clean_figures(clean):
    return modulator.table_figures(clean, 0.3)


# the ideal loop itself

def test_ideal_loop_keeps_the_equations():
    x1, x2, t1, t2 = synthetic.ideal_loop(0.3, 128)
    assert not np.any(modulator.loop_breaks(0.3, x1, x2, t1, t2))
    assert np.mean(measure.code_to_fs(t1)) == pytest.approx(0.3, abs=0.01)


def test_q9_thresholds():
    assert list(modulator.q9_count([-2.0, -0.876, -0.874, -0.126, 0.0, 0.124, 0.126, 0.874, 0.876])) \
        == [0, 0, 1, 3, 4, 4, 5, 7, 8]


def test_loop_breaks_tolerance_is_a_tenth():
    x1, x2, t1, t2 = synthetic.ideal_loop(0.3, 40, x1_error={10: 0.12})
    breaks = modulator.loop_breaks(0.3, x1, x2, t1, t2)
    assert list(np.nonzero(breaks)[0]) == [10]
    x1, x2, t1, t2 = synthetic.ideal_loop(0.3, 40, x1_error={10: 0.08})
    assert not np.any(modulator.loop_breaks(0.3, x1, x2, t1, t2))


def test_loop_breaks_on_the_x2_step():
    x1, x2, t1, t2 = synthetic.ideal_loop(0.3, 40)
    x2 = x2.copy()
    x2[21:] += 0.12
    assert list(np.nonzero(modulator.loop_breaks(0.3, x1, x2, t1, t2))[0]) == [20]
    x2[21:] -= 0.04
    assert not np.any(modulator.loop_breaks(0.3, x1, x2, t1, t2)[20:21])


def test_x2_step_is_in_loop_units():
    # a circuit-units slip (x2 at half scale) halves every step and must break
    x1, x2, t1, t2 = synthetic.ideal_loop(0.3, 40)
    assert np.count_nonzero(modulator.loop_breaks(0.3, x1, x2 / 2, t1, t2)) > 10


def test_t2_checked_only_away_from_thresholds():
    x1 = np.zeros(3)
    x2 = np.array([0.125 + 0.05, 0.125 + 0.07, 0.0])
    t1 = np.array([4, 4])
    # x2 steps would break; hold them to the equation by building x2 from x1 = V1 = 0
    x2[1] = x2[0]
    x2[2] = x2[1]
    near = modulator.loop_breaks(0.0, x1, x2, t1, np.array([4, 4]))
    assert not np.any(near)
    x2 = np.full(3, 0.125 + 0.07)
    clear = modulator.loop_breaks(0.0, x1, x2, t1, np.array([4, 4]))
    assert np.all(clear)
    assert not np.any(modulator.loop_breaks(0.0, x1, x2, t1, np.array([5, 5])))


def test_loop_breaks_refuses_unequal_lengths():
    with pytest.raises(ValueError):
        modulator.loop_breaks(0.3, np.zeros(5), np.zeros(5), np.zeros(5, int), np.zeros(4, int))


# figures of a whole synthetic run

def test_clean_run_figures(clean_figures):
    values = clean_figures
    assert values["loop_breaks"] == 0
    assert values["x1cm_err_mv"] == pytest.approx(7.0, abs=1e-3)
    assert values["x2cm_err_mv"] == pytest.approx(-3.0, abs=1e-3)
    assert values["vcm_move_mv"] == pytest.approx(2.0, rel=1e-3)
    assert values["power_mw"] == pytest.approx(1.2 + 0.016 - 0.008, rel=1e-9)
    assert values["vref_mv"] == pytest.approx(400.0)
    assert values["err_pct"] < 1.0
    assert values["d2_changes"] > 16


def test_codes_and_states_read_at_their_instants(clean):
    read = modulator.read_clocks(clean, modulator.window_clocks())
    x1, x2, t1, t2 = synthetic.ideal_loop(0.3, 128, start=24)
    assert read["x1"] == pytest.approx(x1, abs=1e-9)
    assert read["x2"] == pytest.approx(x2, abs=1e-9)
    assert list(read["t1"]) == list(t1)
    assert list(read["t2"]) == list(t2)


def test_p1_disturbance_would_show_at_another_instant(clean):
    # x read in p1 (40 ns) or on p2 closing instead of its opening must break the equations
    clocks = modulator.window_clocks()
    states = np.append(clocks, clocks[-1] + 1)
    time = clean["time"]
    diff = clean["v(xdut.x1p)"] - clean["v(xdut.x1n)"]
    read = modulator.read_clocks(clean, clocks)
    for instant_ns in (40.0, synthetic.P2_RISE - 0.2):
        x1 = measure.sample(time, diff, (states[:-1] * 100 + instant_ns) * 1e-9) / 0.4
        assert np.any(modulator.loop_breaks(0.3, x1, read["x2"][:-1], read["t1"][:-1], read["t2"][:-1]))


def test_codes_before_their_strobe_break_the_equations(clean):
    clocks = modulator.window_clocks()
    time = clean["time"]
    read = modulator.read_clocks(clean, clocks)
    early_t1 = measure.thermometer_counts(time, [clean[f"v(d1_{k})"] for k in range(8)],
                                          (clocks * 100 + 40.0) * 1e-9, synthetic.VDD)
    assert np.any(modulator.loop_breaks(0.3, read["x1"], read["x2"], early_t1, read["t2"]))
    early_t2 = measure.thermometer_counts(time, [clean[f"v(d2_{k})"] for k in range(8)],
                                          (clocks * 100 + 0.3) * 1e-9, synthetic.VDD)
    assert np.any(modulator.loop_breaks(0.3, read["x1"], read["x2"], read["t1"], early_t2))


def test_an_x1_step_error_is_one_break():
    table = synthetic.mod_table(x1_error={60: 0.15})
    assert modulator.table_figures(table, 0.3)["loop_breaks"] == 1


def test_a_wrong_stage2_code_is_one_break():
    x1, x2, t1, t2 = synthetic.ideal_loop(0.3, 129, start=24)
    clear = [k for k in range(128) if modulator.threshold_distance([x2[k]])[0] > 0.07 and t2[k] != 4]
    table = synthetic.mod_table(t2_flip=[24 + clear[5]])
    assert modulator.table_figures(table, 0.3)["loop_breaks"] == 1


def test_swapped_x2_nodes_break_the_equations(clean):
    swapped = dict(clean)
    swapped["v(xdut.x2p)"], swapped["v(xdut.x2n)"] = clean["v(xdut.x2n)"], clean["v(xdut.x2p)"]
    assert modulator.table_figures(swapped, 0.3)["loop_breaks"] > 10


def test_common_modes_are_read_from_their_own_nodes():
    table = synthetic.mod_table(x1_cm=0.62, x2_cm=0.585)
    values = modulator.table_figures(table, 0.3)
    assert values["x1cm_err_mv"] == pytest.approx(20.0, abs=1e-3)
    assert values["x2cm_err_mv"] == pytest.approx(-15.0, abs=1e-3)


def test_vcm_movement_in_reset_counts():
    table = synthetic.mod_table()
    table = dict(table)
    vcm = table["v(xdut.vcm)"].copy()
    time = table["time"]
    vcm[(time > 510e-9) & (time < 540e-9)] -= 0.008
    table["v(xdut.vcm)"] = vcm
    assert modulator.table_figures(table, 0.3)["vcm_move_mv"] == pytest.approx(8.0 + 2.0, abs=0.3)


@pytest.mark.parametrize("clock", [2, 151])
def test_vcm_movement_first_and_last_clock(clock):
    table = dict(synthetic.mod_table())
    vcm = table["v(xdut.vcm)"].copy()
    time = table["time"]
    vcm[(time > (clock * 100 + 40) * 1e-9) & (time < (clock * 100 + 60) * 1e-9)] += 0.006
    table["v(xdut.vcm)"] = vcm
    assert modulator.table_figures(table, 0.3)["vcm_move_mv"] > 6.0


def test_window_plan():
    clocks = modulator.window_clocks()
    assert clocks[0] == 24 and clocks.size == 128
    inc = (pathlib.Path(__file__).resolve().parent.parent / "benches/mod_bench.inc").read_text()
    assert f"tran 0.5n {modulator.STOP_NS / 1000:g}u" in inc
    assert "825n" in inc


# refused inputs

def test_short_run_fails():
    table = synthetic.mod_table()
    cut = {name: values[table["time"] < 14000e-9] for name, values in table.items()}
    with pytest.raises(ValueError):
        modulator.table_figures(cut, 0.3)


def test_missing_column_fails(clean):
    table = dict(clean)
    del table["v(xdut.vcm)"]
    with pytest.raises(KeyError):
        modulator.table_figures(table, 0.3)


def test_missing_edge_fails(clean):
    table = dict(clean)
    l1 = table["v(xdut.l1)"].copy()
    time = table["time"]
    l1[(time > 7000e-9) & (time < 7100e-9)] = 0.0
    table["v(xdut.l1)"] = l1
    with pytest.raises(ValueError, match="edges"):
        modulator.table_figures(table, 0.3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(OSError):
        modulator.figures(tmp_path, 0.3)


def test_written_table_reads_back(tmp_path):
    table = synthetic.mod_table(stop_ns=15210.0)
    synthetic.write_table(tmp_path / "mod.txt", table, rows=slice(None, None, 1))
    values = modulator.figures(tmp_path, 0.3)
    assert values["loop_breaks"] == 0
