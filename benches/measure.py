#!/usr/bin/env python3
"""Figures of the whole-circuit benches, read from the waveforms that each deck writes with wrdata.

Run as a bench's post script: python3 benches/measure.py BENCH, in the project's root, with
SIGNOFF_DIR naming the run folder. Each figure is printed as 'name = number'. A missing,
empty or garbled waveform file, or a figure that is not finite, raises an error and a non-zero exit.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

WINDOW_TICKS = 128
TICK = 1e-6
HEADROOM = 0.25


class BadRecord(Exception):
    pass


def finite(figures):
    """The figures, once every one of them is a finite number."""
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise BadRecord(f"{', '.join(bad)} not finite")
    return figures


def load(path):
    """{column name: vector} of a file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BadRecord(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2 or names[0] != "time":
        raise BadRecord(f"{path} has no header of vector names")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BadRecord(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != len(names):
        raise BadRecord(f"{path} holds no usable table")
    if not np.all(np.isfinite(data)):
        raise BadRecord(f"{path} holds values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BadRecord(f"{path}: time runs backwards")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, hysteresis, rising=True):
    """Times at which value passes level, counted once per excursion beyond level +- hysteresis."""
    sign = 1.0 if rising else -1.0
    signal = sign * (np.asarray(value) - level)
    found, armed, last_cross = [], signal[0] < -hysteresis, None
    for index in range(1, len(signal)):
        before, after = signal[index - 1], signal[index]
        if before < 0 <= after:
            share = -before / (after - before) if after != before else 0.0
            last_cross = time[index - 1] + share * (time[index] - time[index - 1])
        if after < -hysteresis:
            armed = True
        elif armed and after > hysteresis and last_cross is not None:
            found.append(last_cross)
            armed = False
    return np.array(found)


def average(time, value, start, stop):
    """Time average of value over [start, stop], by the trapezoid rule on the simulator's own steps."""
    if not stop > start:
        raise BadRecord("an averaging window is empty")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def ac_rms(time, value, start, stop):
    mean = average(time, value, start, stop)
    return math.sqrt(max(average(time, (np.asarray(value) - mean) ** 2, start, stop), 0.0))


def last_periods(edges, count):
    """(start, stop) spanning the last count whole periods."""
    if len(edges) < count + 1:
        raise BadRecord(f"the output rises only {len(edges)} times, fewer than the {count + 1} needed")
    return edges[-count - 1], edges[-1]


def output_edges(time, value, vbat):
    """(rising, falling) edge times of a bridge output."""
    hysteresis = 0.2 * vbat
    return (crossings(time, value, vbat / 2, hysteresis),
            crossings(time, value, vbat / 2, hysteresis, rising=False))


def skew_degrees(outp, outm, start, stop):
    """Largest distance between paired OUTP and OUTM edges of one kind, in degrees of the local period.

    outp and outm are (rising, falling) edge times. OUTP's edges of each kind in [start, stop) are paired in
    order with OUTM's edges of that kind within half a period of them. When the counts differ, the pair is not
    locked and the figure is 180 degrees.
    """
    worst = 0.0
    for edges, others in zip(outp, outm):
        chosen = edges[(edges >= start) & (edges < stop)]
        if len(chosen) < 2:
            raise BadRecord("too few edges to compare")
        period = (chosen[-1] - chosen[0]) / (len(chosen) - 1)
        nearby = others[(others >= chosen[0] - period / 2) & (others < chosen[-1] + period / 2)]
        if len(nearby) != len(chosen):
            return 180.0
        worst = max(worst, 360.0 * float(np.max(np.abs(nearby - chosen))) / period)
    return min(worst, 180.0)


def skew_drift_degrees(edges, others):
    """Change of the phase of others against edges over the record, in degrees, as a magnitude.

    The first edge of each list is the start-up's and is left out. The phase counts whole turns, so a slip
    of one period adds 360 degrees.
    """
    edges, others = np.asarray(edges)[1:], np.asarray(others)[1:]
    if len(edges) < 3:
        raise BadRecord(f"only {len(edges)} edges after the start-up, too few for a skew drift")
    others = others[(others >= edges[0]) & (others < edges[-1])]
    if len(others) < 2:
        raise BadRecord(f"the other output rises {len(others)} times after the start-up, too few for a skew drift")
    index = np.searchsorted(edges, others, side="right") - 1
    turns = index + (others - edges[index]) / (edges[index + 1] - edges[index]) - np.arange(len(others))
    return 360.0 * abs(turns[-1] - turns[0])


def idle_figures(record, vbat, periods=6):
    outp, outm = record["v(outp)"], record["v(outm)"]
    time = record["time"]
    edges_p = output_edges(time, outp, vbat)
    edges_m = output_edges(time, outm, vbat)
    start, stop = last_periods(edges_p[0], periods)

    # the control rail is made from the cell, so its current counts against the battery too
    vbat_pin = -average(time, record["i(vbat_src)"], start, stop) * 1e3
    vdd18 = -average(time, record["i(vdd_src)"], start, stop) * 1e3
    return finite({
        "frequency_khz": periods / (stop - start) / 1e3,
        "skew_deg": skew_degrees(edges_p, edges_m, start, stop),
        "skew_drift_deg": skew_drift_degrees(edges_p[0], edges_m[0]),
        "battery_ma": vbat_pin + vdd18,
        "vbat_pin_ma": vbat_pin,
        "vdd18_ma": vdd18,
        "ripple_ma": ac_rms(time, record["i(lspeaker)"], start, stop) * 1e3,
        "offset_mv": average(time, outp - outm, start, stop) * 1e3,
    })


NOISE_BANDS = ((3e3, 6e3), (6e3, 10e3), (10e3, 15e3), (15e3, 20e3))


def band_noise(time, value, start, bands=NOISE_BANDS, step=5e-9):
    """RMS of value over each frequency band, from a Hann-windowed spectrum of the record after start."""
    if time[-1] - start < 1 / bands[0][0]:
        raise BadRecord("the record is too short for the lowest band")
    grid = np.arange(start, time[-1], step)
    window = np.hanning(len(grid))
    spectrum = np.fft.rfft(np.interp(grid, time, value) * window)
    bins = np.fft.rfftfreq(len(grid), step)
    density = 2 * np.abs(spectrum) ** 2 * step / np.sum(window ** 2)
    return [math.sqrt(np.sum(density[(bins >= low) & (bins < high)]) * bins[1]) for low, high in bands]


def idlenoise_figures(record, settle=60e-6, load=8.0):
    """Speaker voltage noise (current times the load resistance) over the audio band that the record resolves."""
    bands = band_noise(record["time"], record["i(lspeaker)"] * load, settle)
    figures = {"noise_uv": math.sqrt(sum(value ** 2 for value in bands)) * 1e6}
    for (low, high), value in zip(NOISE_BANDS, bands):
        figures[f"noise_{low / 1e3:.0f}k_nv"] = value / math.sqrt(high - low) * 1e9
    return finite(figures)


def column(record, name):
    if name not in record:
        raise BadRecord(f"the record has no {name}")
    return record[name]


def overload_figures(record, vbat, vdd, periods=3, headroom=HEADROOM):
    """Least margin of either integrator output to the op-amp's linear range over the last periods, and the frequency."""
    time = record["time"]
    rises = crossings(time, column(record, "v(outp)"), vbat / 2, 0.2 * vbat)
    start, stop = last_periods(rises, periods)
    inside = (time >= start) & (time <= stop)
    margin = math.inf
    for name in ("v(xdut.xcore.vcp)", "v(xdut.xcore.vcm)"):
        vc = column(record, name)[inside]
        margin = min(margin, float(np.min(vc)) - headroom, vdd - headroom - float(np.max(vc)))
    return finite({"margin_mv": margin * 1e3, "frequency_khz": periods / (stop - start) / 1e3})


def release_time(time, differential):
    """End of the last excursion of the input beyond half its largest value."""
    level = 0.5 * float(np.max(np.abs(differential)))
    if level <= 0:
        raise BadRecord("the input never leaves idle")
    beyond = np.flatnonzero(np.abs(differential) > level)
    if beyond[-1] + 1 >= len(time):
        raise BadRecord("the input never returns to idle")
    return float(time[beyond[-1] + 1])


def recovery_figures(record, vbat, periods=3, limit_deg=10.0, tolerance=0.05, reference=10):
    """Time from the input's return to idle until both outputs switch in phase at the idle frequency again.

    The idle period is that of the record's last periods, which must themselves be in phase, and
    each of the first periods counted must lie within the tolerance of it.
    """
    time = record["time"]
    released = release_time(time, column(record, "v(inp_s)") - column(record, "v(inn_s)"))
    edges_p = output_edges(time, column(record, "v(outp)"), vbat)
    edges_m = output_edges(time, column(record, "v(outm)"), vbat)
    rises_p = edges_p[0][edges_p[0] >= released]
    start, stop = last_periods(rises_p, reference)
    idle_period = (stop - start) / reference

    def settled(span):
        steady = np.all(np.abs(np.diff(span) / idle_period - 1) <= tolerance)
        return steady and skew_degrees(edges_p, edges_m, span[0], span[-1] + 1e-12) <= limit_deg

    if not settled(rises_p[-reference - 1:]):
        raise BadRecord("the last periods of the record are not in phase at a steady frequency")
    for index in range(len(rises_p) - periods):
        if settled(rises_p[index: index + periods + 1]):
            return finite({"recovery_us": (rises_p[index] - released) * 1e6, "frequency_khz": 1e-3 / idle_period})
    raise BadRecord("the outputs never switch in phase at the idle frequency after the release")


def tone_figures(record, frequency, periods=2, harmonics=10):
    """Gain from the output's component in phase with the input over the last periods, and THD of the last one."""
    time = record["time"]
    stop = time[-1]
    start = stop - periods / frequency
    if start < time[0]:
        raise BadRecord("the record is shorter than the periods asked for")
    points = 512 * periods
    grid = start + np.arange(points) * (stop - start) / points
    source = np.interp(grid, time, record["v(in_filtered)"])
    output = np.interp(grid, time, record["v(out_filtered)"])
    source_bins, output_bins = np.fft.rfft(source), np.fft.rfft(output)
    fundamental = periods
    reference = source_bins[fundamental]
    if abs(reference) == 0:
        raise BadRecord("the input has no component at the tone")
    in_phase = np.real(output_bins[fundamental] * np.conj(reference)) / abs(reference) ** 2
    last = np.fft.rfft(output[-512:])
    distortion = math.sqrt(sum(abs(last[k]) ** 2 for k in range(2, harmonics + 1))) / abs(last[1])
    return finite({"gain_db": 20 * math.log10(max(in_phase, 1e-5)), "thd_pct": 100 * distortion})


def held_tone_figures(record, frequency=10e3, settle=20e-6):
    """Tone figures over the whole periods, one or two, that the record holds after its settling."""
    held = (record["time"][-1] - record["time"][0] - settle) * frequency
    periods = min(2, math.floor(held + 1e-6))
    if periods < 1:
        raise BadRecord("the tone record holds no whole period after its settling")
    return tone_figures(record, frequency, periods=periods)


def last_period_bins(record, frequency, points=4096):
    """Spectrum of the filtered output over the last whole period, bin k at k times the tone."""
    time = record["time"]
    stop = time[-1]
    start = stop - 1 / frequency
    if start < time[0]:
        raise BadRecord("the record is shorter than one period of the tone")
    grid = start + np.arange(points) * (stop - start) / points
    return np.fft.rfft(np.interp(grid, time, record["v(out_filtered)"]))


def thdn_percent(record, frequency, band=20e3, points=4096):
    """THD+N of the last period: every bin from the second harmonic up to the band, against the fundamental."""
    bins = last_period_bins(record, frequency, points)
    if abs(bins[1]) == 0:
        raise BadRecord("the output has no component at the tone")
    last = int(band / frequency)
    return 100 * math.sqrt(float(np.sum(np.abs(bins[2:last + 1]) ** 2))) / abs(bins[1])


def thd1k_figures(record):
    # 4096 points a period, so the switching residue cannot alias into the audio band
    return finite({"gain_db": tone_figures(record, 1e3, periods=1)["gain_db"],
                   "thd_pct": thdn_percent(record, 1e3, band=10e3), "thdn_pct": thdn_percent(record, 1e3)})


def decode_frame(time, tck, tdo, after, bits=8):
    """The count that follows the start bit on tdo, sampled at tck's falling edges after a given time."""
    samples = crossings(time, tck, 0.9, 0.3, rising=False)
    samples = samples[samples > after]
    levels = np.interp(samples, time, tdo) > 0.9
    starts = np.flatnonzero(levels)
    if len(starts) == 0 or starts[0] + bits >= len(levels):
        raise BadRecord("no framed count on tdo")
    word = levels[starts[0] + 1: starts[0] + 1 + bits]
    return int("".join("1" if bit else "0" for bit in word), 2)


def testmode_figures(record, vbat):
    time = record["time"]
    opened = crossings(time, record["v(test)"], 0.9, 0.3)
    if len(opened) == 0:
        raise BadRecord("test never rose")
    count = decode_frame(time, record["v(tck)"], record["v(tdo)"], opened[0])
    rises = crossings(time, record["v(outp)"], vbat / 2, 0.2 * vbat)
    window = rises[(rises >= opened[0]) & (rises <= opened[0] + (WINDOW_TICKS + 1) * TICK)]
    if len(window) < 3:
        raise BadRecord("the output did not switch during the count window")
    frequency = (len(window) - 1) / (window[-1] - window[0])
    expected = frequency * WINDOW_TICKS * TICK
    return finite({"count": count, "expected_count": expected, "count_error": abs(count - expected),
                   "frequency_khz": frequency / 1e3})


def settled_time(time, value, share=0.99):
    """First time at which value reaches share of its final level and stays there."""
    final = value[-1]
    if final <= 0:
        raise BadRecord("a supply ends at zero")
    below = np.flatnonzero(value < share * final)
    if len(below) == 0:
        return float(time[0])
    if below[-1] + 1 >= len(time):
        raise BadRecord("a supply never settles")
    return float(time[below[-1] + 1])


def startup_figures(record, vbat, supplies=("v(vbat_s)", "v(vdd_s)", "v(bias_on)"), periods=3, limit_deg=10.0):
    """Time from the last supply settled until both outputs switch in phase, and the load current before that."""
    time = record["time"]
    settled = max(settled_time(time, column(record, name)) for name in supplies)
    edges_p = output_edges(time, column(record, "v(outp)"), vbat)
    edges_m = output_edges(time, column(record, "v(outm)"), vbat)
    edges = np.sort(np.concatenate(edges_p + edges_m))
    first_edge = edges[0] if len(edges) else time[-1]
    before = time <= first_edge
    load = float(np.max(np.abs(column(record, "i(lspeaker)")[before]))) * 1e3
    rises_p = edges_p[0]
    for index in range(len(rises_p) - periods):
        span = rises_p[index: index + periods + 1]
        if span[-1] < settled:
            continue
        if skew_degrees(edges_p, edges_m, span[0], span[-1] + 1e-12) <= limit_deg:
            return finite({"time_us": max((span[0] - settled) * 1e6, 0.0), "load_ma": load})
    raise BadRecord("the outputs never switch in phase after the supplies settle")


def shift_percent(frequencies, nominal):
    frequencies = list(frequencies)
    # max() keeps a NaN only when it comes first, so every value is checked before the worst is taken
    if not all(math.isfinite(value) for value in frequencies + [nominal]):
        raise BadRecord("a frequency of the battery sweep is not finite")
    if nominal <= 0:
        raise BadRecord("the nominal frequency is not positive")
    return max(abs(value - nominal) for value in frequencies) / nominal * 100


def report(figures):
    finite(figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def figures_of(path, function, *arguments):
    """function(record, *arguments) of the record in path; a failure names the file."""
    try:
        return function(load(path), *arguments)
    except BadRecord as error:
        raise BadRecord(f"{Path(path).name}: {error}") from None


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: measure.py idle|idlenoise|battery|tone|thd1k|testmode|startup|overload|recovery")
    folder = Path(os.environ["SIGNOFF_DIR"])
    vbat = float(os.environ["SIGNOFF_VBAT"])
    bench = argv[1]
    if bench == "idle":
        report(figures_of(folder / "idle.txt", idle_figures, vbat))
    elif bench == "idlenoise":
        report(figures_of(folder / "idlenoise.txt", idlenoise_figures))
    elif bench == "battery":
        frequencies = {level: figures_of(folder / f"battery_{level}.txt", idle_figures, level)["frequency_khz"]
                       for level in (2.7, 3.6, 4.8)}
        figures = {f"frequency_{str(level).replace('.', 'v')}_khz": value for level, value in frequencies.items()}
        figures["frequency_shift_pct"] = shift_percent(frequencies.values(), frequencies[3.6])
        report(figures)
    elif bench == "tone":
        report(figures_of(folder / "tone.txt", held_tone_figures))
    elif bench == "thd1k":
        report(figures_of(folder / "thd1k.txt", thd1k_figures))
    elif bench == "testmode":
        report(figures_of(folder / "testmode.txt", testmode_figures, vbat))
    elif bench == "startup":
        report(figures_of(folder / "startup.txt", startup_figures, vbat))
    elif bench == "overload":
        report(figures_of(folder / "overload.txt", overload_figures, vbat, float(os.environ["SIGNOFF_VDD"])))
    elif bench == "recovery":
        report(figures_of(folder / "recovery.txt", recovery_figures, vbat))
    else:
        raise SystemExit(f"no bench {bench}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except BadRecord as error:
        raise SystemExit(f"measure.py: {error}")
