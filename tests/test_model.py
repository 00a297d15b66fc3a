import pathlib
import sys

import numpy as np
import pytest

from model import agree, blocks, loop, spectrum

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "cases"))

import model_blocks

SAMPLES = 16384


@pytest.fixture(scope="module")
def tone():
    return spectrum.sine(SAMPLES, 0.5, 156.25e3)


def loop_sndr(params, tone):
    u, k = tone
    return spectrum.sndr_db(loop.simulate(u, params).v1, k)


# the loop table of the plan, -6 dBFS, 16,384 samples

def test_ideal_nine_levels_g6(tone):
    assert loop_sndr(None, tone) == pytest.approx(64.4, abs=0.5)


def test_ideal_nine_levels_g4(tone):
    assert loop_sndr(loop.Params(dac2=np.full(8, 4 / 8)), tone) == pytest.approx(61.1, abs=0.5)


def test_single_loop_from_pydsm(tone):
    """The equivalent single loop, NTF (1 - 1/z)^2 / (1 + 0.5/z), in pydsm's level units."""
    from pydsm import delsig
    u, k = tone
    ntf = (np.array([1.0, 1.0]), np.array([-0.5, 0.0]), 1.0)
    # nine levels at -8, -6, ..., 8 stand for -1 to 1 FS
    v, *_ = delsig.simulateDSM(8 * u, ntf, nlev=9)
    reference = spectrum.sndr_db(np.asarray(v).ravel() / 8, k)
    assert loop_sndr(None, tone) == pytest.approx(reference, abs=0.5)


# limit cycles

def test_period_five_at_plus_0_3():
    run = loop.simulate(np.full(60, 0.3))
    tail = run.code[20:]
    assert np.array_equal(tail[5:], tail[:-5])
    assert not np.array_equal(tail[1:], tail[:-1])
    assert np.mean(loop.dac_level(tail)) == pytest.approx(0.3)


def test_cycle_from_x2_minus_one_at_plus_0_5():
    run = loop.simulate(np.full(40, 0.5), x2_0=-1.0)
    assert set(run.code[2::2]) == {4} and set(run.code[1::2]) == {8}
    assert set(run.code2[2::2]) == {0} and set(run.code2[1::2]) == {6}
    assert np.ptp(run.x1[10:]) == pytest.approx(0.5)


def test_reset_state_sits_still_on_dac_levels():
    assert set(loop.simulate(np.full(30, 0.5)).code[2:]) == {6}
    assert set(loop.simulate(np.full(30, -0.5)).code[2:]) == {2}


def test_bits_are_thermometer_lowest_first():
    run = loop.simulate([0.3] * 10)
    for bits, code in zip(run.d1, run.code):
        assert list(bits) == [1] * code + [0] * (8 - code)
    assert run.d1.shape == (10, 8) and run.d2.shape == (10, 8)


# SNDR on known signals

@pytest.mark.parametrize("snr_db", [50.0, 60.0, 70.0])
def test_sndr_of_a_tone_in_known_white_noise(snr_db, tone):
    u, k = tone
    amplitude = 0.5
    # in-band share of white noise is 2 x 312.5 kHz / 10 MHz
    sigma = np.sqrt(amplitude ** 2 / 2 / 10 ** (snr_db / 10) * 16)
    noisy = u + np.random.default_rng(7).normal(0.0, sigma, len(u))
    assert spectrum.sndr_db(noisy, k) == pytest.approx(snr_db, abs=0.5)


def test_sndr_counts_in_band_harmonics(tone):
    u, k = tone
    distorted = u + 0.5e-3 * np.sin(2 * np.pi * 3 * k * np.arange(len(u)) / len(u))
    # third harmonic at 469 kHz lies out of band, a tone at 1.5 k in band
    assert spectrum.sndr_db(distorted, k) > 100
    in_band = u + 0.5e-3 * np.sin(2 * np.pi * (k + 100) * np.arange(len(u)) / len(u))
    assert spectrum.sndr_db(in_band, k) == pytest.approx(60.0, abs=0.1)


def test_sndr_refuses_a_tone_out_of_band(tone):
    u, _ = tone
    with pytest.raises(ValueError):
        spectrum.sndr_db(u, 600)
    with pytest.raises(ValueError):
        spectrum.sndr_db(u[:10], 3)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.full(SAMPLES, np.nan), 257)


# non-idealities

def test_settling_linear_and_slewing():
    assert loop.settle(1.0, 4.0, 0.0, 40.0) == pytest.approx(1 - np.exp(-10))
    assert loop.settle(-1.0, 4.0, 0.01, 40.0) == pytest.approx(-0.4)
    # slews 46 - 4 = 36 ns of 40, then 4 ns of tau
    assert loop.settle(0.5, 4.0, 0.0125, 40.0) == pytest.approx(0.5 - 0.05 * np.exp(-1))


def test_finite_gain_leak():
    pole, gain = loop.leak_and_gain(1.0, 1000.0)
    assert pole == pytest.approx(1 - 1e-3, rel=1e-5)
    assert gain == pytest.approx(1 - 2e-3, rel=1e-5)
    assert loop.leak_and_gain(1.0, 0.0) == (1.0, 1.0)


def test_low_gain_and_dac1_error_cost_sndr(tone):
    ideal = loop_sndr(None, tone)
    assert loop_sndr(loop.Params(gain1=10.0), tone) < ideal - 3
    assert loop_sndr(loop.Params(gain1=30.0), tone) < loop_sndr(loop.Params(gain1=1000.0), tone) - 1
    dac1 = np.full(8, 1 / 8)
    dac1[0] *= 1.05
    assert loop_sndr(loop.Params(dac1=dac1), tone) < ideal - 5


def test_noise_needs_a_generator(tone):
    u, _ = tone
    with pytest.raises(ValueError):
        loop.simulate(u, loop.Params(noise1=1e-4))


def test_swing_limit_clips_x1():
    run = loop.simulate(np.full(50, 1.5), loop.Params(swing1=0.6))
    assert np.max(np.abs(run.x1)) <= 0.6


# block-deck output

@pytest.fixture(scope="module")
def units():
    return blocks.capacitor_units()


def figures_from(logs, units):
    found = {}
    found.update(blocks.read_figures(logs["caps"], blocks.unit_names_flat(units)))
    found.update(blocks.read_figures(logs["cmp"], ["vrefp_v", "vrefn_v"] + [f"tap_{t}" for t in blocks.TAPS]
                                     + [f"trip_{k}" for k in range(16)] + [f"window_{k}" for k in range(16)]))
    found.update(blocks.read_figures(logs["alpha"], ["alpha"]))
    found.update(blocks.read_figures(logs["noise"], ["sampled_v2", "rppd_v2"]))
    found.update(model_blocks.OTA)
    return found


def test_product_units_counted(units):
    counts = {group: len(found) for group, found in units.items()}
    assert counts == {"ci1": 16, "dac1": 16, "ci2": 2, "dac2": 16, "cx": 64, "cv": 16}
    assert units["dac1"][0]["w"] == pytest.approx(20e-6)


def test_ideal_logs_give_the_ideal_loop(units):
    params, summary = blocks.build_params(units, figures_from(model_blocks.logs(units), units), 27.0)
    assert summary["a1"] == pytest.approx(1.0) and summary["c"] == pytest.approx(0.25)
    assert summary["g"] == pytest.approx(2 * 8 * 187.5 / 500, rel=1e-6)
    assert np.allclose(params.thresholds1, loop.thresholds())
    assert np.allclose(params.thresholds2, loop.thresholds())
    assert params.vref == pytest.approx(1.0)


def test_offsets_move_their_own_threshold(units):
    offsets = np.zeros(16)
    offsets[2], offsets[13] = 4.0, -2.0
    params, summary = blocks.build_params(units, figures_from(model_blocks.logs(units, offsets), units), 27.0)
    ideal = loop.thresholds()
    # 4 mV at q1 is 4 / (0.4 V x alpha 0.5) FS, 2 mV at x2 is 2 x 2 / 0.4 V
    assert params.thresholds1[2] - ideal[2] == pytest.approx(0.02)
    assert params.thresholds2[5] - ideal[5] == pytest.approx(-0.01)
    assert summary["offsets1_mv"][2] == pytest.approx(4.0)
    assert np.allclose(np.delete(params.thresholds1, 2), np.delete(ideal, 2))


def test_missing_figure_fails(units):
    logs = model_blocks.logs(units)
    logs["cmp"] = "\n".join(line for line in logs["cmp"].splitlines() if not line.startswith("trip_7 "))
    with pytest.raises(blocks.BlockError, match="trip_7"):
        figures_from(logs, units)


@pytest.mark.parametrize("garbled", ["alpha = 4.99e-01x", "alpha = nan", "alpha = inf"])
def test_garbled_figure_fails(units, garbled):
    logs = model_blocks.logs(units)
    logs["alpha"] = garbled + "\n"
    with pytest.raises(blocks.BlockError):
        figures_from(logs, units)


def test_silent_rppd_fails(units):
    logs = model_blocks.logs(units)
    logs["noise"] = logs["noise"].split("rppd_v2")[0] + "rppd_v2 = 1.0e-15\n"
    with pytest.raises(blocks.BlockError, match="rppd"):
        blocks.build_params(units, figures_from(logs, units), 27.0)


def test_search_that_never_flipped_fails(units):
    logs = model_blocks.logs(units)
    logs["cmp"] = logs["cmp"].replace("window_4 = 1.1718750000e-04", "window_4 = 6.0e-02")
    with pytest.raises(blocks.BlockError, match="narrow"):
        blocks.build_params(units, figures_from(logs, units), 27.0)


def test_a_unit_count_slip_moves_the_loop(tmp_path, units):
    text = (blocks.ROOT / "spice/quant1.spice").read_text()
    for name in ("spice/int1.spice", "spice/int2.spice"):
        (tmp_path / name).parent.mkdir(exist_ok=True)
        (tmp_path / name).write_text((blocks.ROOT / name).read_text())
    dropped = "\n".join(line for line in text.splitlines() if not line.lower().startswith(("xcxp31 ", "xcxn31 ")))
    (tmp_path / "spice/quant1.spice").write_text(dropped)
    slipped = blocks.capacitor_units(tmp_path)
    params, summary = blocks.build_params(slipped, figures_from(model_blocks.logs(slipped), slipped), 27.0)
    assert summary["c"] == pytest.approx(8 / 31)


def test_step_figures_of_known_integrators():
    table = model_blocks.step_table(tau1=3.0, tau2=6.0, slew1=0.1, slew2=0.15, gain1=2000.0, gain2=1000.0)
    found = blocks.step_figures(table)
    assert found["tau1_ns"] == pytest.approx(3.0, rel=0.03)
    assert found["tau2_ns"] == pytest.approx(6.0, rel=0.03)
    assert found["slew1_fs_ns"] == pytest.approx(0.1, rel=0.03)
    assert found["slew2_fs_ns"] == pytest.approx(0.15, rel=0.03)
    assert found["gain1"] == pytest.approx(2000.0, rel=0.01)
    assert found["gain2"] == pytest.approx(1000.0, rel=0.01)
    assert found["swing1"] == pytest.approx(model_blocks.SWING1, rel=0.01)
    assert found["swing2"] == pytest.approx(model_blocks.SWING2, rel=0.01)


def test_step_figures_swapped_stages_differ():
    one = blocks.step_figures(model_blocks.step_table(tau1=3.0, tau2=6.0))
    other = blocks.step_figures(model_blocks.step_table(tau1=6.0, tau2=3.0))
    assert one["tau1_ns"] < one["tau2_ns"] and other["tau1_ns"] > other["tau2_ns"]


def test_step_figures_refuse_a_wrong_step():
    # a reversed stage-2 step
    with pytest.raises(blocks.BlockError, match="steps"):
        blocks.step_figures(model_blocks.step_table(stage2_sign=-1.0))
    # a run that stops early
    table = model_blocks.step_table()
    short = {name: values[: len(values) // 2] for name, values in table.items()}
    with pytest.raises(blocks.BlockError):
        blocks.step_figures(short)


# model against transistors

def test_diff_pct_known_answer():
    circuit = np.full(128, 5)
    model = circuit.copy()
    model[:2] = 6
    # two codes one step up: 2 x 0.25 FS / 128
    assert agree.diff_pct(model, circuit) == pytest.approx(100 * 0.5 / 128)
    assert agree.diff_pct(circuit, model) == pytest.approx(100 * 0.5 / 128)


def test_diff_pct_refuses_bad_codes():
    with pytest.raises(ValueError):
        agree.diff_pct(np.full(128, 4), np.full(127, 4))
    with pytest.raises(ValueError):
        agree.diff_pct(np.full(128, 9), np.full(128, 4))
    with pytest.raises(ValueError):
        agree.diff_pct([], [])


def test_diff_pct_on_a_synthetic_run():
    import modulator
    import synthetic

    table = synthetic.mod_table(u=0.3)
    circuit = modulator.read_clocks(table, modulator.window_clocks())["t1"]
    model = agree.window_codes(loop.Params(), 0.3, modulator.SETTLE_CLOCKS, modulator.WINDOW_CLOCKS)
    assert len(model) == len(circuit) == 128
    # the model's loop starts at reset release, 16 clocks before the window
    reference = loop.simulate(np.full(144, 0.3)).code[16:]
    assert np.array_equal(model, reference)
    expected = 100 * abs(np.mean((model - 4) / 4) - np.mean((circuit - 4) / 4))
    assert agree.diff_pct(model, circuit) == pytest.approx(expected)
    assert agree.diff_pct(model, circuit) < 0.5
