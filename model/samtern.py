"""Behavioural model of the whole circuit, with parameters characterised from block runs at a corner.

It extends the loop model of behavioural.py. Each side has its own resistors, capacitors, op-amp
reference and thresholds, so mismatch can be drawn side by side. The other side's X reaches the
mixer through the mixer's lowpass, the comparators decide at the crossing time interpolated within
a step, and every edge lands at its own time inside a step rather than on the grid. The edge of
each side comes its comparator delay and its driver's delay after the crossing; with the load
current aiding the commutation, the output leaves during the dead time instead of after it.

Noise: ngspice has no periodic noise analysis, and its devices are silent in a transient, so the
noise of this clocked circuit is an estimate. It is the output-referred noise of one side's
integrator with its network, reference and op-amp from .noise, with the comparators, driver and
bridge taken as a noiseless average gain. Where the model injects noise in time, it is a seeded
white current into each summing node with the in-band density of that estimate.
"""

import dataclasses
import math

import numba
import numpy as np
from scipy import signal

import behavioural

BOLTZMANN = 1.380649e-23
FULL_SCALE = 1.0
LOAD = 8.0
INDUCTANCE = 50e-6
POWER = 0.1
BAND = (20.0, 20e3)


@dataclasses.dataclass
class Parameters:
    """The figures of the block runs at one corner, in SI units; a zero sigma leaves that mismatch out."""
    vbat: float
    vdd: float
    temperature: float
    r_unit: float
    c_unit: float
    gbw: float
    a_0: float
    c_input: float
    loop_ugf: float
    output_low: float
    output_high: float
    window_high: float
    window_low: float
    k: float
    mixer_lag: float
    comparator_high: float
    comparator_low: float
    driver_rise: float
    driver_fall: float
    dead_rise: float
    dead_fall: float
    side_charge: float
    r_on_p: float
    r_on_n: float
    output_charge: float
    diode: float
    vdd_current: float
    vbat_current: float
    side_noise: float
    c_units: int = 8
    extracted: dict = dataclasses.field(default_factory=dict)
    resistor_sigma: float = 0.0
    capacitor_sigma: float = 0.0
    reference_sigma: float = 0.0
    opamp_offset_sigma: float = 0.0
    high_offset_sigma: float = 0.0
    low_offset_sigma: float = 0.0

    @property
    def r_f(self):
        return 4 * self.r_unit

    @property
    def c_half(self):
        return self.c_units * self.c_unit


@dataclasses.dataclass
class Circuit:
    """Per-side values of one sample, index 0 for side P and 1 for side M."""
    parameters: Parameters
    r_f: np.ndarray
    r_i: np.ndarray
    r_t: np.ndarray
    r_z: np.ndarray
    c_1: np.ndarray
    c_2: np.ndarray
    c_direct: np.ndarray
    c_sum: np.ndarray
    c_mid: np.ndarray
    reference: np.ndarray
    high: np.ndarray
    low: np.ndarray
    gbw: float
    coupled: bool = True
    step: float = 1e-9

    @property
    def vref(self):
        return self.parameters.vdd / 2

    @property
    def vtm(self):
        return 1.25 * self.vref - self.parameters.vbat / 8

    @property
    def noise_sigma(self):
        """Per-step current into each summing node that gives the .noise estimate over the band, white."""
        density = self.parameters.side_noise / math.sqrt(BAND[1] - BAND[0])
        return density / self.r_f / math.sqrt(2 * self.step)


def feedback(parameters, side, frequency):
    """VC to S transfer of one side's network at a frequency, with VC driven and S free."""
    values = parameters.extracted.get(side, {})
    omega = 2j * math.pi * frequency
    r_u = parameters.r_unit
    c_1 = parameters.c_half + values.get("c_1", 0.0)
    c_2 = parameters.c_half + values.get("c_2", 0.0)
    c_direct = values.get("c_direct", 0.0)
    c_sum = parameters.c_input + values.get("c_sum", 0.0)
    c_mid = values.get("c_mid", 0.0)
    y_s = 1 / (4 * r_u) + 1 / (2 * r_u) + 1 / r_u + omega * (c_sum + c_1 + c_direct)
    y_m = 2 / r_u + omega * (c_1 + c_2 + c_mid)
    matrix = np.array([[y_s, -omega * c_1], [-omega * c_1, y_m]])
    drive = np.array([omega * c_direct, omega * c_2])
    return np.linalg.solve(matrix, drive)[0]


def model_gbw(parameters):
    """Single-pole gain-bandwidth that gives the model's loop the measured unity-gain frequency."""
    if parameters.loop_ugf <= 0:
        return parameters.gbw
    beta = np.mean([abs(feedback(parameters, side, parameters.loop_ugf)) for side in ("p", "m")])
    return parameters.loop_ugf / beta


def build(parameters, seed=None, coupled=True, step=1e-9):
    """The circuit of one sample: nominal with no seed, else a fixed-seed mismatch draw."""
    draw = np.random.default_rng(seed) if seed is not None else None

    def spread(sigma):
        if draw is None or sigma == 0:
            return np.ones(2)
        return 1 + sigma * draw.standard_normal(2)

    def offset(sigma):
        if draw is None or sigma == 0:
            return np.zeros(2)
        return sigma * draw.standard_normal(2)

    def extracted(name):
        return np.array([parameters.extracted.get(side, {}).get(name, 0.0) for side in ("p", "m")])

    unit = parameters.resistor_sigma
    r_u = parameters.r_unit
    vref = parameters.vdd / 2
    c_half = parameters.c_half * spread(parameters.capacitor_sigma / math.sqrt(parameters.c_units))
    c_other = parameters.c_half * spread(parameters.capacitor_sigma / math.sqrt(parameters.c_units))
    return Circuit(
        parameters=parameters,
        r_f=4 * r_u * spread(unit / 2),
        r_i=2 * r_u * spread(unit / math.sqrt(2)),
        r_t=r_u * spread(unit),
        r_z=r_u / 2 * spread(unit / math.sqrt(2)),
        c_1=c_half + extracted("c_1"),
        c_2=c_other + extracted("c_2"),
        c_direct=extracted("c_direct"),
        c_sum=parameters.c_input + extracted("c_sum"),
        c_mid=extracted("c_mid"),
        reference=vref + offset(math.hypot(parameters.reference_sigma, parameters.opamp_offset_sigma)),
        high=vref + parameters.window_high * parameters.vbat + offset(parameters.high_offset_sigma),
        low=vref - parameters.window_low * parameters.vbat + offset(parameters.low_offset_sigma),
        gbw=model_gbw(parameters),
        coupled=coupled,
        step=step,
    )


@numba.njit(cache=True)
def _integrate(s, m, c, i_source, conductance, c_sum, c_1, c_2, c_direct, c_mid, y_z, dt, g, a, b, vplus, vdd):
    """One backward-Euler step of S, M and VC; VC held at a rail when the op-amp would pass it."""
    a11 = (c_sum + c_1 + c_direct) / dt + conductance
    a12 = -c_1 / dt
    a13 = -c_direct / dt
    a21 = -c_1 / dt
    a22 = (c_1 + c_2 + c_mid) / dt + y_z
    a23 = -c_2 / dt
    r1 = ((c_sum + c_1 + c_direct) * s - c_1 * m - c_direct * c) / dt + i_source
    r2 = (-c_1 * s + (c_1 + c_2 + c_mid) * m - c_2 * c) / dt
    if g > 0:
        a31, a33 = g, a + b
        r3 = a * c + (g + b) * vplus
        det = a11 * (a22 * a33) - a12 * (a21 * a33 - a23 * a31) + a13 * (-a22 * a31)
        s_new = (r1 * (a22 * a33) - a12 * (r2 * a33 - a23 * r3) + a13 * (-a22 * r3)) / det
        m_new = (a11 * (r2 * a33 - a23 * r3) - r1 * (a21 * a33 - a23 * a31) + a13 * (a21 * r3 - r2 * a31)) / det
        c_new = (a11 * (a22 * r3) - a12 * (a21 * r3 - r2 * a31) + r1 * (-a22 * a31)) / det
        if 0.0 <= c_new <= vdd:
            return s_new, m_new, c_new
        c = min(max(c_new, 0.0), vdd)
    r1 -= a13 * c
    r2 -= a23 * c
    det = a11 * a22 - a12 * a21
    return (r1 * a22 - a12 * r2) / det, (a11 * r2 - a21 * r1) / det, c


@numba.njit(cache=True)
def _simulate(differential, dt, every, vbat, vdd, vtm, r_f, r_i, r_t, y_z, c_1, c_2, c_direct, c_sum, c_mid,
              reference, high, low, omega, a_0, low_room, high_room, k, lag, own, comparator_high, comparator_low,
              driver_rise, driver_fall, dead_rise, dead_fall, output_charge, diode, r_on_p, r_on_n, r_load, l_load,
              noise_sigma, seed, measure_from, start_p, start_m):
    steps = len(differential)
    vref = vdd / 2
    a = 1 / (omega * dt)
    b = 1 / a_0
    decay = math.exp(-dt / lag) if lag > 0 else 0.0
    summing = np.array([reference[0], reference[1]])
    junction = np.zeros(2)
    vc = np.array([start_p, start_m])
    state = np.zeros(2)
    decided = np.zeros(2, np.int64)
    pending = np.zeros(2, np.int64)
    target = np.zeros(2)
    due = np.zeros(2)
    heard = np.zeros(2)
    u_last = np.zeros(2)
    out = np.zeros(2)
    level = np.zeros(2)
    current = 0.0
    records = steps // every
    speaker = np.zeros(records)
    bridge = np.zeros(records)
    edges = np.zeros((2, 2, steps // 100 + 16))
    counts = np.zeros((2, 2), np.int64)
    energy = np.zeros(4)
    if seed >= 0:
        np.random.seed(seed)
    for side in range(2):
        out[side] = 0.0
        heard[side] = 0.2 * out[1 - side if not own else side] + 0.8 * vtm
        u_last[side] = (vc[side] + k * heard[side]) / (1 + k)

    for n in range(steps):
        t0 = n * dt
        t1 = t0 + dt

        # edges landing within the step
        for side in range(2):
            level[side] = state[side]
            if pending[side] == 1 and due[side] <= t1:
                share = min(max((t1 - due[side]) / dt, 0.0), 1.0)
                level[side] = state[side] + (target[side] - state[side]) * share
                kind = 0 if target[side] > state[side] else 1
                index = counts[side, kind]
                if index < edges.shape[2]:
                    edges[side, kind, index] = due[side]
                    counts[side, kind] += 1
                state[side] = target[side]
                pending[side] = 0

        # bridge and load
        r_p = level[0] * r_on_p + (1 - level[0]) * r_on_n
        r_m = level[1] * r_on_p + (1 - level[1]) * r_on_n
        out[0] = vbat * level[0] - r_p * current
        out[1] = vbat * level[1] + r_m * current
        total = r_load + r_p + r_m
        drive = vbat * (level[0] - level[1])
        fall = math.exp(-dt * total / l_load)
        following = current * fall + drive / total * (1 - fall)
        if t0 >= measure_from:
            mean = 0.5 * (current + following)
            energy[0] += drive * mean * dt
            energy[1] += r_load * mean * mean * dt
        current = following
        if n // every < records:
            speaker[n // every] += current * r_load / every
            bridge[n // every] += (out[0] - out[1]) / every

        # integrators
        for side in range(2):
            pin = vref - differential[n] / 2 if side == 0 else vref + differential[n] / 2
            i_source = out[side] / r_f[side] + pin / r_i[side] + vtm / r_t[side]
            if noise_sigma[side] > 0:
                i_source += noise_sigma[side] * np.random.standard_normal()
            conductance = 1 / r_f[side] + 1 / r_i[side] + 1 / r_t[side]
            push = reference[side] - summing[side]
            if push > 0:
                g = 1.0 if high_room <= 0 else min(1.0, max(vdd - vc[side], 0.0) / high_room)
            else:
                g = 1.0 if low_room <= 0 else min(1.0, max(vc[side], 0.0) / low_room)
            summing[side], junction[side], vc[side] = _integrate(
                summing[side], junction[side], vc[side], i_source, conductance, c_sum[side], c_1[side], c_2[side],
                c_direct[side], c_mid[side], y_z[side], dt, g, a, b, reference[side], vdd)

        # mixers, comparators, latches and drivers
        for side in range(2):
            source = side if own else 1 - side
            x = 0.2 * out[source] + 0.8 * vtm
            heard[side] = x + (heard[side] - x) * decay
            u = (vc[side] + k * heard[side]) / (1 + k)
            crossed = False
            threshold = 0.0
            if decided[side] == 0 and u >= high[side]:
                threshold = high[side]
                crossed = True
            elif decided[side] == 1 and u <= low[side]:
                threshold = low[side]
                crossed = True
            if crossed:
                share = 1.0
                if u != u_last[side]:
                    share = min(max((threshold - u_last[side]) / (u - u_last[side]), 0.0), 1.0)
                moment = t0 + share * dt
                rising = decided[side] == 0
                decided[side] = 1 if rising else 0
                into = -current if side == 0 else current
                aided = into > 0 if rising else into < 0
                hard = driver_rise if rising else driver_fall
                dead = dead_rise if rising else dead_fall
                delay = (comparator_high if rising else comparator_low) + hard
                magnitude = abs(into)
                if aided and magnitude > 0:
                    slew = output_charge / magnitude
                    delay += min(0.5 * slew, dead) - dead
                    clamped = max(dead - slew, 0.0)
                else:
                    clamped = dead
                if moment >= measure_from:
                    energy[2] += diode * magnitude * clamped
                    energy[3] += 1
                target[side] = 1.0 if rising else 0.0
                due[side] = moment + delay
                pending[side] = 1
            u_last[side] = u
    return speaker, bridge, edges, counts, energy


@dataclasses.dataclass
class Record:
    step: float
    speaker: np.ndarray
    bridge: np.ndarray
    rises: list
    falls: list
    energy: np.ndarray
    measured: float

    @property
    def time(self):
        return np.arange(len(self.speaker)) * self.step


def simulate(circuit, duration, amplitude=0.0, frequency=1e3, noise_seed=None, measure_from=0.0, every=10,
             start_p=0.1, start_m=0.85):
    """Run the pair with a differential input INP - INN of amplitude sin(2 pi f t).

    Both sides start low with their integrators rising, side M three eighths of a period ahead, as
    the idle bench starts them. Records are means over `every` steps.
    """
    parameters = circuit.parameters
    dt = circuit.step
    steps = int(round(duration / dt))
    time = np.arange(steps) * dt
    differential = amplitude * np.sin(2 * np.pi * frequency * time)
    span = (parameters.window_high + parameters.window_low) * parameters.vbat * (1 + parameters.k)
    bottom = circuit.vref - parameters.window_low * parameters.vbat * (1 + parameters.k)
    noise = circuit.noise_sigma if noise_seed is not None else np.zeros(2)
    speaker, bridge, edges, counts, energy = _simulate(
        differential, dt, every, parameters.vbat, parameters.vdd, circuit.vtm, circuit.r_f, circuit.r_i, circuit.r_t,
        1 / circuit.r_z, circuit.c_1, circuit.c_2, circuit.c_direct, circuit.c_sum, circuit.c_mid, circuit.reference,
        circuit.high, circuit.low, 2 * math.pi * circuit.gbw, parameters.a_0, parameters.output_low,
        parameters.vdd - parameters.output_high, parameters.k, parameters.mixer_lag, not circuit.coupled,
        parameters.comparator_high, parameters.comparator_low, parameters.driver_rise, parameters.driver_fall,
        parameters.dead_rise, parameters.dead_fall, parameters.output_charge, parameters.diode, parameters.r_on_p,
        parameters.r_on_n, LOAD, INDUCTANCE, np.asarray(noise, dtype=np.float64),
        -1 if noise_seed is None else int(noise_seed), measure_from, bottom + start_p * span, bottom + start_m * span)
    rises = [edges[side, 0, :counts[side, 0]] for side in range(2)]
    falls = [edges[side, 1, :counts[side, 1]] for side in range(2)]
    return Record(dt * every, speaker, bridge, rises, falls, energy, duration - measure_from)


def idle(circuit, duration=100e-6, periods=10):
    """Idle frequency and skew over the last periods, and the battery current over them."""
    record = simulate(circuit, duration, measure_from=duration / 2)
    rises_p, rises_m = record.rises
    if len(rises_p) < periods + 1 or len(rises_m) == 0:
        raise RuntimeError("the model's loops did not oscillate")
    period = (rises_p[-1] - rises_p[-periods - 1]) / periods
    skew = max(abs(rises_m[np.argmin(abs(rises_m - edge))] - edge) for edge in rises_p[-periods:])
    return {"frequency_khz": 1e-3 / period, "skew_deg": 360 * skew / period,
            "battery_ma": 1e3 * supply_power(circuit.parameters, record) / circuit.parameters.vbat}


def supply_power(parameters, record):
    """Power drawn from the cell over the measured part of a record, the control rail counted at VBAT.

    VDD18 is made from the cell, so its current is taken at the cell's voltage, as the idle battery
    current row counts it.
    """
    bridge, _, diode, edges = record.energy
    switching = edges * parameters.side_charge / 2 * parameters.vbat
    quiescent = (parameters.vdd_current + parameters.vbat_current) * parameters.vbat * record.measured
    return (bridge + diode + switching + quiescent) / record.measured


def efficiency_percent(output_power, input_power):
    if not input_power > 0 or not output_power >= 0:
        raise ValueError("the powers of an efficiency must be positive")
    if output_power > input_power:
        raise ValueError("the output power exceeds the input power")
    return 100 * output_power / input_power


def tone_amplitude(power=POWER, load=LOAD, gain=2.0):
    """Differential input amplitude that puts the power into the load at the nominal gain."""
    return math.sqrt(2 * power * load) / gain


def audio_band(values, step, corner=40e3, rate=20e6):
    """Values brought to a lower rate through a steep lowpass, so the switching residue leaves the band.

    The filter is causal, because a zero-phase filter disturbs both ends of the record, and the
    figures come from its end. Its own start dies out while the loop settles.
    """
    factor = max(int(round(1 / (rate * step))), 1)
    usable = len(values) // factor * factor
    coarse = np.asarray(values[:usable]).reshape(-1, factor).mean(axis=1)
    sections = signal.butter(8, corner, fs=1 / (step * factor), output="sos")
    return signal.sosfilt(sections, coarse), step * factor


def thdn_percent(values, step, frequency, periods, band=BAND):
    """THD+N over the last whole periods: every bin of the band but the fundamental, against it."""
    samples = int(round(periods / frequency / step))
    if samples > len(values) or samples < 8:
        raise ValueError("the record is shorter than the periods asked for")
    tail = np.asarray(values[-samples:])
    spectrum = np.fft.rfft(tail - np.mean(tail))
    bins = np.fft.rfftfreq(samples, step)
    fundamental = abs(spectrum[periods]) ** 2
    if fundamental == 0:
        raise ValueError("the record has no component at the tone")
    inside = (bins >= band[0]) & (bins <= band[1])
    inside[periods] = False
    return 100 * math.sqrt(float(np.sum(abs(spectrum[inside]) ** 2)) / fundamental)


def band_rms(values, step, low, high):
    """RMS over a band from a Hann-windowed spectrum with the mean taken out, by its bins' centres."""
    values = np.asarray(values, dtype=float)
    if len(values) * step * low < 1 - 1e-9:
        raise ValueError("the record is too short for the lowest frequency of the band")
    window = np.hanning(len(values))
    spectrum = np.fft.rfft((values - np.mean(values)) * window)
    bins = np.fft.rfftfreq(len(values), step)
    density = 2 * np.abs(spectrum) ** 2 * step / np.sum(window ** 2)
    inside = (bins >= low) & (bins <= high)
    return math.sqrt(float(np.sum(density[inside])) * bins[1])


def snr_db(noise_rms, full_scale=FULL_SCALE):
    if not noise_rms > 0:
        raise ValueError("the noise must be positive")
    return 20 * math.log10(full_scale / noise_rms)


def combined(*values):
    return math.sqrt(sum(value ** 2 for value in values))


def worst(figures, key):
    """The entry with the largest figure under key."""
    if not figures:
        raise ValueError("nothing to choose from")
    return max(figures, key=lambda entry: entry[key])


def tone_run(circuit, frequency=1e3, settle_periods=1, periods=2, noise_seed=1, power=POWER):
    """THD+N, output power and efficiency at a tone level (0.1 W by default), with the noise estimate injected."""
    settle = settle_periods / frequency
    record = simulate(circuit, settle + periods / frequency, tone_amplitude(power), frequency, noise_seed=noise_seed,
                      measure_from=settle)
    values, step = audio_band(record.speaker, record.step)
    output_power = record.energy[1] / record.measured
    return {"thdn_pct": thdn_percent(values, step, frequency, periods),
            "output_power_w": output_power,
            "efficiency_pct": efficiency_percent(output_power, supply_power(circuit.parameters, record))}


def tone_10k(circuit, duration=250e-6):
    """The tone bench on the model: 10 kHz at the 0.1 W level, both signals through its measurement filter."""
    amplitude = tone_amplitude()
    record = simulate(circuit, duration, amplitude, 10e3, every=1)
    source = behavioural.filtered(amplitude * np.sin(2 * np.pi * 10e3 * record.time), record.step)
    return behavioural.tone_figures(source, behavioural.filtered(record.bridge, record.step), 10e3, record.step)


def thermal_noise_floor(parameters):
    """Output-referred noise of one side's three resistors over the band, 4kT R_F (1 + R_F/R_I + R_F/R_T)."""
    kelvin = parameters.temperature + 273.15
    return math.sqrt(4 * BOLTZMANN * kelvin * parameters.r_f * 7 * (BAND[1] - BAND[0]))
