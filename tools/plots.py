#!/usr/bin/env python3
"""Datasheet plots from recorded runs: make plots writes doc/idle_waveforms.png, doc/tone_spectrum.png
and doc/thdn_level.png."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402


def figure(width=6.4, height=3.6):
    fig, axes = plt.subplots(figsize=(width, height), dpi=100)
    axes.grid(True, color="0.85")
    return fig, axes


def idle_waveforms(record, png, periods=3):
    time = record["time"]
    rises = measure.crossings(time, record["v(outp)"], 1.8, 0.72)
    if len(rises) < periods + 1:
        raise measure.BadRecord("too few periods for the idle plot")
    start, stop = rises[-periods - 1], rises[-1]
    inside = (time >= start) & (time <= stop)
    shown = (time[inside] - start) * 1e6

    fig, (outputs, current) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    outputs.plot(shown, record["v(outp)"][inside], label="OUTP")
    outputs.plot(shown, record["v(outm)"][inside], "--", label="OUTM")
    outputs.set_ylabel("V")
    outputs.legend(loc="upper right")
    current.plot(shown, record["i(lspeaker)"][inside] * 1e3, color="C2")
    current.set_ylabel("speaker current, mA")
    current.set_xlabel("us")
    for axes in (outputs, current):
        axes.grid(True, color="0.85")
    fig.tight_layout()
    fig.savefig(png)


def tone_spectrum(record, png, frequency=10e3, points=8192):
    bins = np.abs(measure.last_period_bins(record, frequency, points))
    level = 20 * np.log10(np.maximum(bins / bins[1], 1e-9))
    harmonics = np.arange(1, 11)

    fig, axes = figure()
    axes.bar(harmonics * frequency / 1e3, level[harmonics] + 120, bottom=-120, width=2.0)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("kHz")
    axes.set_ylabel("dB below the fundamental")
    fig.tight_layout()
    fig.savefig(png)


def thdn_level(parameters, png, batteries=(2.7, 3.6, 4.8), powers=np.geomspace(1e-3, 0.4, 10), frequency=1e3):
    import samtern

    # window and mixer levels are shares of VBAT; the on-resistance keeps its 3.6 V value
    figures = json.loads(Path(parameters).read_text())
    fig, axes = figure()
    for vbat in batteries:
        circuit = samtern.build(samtern.Parameters(**(figures | {"vbat": vbat})))
        values = [samtern.tone_run(circuit, frequency, power=power)["thdn_pct"] for power in powers]
        axes.loglog(powers, values, marker="o", label=f"{vbat} V")
    axes.set_xlabel("output power, W")
    axes.set_ylabel("THD+N, %")
    axes.legend()
    fig.tight_layout()
    fig.savefig(png)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--idle", required=True, help="idle.txt of an idle run")
    parser.add_argument("--tone", required=True, help="tone.txt of a tone run")
    parser.add_argument("--parameters", required=True, help="parameters.json of a model run")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    idle_waveforms(measure.load(arguments.idle), out / "idle_waveforms.png")
    tone_spectrum(measure.load(arguments.tone), out / "tone_spectrum.png")
    thdn_level(arguments.parameters, out / "thdn_level.png")


if __name__ == "__main__":
    try:
        main()
    except measure.BadRecord as error:
        raise SystemExit(f"plots.py: {error}")
