#!/usr/bin/env python3
"""Behavioural model of the coupled hysteresis loops.

Each side's summing node S takes R_F from its own output, R_I from the opposite input pin and
R_T = R_F/4 from VTM = 1.25 VREF - VBAT/8, with VREF = VDD18/2. The capacitor is split into c_1
(S to the junction M) and c_2 (M to VC), with r_z from M to VSS; the first-order network leaves r_z
out. With c_sum on S and i_r the resistor current into S, the nodes obey
    c_sum dS/dt + c_1 d(S - M)/dt = i_r
    c_1 d(M - S)/dt + c_2 d(M - VC)/dt + M / r_z = 0
and the op-amp is a single pole of unity-gain frequency gbw and DC gain a_0,
    dVC/dt = 2 pi gbw (g (VREF - S) - (VC - VREF) / a_0),
where g falls from 1 to 0 over the last `headroom` before either rail, for a move towards that
rail, and VC stops hard at VSS and VDD18. The nodes take backward-Euler steps, so an ideal
op-amp (gbw and a_0 infinite) holds S at VREF until VC reaches a rail.

The mixer gives U = (VC + k X_other)/(1 + k), with X = 0.2 OUT + 0.8 VTM, and the comparators set
the latch at U > TH+ and reset it at U < TH-, with TH+- = VREF +- threshold VBAT. A decision
reaches the output one loop delay t_d later. The load is r_load in series with l_load across the
bridge, with r_on in each switch. With loaded_feedback, R_F and the replica take each output after
its r_on drop, as the circuit does, and not the ideal VBAT or 0. Side m's capacitors are larger by
the share mismatch.
"""

import argparse
import dataclasses
import math

import numba
import numpy as np
from scipy import signal


@dataclasses.dataclass
class Loop:
    vbat: float = 3.6
    vdd: float = 1.8
    r_f: float = 80e3
    r_i: float = 40e3
    c_1: float = 76e-12
    c_2: float = 76e-12
    r_z: float = 10e3
    second_order: bool = True
    c_sum: float = 0.0
    gbw: float = math.inf
    a_0: float = math.inf
    headroom: float = 0.25
    threshold: float = 0.1 / 1.1
    k: float = 0.1
    coupled: bool = True
    mismatch: float = 0.0
    t_d: float = 30e-9
    r_on: float = 0.3
    loaded_feedback: bool = False
    r_load: float = 8.0
    l_load: float = 50e-6
    step: float = 1e-9

    @property
    def vref(self):
        return self.vdd / 2

    @property
    def c_series(self):
        return self.c_1 * self.c_2 / (self.c_1 + self.c_2)

    @property
    def window(self):
        """Half the window referred to VC, as a share of VBAT, with the other side in the same state."""
        return (1 + self.k) * self.threshold + 0.1 * self.k

    @property
    def zero_hz(self):
        return 1 / (2 * math.pi * self.r_z * (self.c_1 + self.c_2))


def circuit(**changes):
    """The loop with the op-amp and the loop delay of the transistors at tt."""
    # 11.3 MHz against the 10 pF on S gives the 9.0 MHz loop unity gain of the opamp_loop bench, and
    # 11 ns is the delay from U crossing TH+ to the OUTP edge in an idle run. the op-amp's lag and
    # gain error, not the comparators, make up most of what the period adds to 0.88 tau
    figures = {"gbw": 11.3e6, "a_0": 10 ** (87.5 / 20), "c_sum": 10e-12, "t_d": 11e-9, "loaded_feedback": True}
    figures.update(changes)
    return Loop(**figures)


@dataclasses.dataclass
class Record:
    step: float
    speaker: np.ndarray
    bridge: np.ndarray
    vc: np.ndarray
    rises: list

    @property
    def time(self):
        return np.arange(len(self.speaker)) * self.step


@numba.njit(cache=True)
def _solve(s, m, c, i_source, conductance, c_sum, c_1, c_2, y_z, dt, g, a, b, vref, vdd):
    """One backward-Euler step of S, M and VC; VC held at a rail when the op-amp would pass it."""
    a11 = (c_sum + c_1) / dt + conductance
    a12 = -c_1 / dt
    a21 = -c_1 / dt
    a22 = (c_1 + c_2) / dt + y_z
    a23 = -c_2 / dt
    r1 = ((c_sum + c_1) * s - c_1 * m) / dt + i_source
    r2 = (-c_1 * s + (c_1 + c_2) * m - c_2 * c) / dt
    if g > 0:
        a31, a33 = g, a + b
        r3 = a * c + (g + b) * vref
        det = a11 * a22 * a33 - a12 * (a21 * a33 - a23 * a31)
        c_new = (a11 * a22 * r3 - a12 * a21 * r3 + a12 * r2 * a31 - r1 * a22 * a31) / det
        if 0.0 <= c_new <= vdd:
            s_new = (r1 * a22 * a33 - a12 * (r2 * a33 - a23 * r3)) / det
            m_new = (a11 * (r2 * a33 - a23 * r3) - r1 * (a21 * a33 - a23 * a31)) / det
            return s_new, m_new, c_new
        c = min(max(c_new, 0.0), vdd)
    det = a11 * a22 - a12 * a21
    r2 -= a23 * c
    return (r1 * a22 - a12 * r2) / det, (a11 * r2 - a21 * r1) / det, c


@numba.njit(cache=True)
def _simulate(differential, dt, vbat, vdd, r_f, r_i, c_1, c_2, y_z, c_sum, a, b, headroom, threshold, k, own, mismatch,
              t_d, r_on, drop, r_load, l_load, start_p, start_m, high_m):
    steps = len(differential)
    vref = vdd / 2
    vtm = 1.25 * vref - vbat / 8
    r_t = r_f / 4
    conductance = 1 / r_f + 1 / r_i + 1 / r_t
    upper, lower = vref + threshold * vbat, vref - threshold * vbat
    scale = np.array([1.0, 1.0 + mismatch])
    summing = np.array([vref, vref])
    junction = np.zeros(2)
    vc = np.array([start_p, start_m])
    decided = np.array([0, high_m])
    state = np.array([0, high_m])
    due = np.array([-1.0, -1.0])
    current = 0.0
    speaker = np.zeros(steps)
    bridge = np.zeros(steps)
    trace = np.zeros((2, steps), np.float32)
    rises = np.zeros((2, steps), np.int8)
    out = np.zeros(2)
    for n in range(steps):
        t = n * dt
        out[0] = vbat * state[0] - drop * current
        out[1] = vbat * state[1] + drop * current

        # integrators
        for side in range(2):
            pin = vref - differential[n] / 2 if side == 0 else vref + differential[n] / 2
            i_source = out[side] / r_f + pin / r_i + vtm / r_t
            drive = vref - summing[side]
            room = vdd - vc[side] if drive > 0 else vc[side]
            g = min(1.0, max(room, 0.0) / headroom)
            summing[side], junction[side], vc[side] = _solve(
                summing[side], junction[side], vc[side], i_source, conductance, c_sum, c_1 * scale[side],
                c_2 * scale[side], y_z, dt, g, a, b, vref, vdd)
            trace[side, n] = vc[side]

        # mixers, comparators and latches
        for side in range(2):
            other = side if own else 1 - side
            x = 0.2 * out[other] + 0.8 * vtm
            u = (vc[side] + k * x) / (1 + k)
            if due[side] < 0:
                if decided[side] == 0 and u > upper:
                    decided[side] = 1
                    due[side] = t + t_d
                elif decided[side] == 1 and u < lower:
                    decided[side] = 0
                    due[side] = t + t_d
            if due[side] >= 0 and t >= due[side]:
                if decided[side] == 1:
                    rises[side, n] = 1
                state[side] = decided[side]
                due[side] = -1.0

        # bridge and load
        bridge[n] = vbat * (state[0] - state[1]) - 2 * r_on * current
        current += (vbat * (state[0] - state[1]) - (r_load + 2 * r_on) * current) / l_load * dt
        speaker[n] = current * r_load
    return speaker, bridge, trace, rises


def simulate(loop, duration, amplitude=0.0, frequency=1e3, start_p=0.1, start_m=0.85, high_m=False, dc=0.0,
             dc_stop=math.inf):
    """Run the pair with a differential input INP - INN of dc (until dc_stop) plus amplitude sin(2 pi f t).

    Starts are shares of the window. Side p starts low and rising; side m starts high and falling
    where high_m is set, so that start_m = start_p with high_m is the mirror image.
    """
    span = 2 * loop.window * loop.vbat
    low = loop.vref - span / 2
    steps = int(round(duration / loop.step))
    time = np.arange(steps) * loop.step
    differential = amplitude * np.sin(2 * np.pi * frequency * time) + np.where(time < dc_stop, dc, 0.0)
    omega = 2 * math.pi * loop.gbw
    a = 1 / (omega * loop.step)
    b = 1 / loop.a_0
    y_z = 1 / loop.r_z if loop.second_order else 0.0
    speaker, bridge, trace, rises = _simulate(
        differential, loop.step, loop.vbat, loop.vdd, loop.r_f, loop.r_i, loop.c_1, loop.c_2, y_z, loop.c_sum, a, b,
        loop.headroom, loop.threshold, loop.k, not loop.coupled, loop.mismatch, loop.t_d, loop.r_on,
        loop.r_on if loop.loaded_feedback else 0.0, loop.r_load, loop.l_load,
        low + start_p * span, low + start_m * span, int(high_m))
    times = [np.flatnonzero(rises[side]) * loop.step for side in range(2)]
    return Record(loop.step, speaker, bridge, trace, times)


def idle(loop, duration=200e-6, periods=10, **starts):
    rises_p, rises_m = simulate(loop, duration, **starts).rises
    if len(rises_p) < periods + 1 or len(rises_m) == 0:
        raise RuntimeError("the loops did not oscillate")
    period = (rises_p[-1] - rises_p[-periods - 1]) / periods
    recent = rises_p[-periods:]
    skew = max(abs(rises_m[np.argmin(abs(rises_m - edge))] - edge) for edge in recent)
    return {"frequency_khz": 1e-3 / period, "skew_deg": 360 * skew / period}


def margin(loop, vc):
    """Least distance of VC to the op-amp's linear range, negative outside it."""
    return float(min(np.min(vc) - loop.headroom, loop.vdd - loop.headroom - np.max(vc)))


def overload(loop, modulation=0.85, duration=150e-6, periods=3):
    """Least margin of either VC to the linear range over the last periods of a DC input, and the frequency."""
    record = simulate(loop, duration, dc=modulation * loop.vbat / 2)
    rises = record.rises[0]
    if len(rises) < periods + 1:
        return {"margin_mv": -1e3 * loop.headroom, "frequency_khz": 0.0}
    start, stop = rises[-periods - 1], rises[-1]
    window = slice(int(round(start / loop.step)), int(round(stop / loop.step)))
    return {"margin_mv": 1e3 * margin(loop, record.vc[:, window]), "frequency_khz": periods / (stop - start) / 1e3}


def filtered(values, step, corner=100e3):
    """The tone bench's fourth-order Butterworth measurement filter."""
    sections = signal.butter(4, corner, fs=1 / step, output="sos")
    return signal.sosfilt(sections, values)


def tone_figures(source, output, frequency, step, harmonics=10):
    """Gain from the in-phase component over the last two periods, and THD of the last period."""
    figures = {}
    for periods in (2, 1):
        samples = int(round(periods / frequency / step))
        source_bins = np.fft.rfft(source[-samples:])
        output_bins = np.fft.rfft(output[-samples:])
        if periods == 2:
            reference = source_bins[2]
            in_phase = np.real(output_bins[2] * np.conj(reference)) / abs(reference) ** 2
            figures["gain_db"] = 20 * math.log10(max(in_phase, 1e-5))
        else:
            rest = math.sqrt(sum(abs(output_bins[n]) ** 2 for n in range(2, harmonics + 1)))
            figures["thd_pct"] = 100 * rest / abs(output_bins[1])
    return figures


def tone(loop, frequency=10e3, peak=0.316, duration=250e-6):
    """The tone bench: both filtered through the measurement filter, as the bench takes them."""
    record = simulate(loop, duration, amplitude=2 * peak, frequency=frequency)
    source = filtered(2 * peak * np.sin(2 * np.pi * frequency * record.time), loop.step)
    return tone_figures(source, filtered(record.bridge, loop.step), frequency, loop.step)


def thd_plus_noise(loop, amplitude, frequency=1e3, periods=2, settle=2, band=(20.0, 20e3)):
    """THD+N of the speaker voltage in the audio band over whole periods after settling, in percent."""
    speaker = simulate(loop, (settle + periods) / frequency, amplitude, frequency).speaker
    samples = int(round(periods / frequency / loop.step))
    spectrum = np.fft.rfft(speaker[-samples:])
    bins = np.fft.rfftfreq(samples, loop.step)
    inside = (bins >= band[0]) & (bins <= band[1])
    fundamental = abs(spectrum[periods]) ** 2
    rest = float(np.sum(abs(spectrum[inside]) ** 2)) - fundamental
    return 100 * math.sqrt(max(rest, 0.0) / fundamental)


def locked_after(rises_p, rises_m, start, periods=3, limit_deg=10.0, tolerance=0.05, reference=10):
    """Time from start to the first rising edge of side p that begins `periods` periods in phase at the idle period.

    The idle period is that of the last `reference` periods, which must themselves be in phase.
    None where the pair never settles.
    """
    if len(rises_p) < reference + 1 or len(rises_m) == 0:
        return None
    idle_period = (rises_p[-1] - rises_p[-reference - 1]) / reference

    def in_phase(edges):
        nearest = [abs(rises_m[np.argmin(abs(rises_m - edge))] - edge) for edge in edges]
        periods_ok = np.all(abs(np.diff(edges) / idle_period - 1) <= tolerance)
        return periods_ok and 360 * max(nearest) / idle_period <= limit_deg

    if not in_phase(rises_p[-reference - 1:]):
        return None
    for index in np.flatnonzero(rises_p >= start):
        span = rises_p[index: index + periods + 1]
        if len(span) == periods + 1 and in_phase(span):
            return span[0] - start
    return None


def recovery(loop, modulation=1.2, hold=200e-6, after=60e-6):
    """Microseconds from the end of a clipping DC input to both sides switching in phase at the idle frequency."""
    record = simulate(loop, hold + after, dc=modulation * loop.vbat / 2, dc_stop=hold)
    delay = locked_after(*record.rises, hold)
    return {"recovery_us": math.nan if delay is None else delay * 1e6,
            "clipped_mv": 1e3 * margin(loop, record.vc[:, int(0.5 * hold / loop.step): int(hold / loop.step)])}


def onset(loop, low=0.3, high=0.99, tolerance=0.002):
    """Largest DC modulation at which both integrators stay in the op-amp's linear range."""
    if overload(loop, low)["margin_mv"] < 0:
        return low
    while high - low > tolerance:
        middle = (low + high) / 2
        if overload(loop, middle)["margin_mv"] >= 0:
            low = middle
        else:
            high = middle
    return low


def extra_gain_db(loop, frequency=10e3):
    """Loop gain that the T network adds to the first-order integrator of the same series capacitance."""
    return 10 * math.log10(1 + (loop.zero_hz / frequency) ** 2)


def crossover(vbat=3.6):
    """1 kHz THD+N at 0.1 W, coupling on, with the first- and the second-order integrator."""
    amplitude = math.sqrt(2 * 0.1 * 8.0) / 2
    figures = {}
    for name, second in (("first_order", False), ("second_order", True)):
        loop = Loop(vbat=vbat, second_order=second)
        figures[f"{name}_thdn_pct"] = thd_plus_noise(loop, amplitude)
        figures[f"{name}_idle_khz"] = idle(loop)["frequency_khz"]
    return figures


UNIT = 9.5e-12
WINDOW_UNIT = 20e3
CANDIDATES = {
    "now": {},
    "zero_157k": {"r_z": WINDOW_UNIT / 3},
    "zero_52k": {"r_z": WINDOW_UNIT},
    "zero_35k": {"r_z": 1.5 * WINDOW_UNIT},
    "zero_26k": {"r_z": 2 * WINDOW_UNIT},
    "unequal_halves": {"c_1": 12 * UNIT, "c_2": 6 * UNIT, "r_z": 0.89 * WINDOW_UNIT / 2},
    "narrow_zero_47k": {"c_1": 9 * UNIT, "c_2": 9 * UNIT, "threshold": (0.11 * 8 / 9 - 0.01) / 1.1, "r_z": WINDOW_UNIT},
    "narrow_zero_26k": {"c_1": 9 * UNIT, "c_2": 9 * UNIT, "threshold": (0.11 * 8 / 9 - 0.01) / 1.1,
                        "r_z": 1.8 * WINDOW_UNIT},
}


def trade(names=None, mismatch=1e-3):
    """The figures of each candidate network on the loop with the op-amp and loop delay of tt."""
    amplitude = math.sqrt(2 * 0.1 * 8.0) / 2
    rows = {}
    for name in names or CANDIDATES:
        changes = CANDIDATES[name]
        loop = circuit(**changes)
        figures = {"zero_khz": loop.zero_hz / 1e3, "extra_gain_db": extra_gain_db(loop),
                   "window": loop.window}
        for vbat in (2.7, 3.6, 4.8):
            low_rail = circuit(vbat=vbat, vdd=1.71, **changes)
            figures[f"margin_{str(vbat).replace('.', 'v')}_mv"] = overload(low_rail)["margin_mv"]
        figures["onset_3v6"] = onset(circuit(vdd=1.71, **changes))
        figures["idle_khz"] = idle(loop)["frequency_khz"]
        figures["thd_10k_pct"] = tone(loop)["thd_pct"]
        figures["thdn_1k_pct"] = thd_plus_noise(loop, amplitude)
        figures["recovery_us"] = recovery(circuit(mismatch=mismatch, **changes), after=100e-6)["recovery_us"]
        rows[name] = figures
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=["crossover", "trade"])
    parser.add_argument("candidates", nargs="*")
    args = parser.parse_args()
    if args.study == "crossover":
        for name, value in crossover().items():
            print(f"{name} = {value:.4g}")
    elif args.study == "trade":
        for name, figures in trade(args.candidates).items():
            print(name + " " + " ".join(f"{key}={value:.4g}" for key, value in figures.items()))


if __name__ == "__main__":
    main()
