import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import samtern  # noqa: E402


def sine(frequency, amplitude, time):
    return amplitude * np.sin(2 * np.pi * frequency * time)


def test_thdn_of_a_known_signal():
    step = 1e-6
    time = np.arange(2000) * step
    values = sine(1e3, 1.0, time) + sine(3e3, 1e-3, time) + sine(7e3, 5e-4, time) + 0.3
    assert samtern.thdn_percent(values, step, 1e3, 2) == pytest.approx(100 * math.hypot(1e-3, 5e-4), rel=1e-3)


def test_thdn_leaves_out_what_lies_outside_the_band():
    step = 1e-6
    time = np.arange(2000) * step
    values = sine(1e3, 1.0, time) + sine(30e3, 0.1, time) + sine(19e3, 2e-3, time)
    assert samtern.thdn_percent(values, step, 1e3, 2) == pytest.approx(0.2, rel=1e-3)


def test_thdn_needs_the_periods_and_the_tone():
    step = 1e-6
    time = np.arange(1000) * step
    with pytest.raises(ValueError):
        samtern.thdn_percent(sine(1e3, 1.0, time), step, 1e3, 2)
    with pytest.raises(ValueError):
        samtern.thdn_percent(np.zeros(2000), step, 1e3, 2)


def test_audio_band_removes_the_switching_residue_and_keeps_the_band():
    step = 1e-8
    time = np.arange(300000) * step
    tone = sine(1e3, 1.0, time) + sine(19e3, 1e-3, time)
    values, coarse = samtern.audio_band(tone + sine(330e3, 0.2, time), step)
    assert coarse == pytest.approx(5e-8)
    assert samtern.thdn_percent(values, coarse, 1e3, 2) == pytest.approx(0.1, rel=0.01)


def test_band_rms_of_a_tone_and_of_white_noise():
    step = 1e-6
    time = np.arange(100000) * step
    assert samtern.band_rms(sine(5e3, 0.2, time), step, 3e3, 6e3) == pytest.approx(0.2 / math.sqrt(2), rel=0.01)
    assert samtern.band_rms(sine(5e3, 0.2, time), step, 10e3, 15e3) < 1e-4
    sigma = 1e-3
    noise = sigma * np.random.default_rng(7).standard_normal(len(time))
    density = math.sqrt(2 * step) * sigma
    assert samtern.band_rms(noise, step, 1e3, 201e3) == pytest.approx(density * math.sqrt(200e3), rel=0.03)


def test_band_rms_needs_a_record_as_long_as_its_lowest_period():
    with pytest.raises(ValueError):
        samtern.band_rms(np.zeros(1000), 1e-6, 100.0, 20e3)


def test_snr_of_known_noise():
    assert samtern.snr_db(1e-5) == pytest.approx(100.0)
    assert samtern.snr_db(2e-5) == pytest.approx(100.0 - 20 * math.log10(2))
    assert samtern.snr_db(1e-5, full_scale=2.0) == pytest.approx(100.0 + 20 * math.log10(2))
    for bad in (0.0, -1e-5, math.nan):
        with pytest.raises(ValueError):
            samtern.snr_db(bad)


def test_noises_add_in_power():
    assert samtern.combined(3e-6, 4e-6) == pytest.approx(5e-6)
    assert samtern.combined(4e-6, 3e-6) == pytest.approx(5e-6)


def test_efficiency_arithmetic():
    assert samtern.efficiency_percent(0.1, 0.125) == pytest.approx(80.0)
    for output, supply in ((0.2, 0.1), (0.1, 0.0), (-0.1, 0.2), (0.1, math.nan)):
        with pytest.raises(ValueError):
            samtern.efficiency_percent(output, supply)


def parameters(**changes):
    figures = dict(vbat=3.6, vdd=1.8, temperature=27.0, r_unit=20e3, c_unit=9.5e-12, gbw=18e6, a_0=2e4,
                   c_input=4e-12, loop_ugf=9e6, output_low=0.05, output_high=1.75, window_high=0.1 / 1.1,
                   window_low=0.1 / 1.1, k=0.1, mixer_lag=80e-9, comparator_high=20e-9, comparator_low=15e-9,
                   driver_rise=7e-9, driver_fall=10e-9, dead_rise=5e-9, dead_fall=7e-9, side_charge=450e-12,
                   r_on_p=0.17, r_on_n=0.16, output_charge=70e-12, diode=0.74, vdd_current=0.65e-3,
                   vbat_current=10e-6, side_noise=20e-6)
    figures.update(changes)
    return samtern.Parameters(**figures)


def test_supply_power_counts_bridge_diodes_edges_and_both_rails_at_the_cell():
    chosen = parameters(side_charge=400e-12, vdd_current=0.5e-3, vbat_current=10e-6)
    record = samtern.Record(step=1e-8, speaker=np.zeros(10), bridge=np.zeros(10), rises=[], falls=[],
                            energy=np.array([1e-6, 0.8e-6, 2e-9, 100.0]), measured=10e-6)
    expected = (1e-6 + 2e-9 + 100 * 200e-12 * 3.6) / 10e-6 + 0.51e-3 * 3.6
    assert samtern.supply_power(chosen, record) == pytest.approx(expected)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_the_largest_in_either_order(order):
    runs = [{"audio_uv": 2.0, "seed": 1}, {"audio_uv": 5.0, "seed": 2}][::order]
    assert samtern.worst(runs, "audio_uv")["seed"] == 2
    with pytest.raises(ValueError):
        samtern.worst([], "audio_uv")


def test_tone_amplitude_puts_a_tenth_of_a_watt_into_eight_ohm_at_a_gain_of_two():
    assert samtern.tone_amplitude() == pytest.approx(math.sqrt(1.6) / 2)


def first_order(delay, step=1e-9):
    """A pair with no T network to speak of, an ideal op-amp, no mixer lowpass and no dead time."""
    chosen = parameters(c_units=8, gbw=1e12, a_0=1e9, loop_ugf=0.0, output_low=0.0, output_high=1.8, comparator_high=delay / 2,
                        comparator_low=delay / 2, driver_rise=delay / 2, driver_fall=delay / 2, dead_rise=0.0,
                        dead_fall=0.0, r_on_p=1e-3, r_on_n=1e-3, mixer_lag=0.0, c_input=0.0)
    circuit = samtern.build(chosen, step=step)
    return dataclasses.replace(circuit, r_z=np.full(2, 1e15))


@pytest.mark.parametrize("delay", [30e-9, 60e-9])
def test_first_order_idle_period_follows_the_locked_equation(delay):
    circuit = first_order(delay)
    tau = circuit.r_f[0] * circuit.c_1[0] / 2
    expected = 1 / (0.88 * tau + 4 * delay) / 1e3
    assert samtern.idle(circuit)["frequency_khz"] == pytest.approx(expected, rel=0.01)


def test_edges_land_between_steps():
    fine = samtern.idle(first_order(30e-9, step=0.25e-9))["frequency_khz"]
    coarse = samtern.idle(first_order(30e-9, step=2e-9))["frequency_khz"]
    assert coarse == pytest.approx(fine, rel=2e-3)


def test_locked_pair_is_in_phase_and_a_free_pair_keeps_its_start():
    locked = samtern.idle(first_order(30e-9))
    assert locked["skew_deg"] < 10
    free = samtern.idle(dataclasses.replace(first_order(30e-9), coupled=False))
    assert free["skew_deg"] > 90


def test_mixer_lowpass_settles_to_the_same_idle_frequency():
    circuit = first_order(30e-9)
    lagged = dataclasses.replace(circuit, parameters=dataclasses.replace(circuit.parameters, mixer_lag=60e-9))
    assert samtern.idle(lagged)["frequency_khz"] == pytest.approx(samtern.idle(circuit)["frequency_khz"], rel=0.03)


def test_injected_noise_reaches_the_speaker_at_the_estimate():
    chosen = parameters(c_units=8, gbw=20e6, loop_ugf=0.0, side_noise=200e-6)
    circuit = samtern.build(chosen)
    record = samtern.simulate(circuit, 2.06e-3, noise_seed=3, measure_from=60e-6)
    speaker = record.speaker[record.time >= 60e-6]
    density = math.sqrt(2) * chosen.side_noise / math.sqrt(samtern.BAND[1] - samtern.BAND[0])
    measured = samtern.band_rms(speaker, record.step, 2e3, 12e3)
    assert measured == pytest.approx(density * 100, rel=0.15)


def test_noise_source_is_seeded():
    circuit = samtern.build(parameters(side_noise=200e-6))
    first = samtern.simulate(circuit, 20e-6, noise_seed=5).speaker
    again = samtern.simulate(circuit, 20e-6, noise_seed=5).speaker
    other = samtern.simulate(circuit, 20e-6, noise_seed=6).speaker
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_mismatch_draws_are_fixed_by_seed_and_nominal_without_one():
    chosen = parameters(resistor_sigma=2e-3, high_offset_sigma=8e-3, low_offset_sigma=10e-3)
    nominal = samtern.build(chosen)
    assert nominal.r_f[0] == nominal.r_f[1] == 80e3
    assert nominal.high[0] == nominal.high[1]
    first, again = samtern.build(chosen, seed=4), samtern.build(chosen, seed=4)
    assert np.array_equal(first.r_f, again.r_f) and np.array_equal(first.high, again.high)
    assert first.r_f[0] != first.r_f[1] and first.low[0] != first.low[1]


def test_model_gain_bandwidth_meets_the_measured_loop_unity_gain():
    chosen = parameters(loop_ugf=9e6)
    gbw = samtern.model_gbw(chosen)
    beta = abs(samtern.feedback(chosen, "p", 9e6))
    assert 0.5 < beta < 1
    assert gbw * beta == pytest.approx(9e6)
    assert samtern.model_gbw(parameters(loop_ugf=0.0, gbw=12e6)) == 12e6
