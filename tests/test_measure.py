import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402


def square(time, frequency, delay=0.0, high=3.6, duty=0.5, edge=5e-9):
    phase = ((time - delay) * frequency) % 1.0
    share = edge * frequency
    rise = np.clip(phase / share, 0, 1)
    fall = np.clip((duty - phase) / share, 0, 1)
    return high * np.minimum(rise, fall)


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def idle_record(frequency=350e3, delay=20e-9, ripple=2e-3, battery=1.5e-3, control=0.6e-3, offset=0.0,
                other_frequency=None, high=3.6):
    time = np.linspace(0, 60e-6, 120001)
    outp = square(time, frequency, high=high)
    outm = square(time, other_frequency or frequency, delay, high=high) + offset
    return {
        "time": time,
        "v(outp)": outp,
        "v(outm)": outm,
        "i(lspeaker)": ripple * math.sqrt(2) * np.sin(2 * np.pi * frequency * time),
        "i(vbat_src)": -battery * np.ones_like(time),
        "i(vdd_src)": -control * np.ones_like(time),
    }


def test_crossings_count_each_edge_once_through_ringing():
    time = np.linspace(0, 20e-6, 200001)
    clean = square(time, 350e3, delay=0.3e-6)
    ringing = 0.5 * np.exp(-((time * 350e3) % 0.5) * 40) * np.sin(2 * np.pi * 50e6 * time)
    rises = measure.crossings(time, clean + ringing, 1.8, 0.72)
    falls = measure.crossings(time, clean + ringing, 1.8, 0.72, rising=False)
    assert len(rises) == 7
    assert rises[0] == pytest.approx(0.3e-6 + 2.5e-9, abs=0.5e-9)
    assert falls[0] == pytest.approx(0.3e-6 + 1 / 700e3 - 2.5e-9, abs=0.5e-9)


def test_idle_figures_known_signal():
    figures = measure.idle_figures(idle_record(), 3.6)
    assert figures["frequency_khz"] == pytest.approx(350, rel=1e-3)
    assert figures["skew_deg"] == pytest.approx(360 * 20e-9 * 350e3, rel=0.02)
    assert figures["skew_drift_deg"] == pytest.approx(0, abs=0.01)
    assert figures["ripple_ma"] == pytest.approx(2.0, rel=0.01)
    assert figures["battery_ma"] == pytest.approx(2.1, rel=1e-6)
    assert figures["vbat_pin_ma"] == pytest.approx(1.5, rel=1e-6)
    assert figures["vdd18_ma"] == pytest.approx(0.6, rel=1e-6)
    assert figures["offset_mv"] == pytest.approx(0, abs=30)


def test_idle_skew_sees_anti_phase_and_either_order():
    anti = measure.idle_figures(idle_record(delay=1 / 700e3), 3.6)
    assert anti["skew_deg"] == pytest.approx(180, abs=1)
    early = measure.idle_figures(idle_record(delay=-20e-9), 3.6)
    assert early["skew_deg"] == pytest.approx(360 * 20e-9 * 350e3, rel=0.02)


def edge_pair(rise=0.0, fall=0.0, count=12, period=1 / 350e3):
    """OUTP's and OUTM's (rising, falling) edges, OUTM's rises and falls later by the given times."""
    rises = 1e-6 + np.arange(count) * period
    falls = rises + period / 2
    return (rises, falls), (rises + rise, falls + fall), (rises[3], rises[9])


def test_skew_of_equal_edges_20_ns_apart():
    for delay in (20e-9, -20e-9):
        outp, outm, window = edge_pair(delay, delay)
        assert measure.skew_degrees(outp, outm, *window) == pytest.approx(2.52, rel=1e-6)


@pytest.mark.parametrize("rise, fall", [(10e-9, 40e-9), (-10e-9, -40e-9), (40e-9, 10e-9), (-40e-9, -10e-9)])
def test_skew_takes_the_larger_kind_of_edge(rise, fall):
    # OUTM late for positive delays and OUTP late for negative ones, the falling edge worse in the first two
    outp, outm, window = edge_pair(rise, fall)
    assert measure.skew_degrees(outp, outm, *window) == pytest.approx(360 * 40e-9 * 350e3, rel=1e-6)
    assert measure.skew_degrees(outm, outp, *window) == pytest.approx(360 * 40e-9 * 350e3, rel=1e-3)


@pytest.mark.parametrize("kind", [0, 1])
def test_an_extra_or_missing_edge_on_either_output_is_not_locked(kind):
    outp, outm, window = edge_pair(20e-9, 20e-9)
    extra = list(outm)
    extra[kind] = np.sort(np.append(outm[kind], outm[kind][5] + 0.3e-6))
    assert measure.skew_degrees(outp, tuple(extra), *window) == 180
    missing = list(outm)
    missing[kind] = np.delete(outm[kind], 5)
    assert measure.skew_degrees(outp, tuple(missing), *window) == 180
    assert measure.skew_degrees(tuple(missing), outp, *window) == 180
    other = list(outp)
    other[kind] = np.sort(np.append(outp[kind], outp[kind][6] + 0.3e-6))
    assert measure.skew_degrees(tuple(other), outm, *window) == 180


def test_idle_skew_sees_a_glitch_on_outm():
    record = idle_record()
    time = record["time"]
    # a 50 ns dropout of OUTM in its high half, 18.2 periods in and so within the last periods
    glitch = (time > 18.2 / 350e3) & (time < 18.2 / 350e3 + 50e-9)
    record["v(outm)"] = np.where(glitch, 0.0, record["v(outm)"])
    assert measure.idle_figures(record, 3.6)["skew_deg"] == 180


def test_idle_skew_reads_the_falling_edges():
    record = idle_record(delay=10e-9)
    record["v(outm)"] = square(record["time"], 350e3, 10e-9, duty=0.5 + 30e-9 * 350e3)
    assert measure.idle_figures(record, 3.6)["skew_deg"] == pytest.approx(360 * 40e-9 * 350e3, rel=0.02)


def test_skew_drift_of_a_faster_and_a_slower_other_side():
    # outp rises at k / 350 kHz and outm at 1 us + j / 352 kHz, so after the start-up edges outm's edges 1 to 19
    # lie in outp's whole periods and gain 18 (1 - 350 / 352) turns; with the rates swapped, edges 1 to 20 lose
    # 19 (352 / 350 - 1) turns
    faster = measure.idle_figures(idle_record(delay=1e-6, other_frequency=352e3), 3.6)
    assert faster["skew_drift_deg"] == pytest.approx(360 * 18 * (1 - 350 / 352), rel=0.002)
    slower = measure.idle_figures(idle_record(frequency=352e3, delay=1e-6, other_frequency=350e3), 3.6)
    assert slower["skew_drift_deg"] == pytest.approx(360 * 19 * (352 / 350 - 1), rel=0.002)
    assert 0 <= faster["skew_deg"] <= 180 and 0 <= slower["skew_deg"] <= 180


def test_skew_drift_counts_a_whole_slip():
    edges = np.arange(21) / 350e3
    others = 1e-6 + np.arange(25) / 380e3
    chosen = others[1:][others[1:] < edges[-1]]
    expected = 360 * ((chosen[-1] - chosen[0]) * 350e3 - (len(chosen) - 1))
    assert abs(expected) > 360
    assert measure.skew_drift_degrees(edges, others) == pytest.approx(abs(expected), rel=1e-9)


def test_skew_drift_leaves_out_the_start_up_edges():
    edges = np.concatenate(([0.0], 0.5e-6 + np.arange(20) / 350e3))
    others = np.concatenate(([0.0], 0.9e-6 + np.arange(20) / 350e3))
    assert measure.skew_drift_degrees(edges, others) == pytest.approx(0, abs=1e-6)


def test_skew_drift_of_a_short_record_fails():
    with pytest.raises(measure.BadRecord):
        measure.skew_drift_degrees(np.arange(3) / 350e3, 1e-6 + np.arange(3) / 350e3)
    short = idle_record()
    short = {name: values[:10001] for name, values in short.items()}
    with pytest.raises(measure.BadRecord):
        measure.idle_figures(short, 3.6)


def test_idle_offset_sign():
    figures = measure.idle_figures(idle_record(delay=0.0, offset=0.05), 3.6)
    assert figures["offset_mv"] == pytest.approx(-50, abs=1)


def test_tone_gain_and_distortion():
    time = np.linspace(0, 250e-6, 50001)
    source = 0.632 * np.sin(2 * np.pi * 10e3 * time)
    output = 2 * source + 0.02 * 0.632 * np.sin(3 * 2 * np.pi * 10e3 * time)
    record = {"time": time, "v(in_filtered)": source, "v(out_filtered)": output}
    figures = measure.tone_figures(record, 10e3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert figures["thd_pct"] == pytest.approx(1.0, rel=0.02)


def test_tone_gain_rejects_inverted_and_quadrature_output():
    time = np.linspace(0, 250e-6, 50001)
    source = np.sin(2 * np.pi * 10e3 * time)
    inverted = measure.tone_figures({"time": time, "v(in_filtered)": source, "v(out_filtered)": -2 * source}, 10e3)
    assert inverted["gain_db"] < -60
    quadrature = np.cos(2 * np.pi * 10e3 * time) * 2
    shifted = measure.tone_figures({"time": time, "v(in_filtered)": source, "v(out_filtered)": quadrature}, 10e3)
    assert shifted["gain_db"] < -40


def tone_bench(tmp_path, monkeypatch, capsys, stop, gains):
    # gains of (from, gain) over the record, the last period also carrying a 2 % third harmonic
    time = np.linspace(0, stop, int(round(stop / 5e-9)) + 1)
    source = 0.632 * np.sin(2 * np.pi * 10e3 * time)
    gain = np.ones_like(time)
    for start, value in gains:
        gain[time >= start] = value
    harmonic = np.where(time >= stop - 100e-6, 0.02 * 0.632 * np.sin(3 * 2 * np.pi * 10e3 * time), 0.0)
    write(tmp_path / "tone.txt", {"time": time, "v(in_filtered)": source, "v(out_filtered)": gain * source + harmonic})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VBAT", "3.6")
    measure.main(["measure.py", "tone"])
    lines = capsys.readouterr().out.split("\n")
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if line)}


def test_tone_bench_of_one_period_after_settling(tmp_path, monkeypatch, capsys):
    figures = tone_bench(tmp_path, monkeypatch, capsys, 125e-6, [(0, 0.5), (25e-6, 2.0)])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert figures["thd_pct"] == pytest.approx(1.0, rel=0.02)


def test_tone_bench_of_two_periods_takes_the_gain_from_both(tmp_path, monkeypatch, capsys):
    figures = tone_bench(tmp_path, monkeypatch, capsys, 220e-6, [(0, 0.5), (20e-6, 2.0), (120e-6, 1.0)])
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1.5), abs=0.01)
    assert figures["thd_pct"] == pytest.approx(2.0, rel=0.02)


def test_tone_bench_shorter_than_a_period_after_settling_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(measure.BadRecord):
        tone_bench(tmp_path, monkeypatch, capsys, 110e-6, [(0, 2.0)])


def test_thdn_counts_the_band_and_thd_only_harmonics():
    time = np.linspace(0, 1.2e-3, 240001)
    source = 0.632 * np.sin(2 * np.pi * 1e3 * time)
    spur = 0.001 * 0.632 * np.sin(2 * np.pi * 15e3 * time)
    harmonic = 0.002 * 0.632 * np.sin(2 * np.pi * 3e3 * time)
    above = 0.05 * 0.632 * np.sin(2 * np.pi * 40e3 * time)
    record = {"time": time, "v(in_filtered)": source, "v(out_filtered)": 2 * (source + spur + harmonic + above)}
    assert measure.thdn_percent(record, 1e3) == pytest.approx(100 * math.hypot(0.001, 0.002), rel=0.02)
    assert measure.tone_figures(record, 1e3, periods=1)["thd_pct"] == pytest.approx(0.2, rel=0.02)


def test_thdn_needs_a_whole_period():
    time = np.linspace(0, 0.8e-3, 1001)
    record = {"time": time, "v(in_filtered)": np.sin(2e3 * np.pi * time), "v(out_filtered)": np.sin(2e3 * np.pi * time)}
    with pytest.raises(measure.BadRecord):
        measure.thdn_percent(record, 1e3)


def make_testmode_record(count=45, frequency=350e3, start=10e-6):
    time = np.arange(0, 180e-6, 2e-9)
    tck = square(time, 1e6, high=1.8)
    test = np.where(time >= start, 1.8, 0.0)
    bits = [1] + [int(bit) for bit in f"{count:08b}"]
    tdo = np.zeros_like(time)
    first = start + 145e-6
    for index, bit in enumerate(bits):
        tdo[(time >= first + index * 1e-6) & (time < first + (index + 1) * 1e-6)] = 1.8 * bit
    return {"time": time, "v(tck)": tck, "v(test)": test, "v(tdo)": tdo, "v(outp)": square(time, frequency, 0.2e-6)}


def test_testmode_decodes_and_compares_with_the_output():
    figures = measure.testmode_figures(make_testmode_record(), 3.6)
    assert figures["count"] == 45
    assert figures["expected_count"] == pytest.approx(350e3 * 128e-6, abs=0.02)
    assert figures["count_error"] == pytest.approx(0.2, abs=0.02)


def test_testmode_error_sees_a_doubled_count():
    figures = measure.testmode_figures(make_testmode_record(count=90), 3.6)
    assert figures["count_error"] == pytest.approx(45.2, abs=0.05)


def test_testmode_without_a_frame_fails():
    record = make_testmode_record()
    record["v(tdo)"] = np.zeros_like(record["time"])
    with pytest.raises(measure.BadRecord):
        measure.testmode_figures(record, 3.6)


def startup_record(lock_at=30e-6, settle_at=12e-6, surge=5e-3):
    time = np.arange(0, 70e-6, 2e-9)
    ramp = np.clip((time - 2e-6) / (settle_at - 2e-6), 0, 1)
    outp = np.where(time > lock_at, square(time, 350e3, lock_at), 0.0)
    outm = np.where(time > lock_at + 0.5e-6, square(time, 350e3, lock_at), 0.0)
    load = np.where(time < lock_at, surge * np.sin(2 * np.pi * time / 10e-6), 0.0)
    return {"time": time, "v(vbat_s)": 3.6 * ramp, "v(vdd_s)": 1.8 * ramp, "v(bias_on)": ramp,
            "v(outp)": outp, "v(outm)": outm, "i(lspeaker)": load}


def test_startup_time_and_load_current():
    figures = measure.startup_figures(startup_record(), 3.6)
    # outm starts half a microsecond late, so the pair is in phase from the second period
    assert figures["time_us"] == pytest.approx(30 + 1e6 / 350e3 - 11.9, abs=0.05)
    assert figures["load_ma"] == pytest.approx(5, rel=0.01)


def test_startup_waits_for_the_falling_edges():
    record = startup_record()
    time = record["time"]
    late = np.where(time < 30e-6 + 1 / 350e3, 0.5e-6 * 350e3, 0.0)
    record["v(outm)"] = np.where(time > 30e-6, square(time, 350e3, 30e-6, duty=0.5 + late), 0.0)
    figures = measure.startup_figures(record, 3.6)
    assert figures["time_us"] == pytest.approx(30 + 1e6 / 350e3 - 11.9, abs=0.05)


def test_startup_that_never_locks_fails():
    record = startup_record()
    record["v(outm)"] = np.zeros_like(record["time"])
    with pytest.raises(measure.BadRecord):
        measure.startup_figures(record, 3.6)


def test_shift_percent_takes_the_worst_in_either_order():
    assert measure.shift_percent([300, 360, 330], 330) == pytest.approx(30 / 330 * 100)
    assert measure.shift_percent([360, 300, 330], 330) == pytest.approx(30 / 330 * 100)
    assert measure.shift_percent([320, 350, 330], 330) == pytest.approx(20 / 330 * 100)


def test_shift_percent_fails_on_a_frequency_that_is_not_finite():
    # max() over [332, 330, nan] gives 332, a shift of 0.6 %
    for frequencies in ([332, 330, math.nan], [math.nan, 330, 332], [332, 330, math.inf]):
        with pytest.raises(measure.BadRecord):
            measure.shift_percent(frequencies, 330)
    with pytest.raises(measure.BadRecord):
        measure.shift_percent([332, 330], math.nan)


def test_report_prints_nothing_when_a_figure_is_not_finite(capsys):
    for bad in (math.nan, math.inf, -math.inf):
        with pytest.raises(measure.BadRecord, match="skew_deg"):
            measure.report({"frequency_khz": 350.0, "skew_deg": bad})
    assert capsys.readouterr().out == ""
    measure.report({"frequency_khz": 350.0})
    assert capsys.readouterr().out == "frequency_khz = 350\n"


def write_battery(folder, dead=None):
    for level in (2.7, 3.6, 4.8):
        record = {name: values[::10] for name, values in idle_record(high=level).items()}
        if level == dead:
            record["v(outp)"] = np.zeros_like(record["time"])
            record["v(outm)"] = np.zeros_like(record["time"])
        write(folder / f"battery_{level}.txt", record)


def run_bench(monkeypatch, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VBAT", "3.6")
    measure.main(["measure.py", bench])


def test_battery_bench_prints_the_shift(tmp_path, monkeypatch, capsys):
    write_battery(tmp_path)
    run_bench(monkeypatch, tmp_path, "battery")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"frequency_2v7_khz", "frequency_3v6_khz", "frequency_4v8_khz", "frequency_shift_pct"}
    assert float(printed["frequency_4v8_khz"]) == pytest.approx(350, rel=1e-3)
    assert float(printed["frequency_shift_pct"]) == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("dead", [2.7, 4.8])
def test_battery_bench_fails_when_one_level_never_switches(tmp_path, monkeypatch, capsys, dead):
    write_battery(tmp_path, dead)
    with pytest.raises(measure.BadRecord, match=f"battery_{dead}.txt"):
        run_bench(monkeypatch, tmp_path, "battery")
    assert capsys.readouterr().out == ""


def test_idle_bench_fails_on_a_missing_garbled_or_silent_record(tmp_path, monkeypatch):
    with pytest.raises(measure.BadRecord, match="idle.txt is missing"):
        run_bench(monkeypatch, tmp_path, "idle")
    (tmp_path / "idle.txt").write_text("time v(outp)\n0 1\n1 nan\n")
    with pytest.raises(measure.BadRecord, match="idle.txt"):
        run_bench(monkeypatch, tmp_path, "idle")
    record = {name: values[::10] for name, values in idle_record().items()}
    record["v(outp)"] = np.full_like(record["time"], 3.6)
    write(tmp_path / "idle.txt", record)
    with pytest.raises(measure.BadRecord, match="idle.txt"):
        run_bench(monkeypatch, tmp_path, "idle")


def test_script_exits_non_zero_with_the_reason(tmp_path):
    write_battery(tmp_path, 4.8)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VBAT="3.6")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "battery"], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "battery_4.8.txt" in result.stderr


def test_average_on_uneven_steps():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    value = np.array([0.0, 1.0, 1.0, 1.0])
    assert measure.average(time, value, 0.0, 4.0) == pytest.approx(3.5 / 4)


def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(measure.BadRecord):
        measure.load(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(outp)\n0 1\n1 x\n")
    with pytest.raises(measure.BadRecord):
        measure.load(bad)
    headless = tmp_path / "headless.txt"
    headless.write_text("\n".join("0 1" for _ in range(20)))
    with pytest.raises(measure.BadRecord):
        measure.load(headless)


def test_load_reads_a_written_record(tmp_path):
    record = idle_record()
    path = tmp_path / "idle.txt"
    write(path, {name: record[name][::100] for name in record})
    read = measure.load(path)
    assert set(read) == set(record)
    assert read["v(outp)"][10] == pytest.approx(record["v(outp)"][1000])


def test_a_dead_output_gives_no_figure():
    for name in ("v(outp)", "v(outm)"):
        record = idle_record()
        record[name] = np.zeros_like(record["time"])
        with pytest.raises(measure.BadRecord):
            measure.idle_figures(record, 3.6)


def test_idle_battery_current_needs_both_supplies():
    record = idle_record()
    del record["i(vdd_src)"]
    with pytest.raises(KeyError):
        measure.idle_figures(record, 3.6)


def noise_record(tones, duration=400e-6, step=5e-9):
    time = np.arange(0, duration, step)
    current = sum(amplitude * np.sin(2 * np.pi * frequency * time) for frequency, amplitude in tones)
    return {"time": time, "i(lspeaker)": current}


def test_idle_noise_takes_a_tone_in_the_band_at_its_rms():
    figures = measure.idlenoise_figures(noise_record([(12.5e3, 1e-6)]))
    assert figures["noise_uv"] == pytest.approx(8 * 1e-6 / math.sqrt(2) * 1e6, rel=0.03)
    assert figures["noise_10k_nv"] > 10 * figures["noise_3k_nv"]


def test_idle_noise_leaves_the_switching_ripple_and_the_offset_out():
    inside = measure.idlenoise_figures(noise_record([(7e3, 1e-7)]))["noise_uv"]
    record = noise_record([(7e3, 1e-7), (350e3, 1e-3)])
    record["i(lspeaker)"] = record["i(lspeaker)"] + 1e-3
    assert measure.idlenoise_figures(record)["noise_uv"] == pytest.approx(inside, rel=0.1)


def test_idle_noise_bands_keep_their_order():
    low = measure.idlenoise_figures(noise_record([(4e3, 2e-6), (17e3, 1e-6)]))
    assert low["noise_3k_nv"] > low["noise_15k_nv"] > 0
    high = measure.idlenoise_figures(noise_record([(4e3, 1e-6), (17e3, 2e-6)]))
    assert high["noise_15k_nv"] > high["noise_3k_nv"]


def test_idle_noise_needs_a_long_record():
    with pytest.raises(measure.BadRecord):
        measure.idlenoise_figures(noise_record([(10e3, 1e-6)], duration=100e-6))


def test_idle_noise_of_a_record_that_is_not_finite_fails():
    record = noise_record([(10e3, 1e-6)])
    record["i(lspeaker)"][-1000] = math.nan
    with pytest.raises(measure.BadRecord):
        measure.idlenoise_figures(record)


def triangle(time, frequency, low, high):
    phase = (time * frequency) % 1.0
    return low + (high - low) * (1 - 2 * np.abs(phase - 0.5))


def overload_record(vcp=(0.40, 1.30), vcm=(0.50, 1.20), frequency=62e3):
    time = np.arange(0, 100e-6, 5e-9)
    return {"time": time, "v(outp)": square(time, frequency, duty=0.1), "v(outm)": square(time, frequency, duty=0.9),
            "v(xdut.xcore.vcp)": triangle(time, frequency, *vcp), "v(xdut.xcore.vcm)": triangle(time, frequency, *vcm)}


def test_overload_margin_and_frequency_known_signal():
    figures = measure.overload_figures(overload_record(), 3.6, 1.8)
    assert figures["margin_mv"] == pytest.approx(150, abs=0.5)
    assert figures["frequency_khz"] == pytest.approx(62, rel=1e-3)


def test_overload_margin_takes_the_worst_side_and_rail_in_either_order():
    high_p = measure.overload_figures(overload_record(vcp=(0.50, 1.50)), 3.6, 1.8)
    high_m = measure.overload_figures(overload_record(vcm=(0.50, 1.50)), 3.6, 1.8)
    low_p = measure.overload_figures(overload_record(vcp=(0.30, 1.20)), 3.6, 1.8)
    low_m = measure.overload_figures(overload_record(vcm=(0.30, 1.20)), 3.6, 1.8)
    assert high_p["margin_mv"] == pytest.approx(50, abs=0.5)
    assert high_m["margin_mv"] == pytest.approx(50, abs=0.5)
    assert low_p["margin_mv"] == pytest.approx(50, abs=0.5)
    assert low_m["margin_mv"] == pytest.approx(50, abs=0.5)


def test_overload_margin_is_negative_outside_the_range_and_follows_the_rail():
    railed = measure.overload_figures(overload_record(vcp=(0.40, 1.80)), 3.6, 1.8)
    assert railed["margin_mv"] == pytest.approx(-250, abs=0.5)
    grounded = measure.overload_figures(overload_record(vcm=(0.0, 1.20)), 3.6, 1.8)
    assert grounded["margin_mv"] == pytest.approx(-250, abs=0.5)
    low_rail = measure.overload_figures(overload_record(vcp=(0.40, 1.40)), 3.6, 1.71)
    assert low_rail["margin_mv"] == pytest.approx(60, abs=0.5)


def test_overload_without_switching_or_a_node_fails():
    record = overload_record()
    record["v(outp)"] = np.full_like(record["time"], 3.6)
    with pytest.raises(measure.BadRecord):
        measure.overload_figures(record, 3.6, 1.8)
    record = overload_record()
    del record["v(xdut.xcore.vcm)"]
    with pytest.raises(measure.BadRecord):
        measure.overload_figures(record, 3.6, 1.8)


def recovery_record(release=100e-6, locked_periods=4, frequency=335e3, offset=0.6e-6, falls_only=False):
    # outm runs 0.6 us late until a quarter period before the rise that locks
    lock_at = release + (locked_periods - 0.25) / frequency
    time = np.arange(0, 160e-6, 5e-9)
    level = np.where((time > 5e-6) & (time < release), 1.08, 0.0)
    outp = np.where(time < release, 3.6, square(time, frequency, release))
    late = np.where(time < lock_at, offset, 0.0)
    if falls_only:
        outm = np.where(time < release, 0.0, square(time, frequency, release, duty=0.5 + late * frequency))
    else:
        outm = np.where(time < release, 0.0, square(time - late, frequency, release))
    return {"time": time, "v(inp_s)": 0.9 + level, "v(inn_s)": 0.9 - level, "v(outp)": outp, "v(outm)": outm}


def test_recovery_counts_from_the_input_release_to_the_first_locked_period():
    figures = measure.recovery_figures(recovery_record(), 3.6)
    assert figures["recovery_us"] == pytest.approx(4e6 / 335e3, abs=0.05)
    assert figures["frequency_khz"] == pytest.approx(335, rel=1e-3)


def test_recovery_sees_a_later_lock_and_a_pair_left_out_of_phase():
    early = measure.recovery_figures(recovery_record(locked_periods=2), 3.6)["recovery_us"]
    late = measure.recovery_figures(recovery_record(locked_periods=9), 3.6)["recovery_us"]
    assert late - early == pytest.approx(7e6 / 335e3, abs=0.05)
    never = recovery_record(locked_periods=40)
    with pytest.raises(measure.BadRecord):
        measure.recovery_figures(never, 3.6)


def test_recovery_waits_for_the_falling_edges():
    figures = measure.recovery_figures(recovery_record(falls_only=True), 3.6)
    assert figures["recovery_us"] == pytest.approx(4e6 / 335e3, abs=0.05)


def test_recovery_without_a_release_or_an_output_fails():
    record = recovery_record()
    record["v(inp_s)"] = np.full_like(record["time"], 0.9)
    record["v(inn_s)"] = np.full_like(record["time"], 0.9)
    with pytest.raises(measure.BadRecord):
        measure.recovery_figures(record, 3.6)
    record = recovery_record()
    del record["v(outm)"]
    with pytest.raises(measure.BadRecord):
        measure.recovery_figures(record, 3.6)


def test_recovery_waits_for_the_idle_frequency():
    record = recovery_record(locked_periods=0)
    time = record["time"]
    slow = (time >= 100e-6) & (time < 112e-6)
    for name in ("v(outp)", "v(outm)"):
        record[name] = np.where(slow, square(time, 125e3, 100e-6), record[name])
        record[name] = np.where(time >= 112e-6, square(time, 335e3, 112e-6), record[name])
    figures = measure.recovery_figures(record, 3.6)
    assert figures["recovery_us"] == pytest.approx(12, abs=0.05)
