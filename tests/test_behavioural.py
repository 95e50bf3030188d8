import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import behavioural  # noqa: E402


@pytest.mark.parametrize("delay", [30e-9, 60e-9])
def test_first_order_idle_period_follows_the_locked_equation(delay):
    loop = behavioural.Loop(second_order=False, c_1=76e-12, c_2=76e-12, t_d=delay)
    tau = loop.r_f * loop.c_series
    expected = 1 / (0.88 * tau + 4 * delay) / 1e3
    assert behavioural.idle(loop)["frequency_khz"] == pytest.approx(expected, rel=0.01)


def test_coupled_start_at_135_degrees_locks_with_a_skew_of_one_delay():
    loop = behavioural.Loop(t_d=40e-9)
    figures = behavioural.idle(loop)
    assert figures["skew_deg"] < 10
    assert figures["skew_deg"] == pytest.approx(360 * 40e-9 * figures["frequency_khz"] * 1e3, rel=0.3)


def test_uncoupled_pair_keeps_its_start_phase():
    figures = behavioural.idle(behavioural.Loop(coupled=False))
    assert figures["skew_deg"] > 90


def test_mirror_start_stays_in_anti_phase():
    figures = behavioural.idle(behavioural.Loop(), start_p=0.5, start_m=0.5, high_m=True)
    assert figures["skew_deg"] == pytest.approx(180, abs=10)


def test_coupling_off_keeps_the_idle_frequency():
    on = behavioural.idle(behavioural.Loop())["frequency_khz"]
    off = behavioural.idle(behavioural.Loop(coupled=False))["frequency_khz"]
    assert off == pytest.approx(on, rel=0.03)


def test_second_order_integrator_removes_the_crossover_distortion():
    figures = behavioural.crossover()
    assert figures["first_order_thdn_pct"] > 0.2
    assert figures["second_order_thdn_pct"] < 0.1


def test_finite_gain_bandwidth_stretches_the_first_order_period():
    loop = behavioural.Loop(second_order=False, gbw=9e6, t_d=30e-9)
    omega = 2 * math.pi * loop.gbw
    tau = loop.r_f * loop.c_series
    noise_gain = 1 + loop.r_f / loop.r_i + 4
    period = 0.88 * tau * (1 + noise_gain / (omega * tau)) + 4 * (loop.t_d + 1 / omega)
    assert behavioural.idle(loop)["frequency_khz"] == pytest.approx(1e-3 / period, rel=0.005)


def test_thresholds_set_the_window():
    loop = behavioural.Loop(second_order=False, threshold=0.05 / 1.1)
    assert loop.window == pytest.approx(0.06)
    tau = loop.r_f * loop.c_series
    expected = 1 / (8 * 0.06 * tau + 4 * loop.t_d) / 1e3
    assert behavioural.idle(loop)["frequency_khz"] == pytest.approx(expected, rel=0.01)


@pytest.mark.parametrize("vdd", [1.6, 1.89])
def test_integrators_swing_about_half_the_control_rail(vdd):
    loop = behavioural.Loop(vdd=vdd)
    vc = behavioural.simulate(loop, 100e-6).vc[:, 50000:]
    assert np.mean(vc) == pytest.approx(vdd / 2, abs=0.02)
    assert np.max(vc) - np.min(vc) == pytest.approx(2 * 0.11 * loop.vbat, rel=0.15)


def test_first_order_margin_at_large_signal_is_the_window_and_one_delay_of_overshoot():
    loop = behavioural.Loop(second_order=False, coupled=False)
    slope = (1 + 0.85) * loop.vbat / 2 / loop.r_f / loop.c_series
    expected = loop.vdd / 2 - loop.headroom - loop.window * loop.vbat - slope * loop.t_d
    assert behavioural.overload(loop)["margin_mv"] == pytest.approx(1e3 * expected, abs=3)


@pytest.mark.parametrize("gbw", [math.inf, 9e6])
@pytest.mark.parametrize("vdd", [1.71, 1.8])
def test_op_amp_output_stops_at_the_rails(gbw, vdd):
    loop = behavioural.Loop(vdd=vdd, gbw=gbw)
    record = behavioural.simulate(loop, 60e-6, dc=1.2 * loop.vbat / 2)
    assert np.max(record.vc) <= vdd + 1e-6
    assert np.min(record.vc) >= -1e-6
    assert np.max(record.vc) == pytest.approx(vdd, abs=0.01)
    assert behavioural.margin(loop, record.vc) == pytest.approx(-loop.headroom, abs=0.01)


def test_lower_zero_keeps_the_integrator_linear_at_large_signal():
    railed = behavioural.overload(behavioural.Loop(vdd=1.71, loaded_feedback=True))
    linear = behavioural.overload(behavioural.Loop(vdd=1.71, loaded_feedback=True, r_z=40e3))
    assert railed["margin_mv"] == pytest.approx(-250, abs=5)
    assert linear["margin_mv"] > 100


def test_extra_loop_gain_of_the_t_network():
    assert behavioural.extra_gain_db(behavioural.Loop()) == pytest.approx(20.4, abs=0.1)
    assert behavioural.extra_gain_db(behavioural.Loop(r_z=40e3)) == pytest.approx(8.9, abs=0.1)
    assert behavioural.Loop(r_z=40e3).zero_hz == pytest.approx(26.2e3, rel=0.01)


def test_measurement_filter_is_three_decibels_down_at_its_corner():
    step = 1e-9
    time = np.arange(200000) * step
    for frequency, gain in ((10e3, 1.0), (100e3, 1 / math.sqrt(2)), (200e3, 1 / math.sqrt(257))):
        output = behavioural.filtered(np.sin(2 * np.pi * frequency * time), step)
        assert np.max(np.abs(output[100000:])) == pytest.approx(gain, rel=0.01)


def test_tone_figures_known_signal():
    step = 1e-8
    time = np.arange(25000) * step
    source = 0.632 * np.sin(2 * np.pi * 10e3 * time)
    output = 2 * source + 0.02 * 0.632 * np.sin(2 * np.pi * 50e3 * time)
    figures = behavioural.tone_figures(source, output, 10e3, step)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert figures["thd_pct"] == pytest.approx(1.0, rel=0.01)
    inverted = behavioural.tone_figures(source, -output, 10e3, step)
    assert inverted["gain_db"] < -60


def test_loaded_feedback_holds_the_gain():
    loaded = behavioural.tone(behavioural.Loop(loaded_feedback=True))
    ideal_feedback = behavioural.tone(behavioural.Loop())
    assert loaded["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.05)
    speaker = 8.0 + 2j * math.pi * 10e3 * 50e-6
    in_phase = (speaker / (speaker + 2 * 0.3)).real
    assert ideal_feedback["gain_db"] == pytest.approx(20 * math.log10(2 * in_phase), abs=0.05)


def edges(start, count, period=3e-6, offset=0.0):
    return start + offset + period * np.arange(count)


def test_locked_after_counts_from_the_release():
    rises_p = edges(10e-6, 40)
    late = np.where(rises_p < 10e-6 + 5 * 3e-6, 1e-6, 0.0)
    assert behavioural.locked_after(rises_p, rises_p + late, 10e-6) == pytest.approx(15e-6)
    early = np.where(rises_p < 10e-6 + 2 * 3e-6, -1e-6, 0.0)
    assert behavioural.locked_after(rises_p, rises_p + early, 10e-6) == pytest.approx(6e-6)
    assert behavioural.locked_after(rises_p, rises_p + 1e-6, 10e-6) is None


def test_locked_after_waits_for_the_idle_period():
    slow = edges(0.0, 4, period=6e-6)
    fast = edges(slow[-1] + 3e-6, 30)
    rises = np.concatenate((slow, fast))
    assert behavioural.locked_after(rises, rises, 0.0) == pytest.approx(slow[-1])


def test_clipping_leaves_a_symmetric_pair_in_anti_phase():
    loop = behavioural.circuit()
    record = behavioural.simulate(loop, 110e-6, dc=1.2 * loop.vbat / 2, dc_stop=50e-6)
    assert behavioural.margin(loop, record.vc[:, 40000:50000]) == pytest.approx(-0.25, abs=0.005)
    rises_p, rises_m = (rises[rises > 80e-6] for rises in record.rises)
    period = np.mean(np.diff(rises_p))
    offset = np.abs(rises_m[:, None] - rises_p[None, :]).min(axis=0)
    assert np.all(360 * offset / period == pytest.approx(180, abs=15))
    assert math.isnan(behavioural.recovery(loop, hold=50e-6)["recovery_us"])


def test_mismatch_lets_the_pair_leave_anti_phase():
    figures = behavioural.recovery(behavioural.circuit(mismatch=3e-3), hold=50e-6, after=100e-6)
    assert 5 < figures["recovery_us"] < 60
