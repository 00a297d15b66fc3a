import math
import pathlib
import sys

import numpy as np
import pytest

import s2fb_post

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "cases"))

import synthetic

HOLD_NS = synthetic.TRK1_OPEN + 0.05

# the synthetic table holds the all-zeros stage-2 code in clock 14
SYNTHETIC_STEP_CLOCK = 14


def figures(table):
    return s2fb_post.figures(table, step_clock=SYNTHETIC_STEP_CLOCK)


def expected_margin(tau_ns, band_v=0.0125, start_ns=5.0):
    # the band is taken about the value just before the strobe
    final = 0.5 * (0.5 + 0.25) * 0.4
    rest = math.exp(-(HOLD_NS - 0.1 - start_ns) / tau_ns)
    return HOLD_NS - (start_ns - tau_ns * math.log(band_v / final + rest))


def test_ideal_steps():
    values = figures(synthetic.s2fb_table())
    assert values["q1_step_ratio"] == pytest.approx(1.0, abs=1e-3)
    assert values["x2_step_ratio"] == pytest.approx(1.0, abs=1e-6)
    assert values["t2_step"] == 8
    assert values["t2_before"] == 0
    assert values["x2_before_fs"] == pytest.approx(-1.5)
    assert values["x2_after_fs"] == pytest.approx(1.5)


@pytest.mark.parametrize("q1_gain, x2_gain", [(0.9, 1.1), (1.1, 0.9), (-1.0, 1.0)])
def test_step_ratios_follow_their_own_path(q1_gain, x2_gain):
    values = figures(synthetic.s2fb_table(q1_gain=q1_gain, x2_gain=x2_gain))
    assert values["q1_step_ratio"] == pytest.approx(q1_gain, abs=1e-3)
    assert values["x2_step_ratio"] == pytest.approx(x2_gain, abs=1e-6)


@pytest.mark.parametrize("tau_ns", [2.0, 4.0, 9.0])
def test_margin_is_a_quarter_lsb_band(tau_ns):
    values = figures(synthetic.s2fb_table(tau_ns=tau_ns))
    assert values["margin_ns"] == pytest.approx(expected_margin(tau_ns), abs=0.1)
    # twice the band would read a margin longer by tau ln 2
    assert abs(values["margin_ns"] - expected_margin(tau_ns, 2 * 0.0125)) > 0.5 * tau_ns * math.log(2)


def test_margin_of_a_late_feedback():
    values = figures(synthetic.s2fb_table(tau_ns=2.0, start_ns=43.0))
    assert values["margin_ns"] == pytest.approx(expected_margin(2.0, start_ns=43.0), abs=0.1)
    assert values["margin_ns"] < 5


def test_swapped_q1_nodes_reverse_the_step():
    table = synthetic.s2fb_table()
    table["v(q1p)"], table["v(q1n)"] = table["v(q1n)"], table["v(q1p)"]
    assert figures(table)["q1_step_ratio"] < -0.8


def test_swapped_x2_nodes_reverse_both():
    table = synthetic.s2fb_table()
    table["v(x2p)"], table["v(x2n)"] = table["v(x2n)"], table["v(x2p)"]
    values = figures(table)
    assert values["x2_step_ratio"] == pytest.approx(-1.0)
    assert values["q1_step_ratio"] == pytest.approx(-1.0, abs=1e-3)


def test_states_are_read_at_the_end_of_p2():
    # p1 moves x1 and x2 by their loads; a read on p2 closing or at 40 ns gives other steps
    table = synthetic.s2fb_table()
    time = table["time"]
    x2 = table["v(x2p)"] - table["v(x2n)"]
    end_of_p2 = np.interp([1400.3e-9, 1500.3e-9], time, x2)
    in_p1 = np.interp([1440e-9, 1540e-9], time, x2)
    assert end_of_p2[1] - end_of_p2[0] == pytest.approx(0.6)
    assert abs((in_p1[1] - in_p1[0]) - 0.6) > 0.1


def test_stage1_code_read_after_its_strobe():
    # clock 14 holds code 3 until its strobe and 2 after; code 3 would give an x2 ratio of 2
    table = synthetic.s2fb_table()
    bits = sum(np.interp(1440e-9, table["time"], table[f"v(d1_{k})"]) > 0.6 for k in range(8))
    assert bits == 3
    assert figures(table)["x2_step_ratio"] == pytest.approx(1.0)


def test_x2_near_a_threshold_fails_the_run():
    with pytest.raises(ValueError, match="threshold"):
        figures(synthetic.s2fb_table(x2_gain=0.6))


def test_missing_column_fails():
    table = synthetic.s2fb_table()
    del table["v(l2)"]
    with pytest.raises(KeyError):
        figures(table)


def test_short_record_fails():
    table = synthetic.s2fb_table(stop_ns=1540.0)
    with pytest.raises(ValueError):
        figures(table)


def test_a_step_after_the_hold_is_not_seen():
    table = synthetic.s2fb_table()
    clean = figures(table)
    after = (table["time"] > (15 * 100 + synthetic.TRK1_OPEN + 0.3) * 1e-9) & \
        (table["time"] < (15 * 100 + synthetic.L1_RISE + 0.5) * 1e-9)
    table["v(q1p)"] = table["v(q1p)"] + np.where(after, 0.02, 0.0)
    kicked = figures(table)
    assert kicked["margin_ns"] == pytest.approx(clean["margin_ns"], abs=0.01)
    assert kicked["q1_step_ratio"] == pytest.approx(clean["q1_step_ratio"], abs=1e-6)


def test_a_hold_after_the_strobe_fails():
    table = synthetic.s2fb_table()
    table["v(trk1)"] = np.roll(table["v(trk1)"], int(1.0 / synthetic.STEP_NS))
    with pytest.raises(ValueError):
        figures(table)
