#!/usr/bin/env python3
"""FIR DAC coefficient fit and component values of the Sabrereadout loop.

Time is in clock periods.  The loop filter seen from a DAC pulse to the
comparator input is k1/s + k2/s^2, sampled at the rising edge.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm


class DesignError(Exception):
    pass


REQUIRED = {
    "loop": ["clock_hz", "band_hz", "full_scale_v", "excess_delay_ts", "k1", "k2", "ntf_peak_max", "main_taps"],
    "front_end": ["rdeg_ohm", "gm_s", "c1_f"],
    "second_integrator": ["c2_f"],
    "summer": ["ra_ohm", "rb_ohm", "node_f"],
    "checks": ["rc_spread", "swing_max_v", "tone_dbfs", "tone_hz", "samples"],
}


def load(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{path}: no such design file")
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})")
    for table, keys in REQUIRED.items():
        if not isinstance(data.get(table), dict):
            raise DesignError(f"{path}: table [{table}] is missing")
        for key in keys:
            value = data[table].get(key)
            if value is None:
                raise DesignError(f"{path}: [{table}] {key} is missing")
            numbers = value if isinstance(value, list) else [value]
            if not numbers or not all(isinstance(n, (int, float)) and not isinstance(n, bool) and math.isfinite(n) for n in numbers):
                raise DesignError(f"{path}: [{table}] {key} must be a finite number or a list of them, not {value!r}")
    return data


# pulse responses of 1/s and 1/s^2 to a unit pulse on [a, b], at time t

def ramp(t, a, b):
    return np.clip(t, a, b) - a


def parabola(t, a, b):
    t = np.asarray(t, dtype=float)
    inside = 0.5 * (np.clip(t, a, b) - a) ** 2
    after = (b - a) * np.maximum(t - b, 0.0)
    return inside + after


def impulse_response(k1, k2, taps, compensation, delay, length):
    """Sampled loop response l[n], n = 0..length-1, to one comparator decision at n = 0."""
    n = np.arange(length, dtype=float)
    response = np.zeros(length)
    for i, weight in enumerate(taps):
        a, b = delay + i, delay + i + 1
        response += weight * (k1 * ramp(n, a, b) + k2 * parabola(n, a, b))
    for i, c in enumerate(compensation):
        response[int(math.ceil(delay + i))] += c
    return response


def nrz_response(k1, k2, delay, length):
    return impulse_response(k1, k2, [1.0], [], delay, length)


def fit(k1, k2, tap_count, delay, length=64):
    """Least-squares k1', k2' and compensation taps so that the FIR loop equals the NRZ loop."""
    taps = [1.0 / tap_count] * tap_count
    target = nrz_response(k1, k2, delay, length)
    columns = [impulse_response(1, 0, taps, [], delay, length), impulse_response(0, 1, taps, [], delay, length)]
    for i in range(tap_count):
        unit = [0.0] * tap_count
        unit[i] = 1.0
        columns.append(impulse_response(0, 0, taps, unit, delay, length))
    matrix = np.array(columns).T
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.max(np.abs(matrix @ solution - target)))
    return solution[0], solution[1], list(solution[2:]), taps, residual


def ntf(response, frequencies):
    """1/(1 + L(z)), with the double pole of L at z = 1 taken out of the truncated response."""
    z = np.exp(2j * np.pi * frequencies)
    second = np.diff(np.concatenate(([0.0, 0.0], response)), n=2)
    if np.any(np.abs(second[-8:]) > 1e-9 * np.max(np.abs(second))):
        raise DesignError("the loop response has not settled to a ramp within its length")
    shaped = sum(value * z ** -n for n, value in enumerate(second))
    zero = (1 - 1 / z) ** 2
    return zero / (zero + shaped)


def ntf_peak(response):
    return float(np.max(np.abs(ntf(response, np.linspace(0, 0.5, 4001)))))


@dataclass
class Components:
    clock_hz: float
    full_scale_v: float
    gm_in_s: float
    i_fs_a: float
    c1_f: float
    gm2_s: float
    c2_f: float
    ra_ohm: float
    rb_ohm: float
    node_f: float
    comp_a: list
    main_unit_a: float

    @property
    def period_s(self):
        return 1.0 / self.clock_hz

    @property
    def a1_v(self):
        return 2 * self.i_fs_a * self.period_s / self.c1_f

    @property
    def g2(self):
        return self.gm2_s * self.period_s / self.c2_f

    @property
    def y_source_ohm(self):
        return self.ra_ohm * self.rb_ohm / (self.ra_ohm + self.rb_ohm)


def components(design, k1p, k2p, compensation):
    loop, front, summer = design["loop"], design["front_end"], design["summer"]
    gm_in = 2.0 / (front["rdeg_ohm"] + 2.0 / front["gm_s"])
    i_fs = loop["full_scale_v"] * gm_in / 2
    period = 1.0 / loop["clock_hz"]
    ra, rb = summer["ra_ohm"], summer["rb_ohm"]
    c1, c2 = front["c1_f"], design["second_integrator"]["c2_f"]

    # the loaded second integrator leaks through Ra + Rb to x1, which adds 1/(2 (Ra + Rb)) to its Gm
    leak_s = 1.0 / (2 * (ra + rb))
    gm2 = (k2p / k1p) * (rb / ra) * c2 / period - leak_s

    a1 = 2 * i_fs * period / c1
    scale = a1 * rb / ((ra + rb) * k1p)
    source = ra * rb / (ra + rb)
    comp = [scale * c / (2 * source) for c in compensation]
    return Components(loop["clock_hz"], loop["full_scale_v"], gm_in, i_fs, c1, gm2, c2, ra, rb, summer["node_f"], comp,
                      i_fs / loop["main_taps"])


def recomputed_ratio(parts):
    """k2'/k1' from the component values alone, with the summer's load on x2."""
    gm2_effective = parts.gm2_s + 1.0 / (2 * (parts.ra_ohm + parts.rb_ohm))
    return gm2_effective * parts.period_s / parts.c2_f * parts.ra_ohm / parts.rb_ohm


def simulate(parts, taps, delay, amplitude, tone_cycles, samples, spread=1.0):
    """Behavioural loop in volts, exact between DAC edges; returns bits (+-1), peak |x1| and |x2| a side."""
    period = parts.period_s
    c1, c2 = parts.c1_f * spread, parts.c2_f * spread
    total = parts.ra_ohm + parts.rb_ohm
    matrix = np.array([[0.0, 0.0], [parts.gm2_s / c2 + 1 / (2 * total * c2), -1 / (2 * total * c2)]])
    drive = np.array([[1 / c1], [0.0]])
    steps = {}
    for name, fraction in (("early", delay), ("late", 1 - delay)):
        big = np.zeros((3, 3))
        big[:2, :2], big[:2, 2:] = matrix * fraction * period, drive * fraction * period
        exponential = expm(big)
        steps[name] = (exponential[:2, :2], exponential[:2, 2])

    weight_x1 = parts.rb_ohm / total
    comp = [2 * parts.y_source_ohm * current for current in parts.comp_a]
    state = np.zeros(2)
    history = np.zeros(len(taps) + len(comp) + 2)
    bits = np.zeros(samples)
    peak = np.zeros(2)
    time = np.arange(samples) + 0.5
    vin = amplitude * np.sin(2 * np.pi * tone_cycles * time / samples)
    gm_in = parts.gm_in_s / spread
    i_fs = parts.i_fs_a / spread
    for n in range(samples):
        y = weight_x1 * state[0] + (1 - weight_x1) * state[1] - sum(c * history[i] for i, c in enumerate(comp))
        bit = 1.0 if y >= 0 else -1.0
        bits[n] = bit
        for name, shifted in (("early", history), ("late", np.concatenate(([bit], history[:-1])))):
            dac = 2 * i_fs * sum(t * shifted[i] for i, t in enumerate(taps))
            transition, gain = steps[name]
            state = transition @ state + gain * (gm_in * vin[n] - dac)
            peak = np.maximum(peak, np.abs(state))
        history = np.concatenate(([bit], history[:-1]))
    return bits, peak / 2


def sqnr(bits, tone_cycles, clock_hz, band_hz):
    samples = len(bits)
    window = np.blackman(samples)
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    frequencies = np.arange(len(spectrum)) * clock_hz / samples
    signal_bins = np.arange(tone_cycles - 3, tone_cycles + 4)
    signal = spectrum[signal_bins].sum()
    in_band = (frequencies >= band_hz[0]) & (frequencies <= band_hz[1])
    in_band[signal_bins] = False
    return 10 * math.log10(signal / spectrum[in_band].sum())


def report(design):
    loop, checks = design["loop"], design["checks"]
    k1, k2, delay = loop["k1"], loop["k2"], loop["excess_delay_ts"]
    nrz = nrz_response(k1, k2, delay, 64)
    peak = ntf_peak(nrz)
    if peak > loop["ntf_peak_max"]:
        raise DesignError(f"the NRZ design peaks at {peak:.3f}, above ntf_peak_max = {loop['ntf_peak_max']}")
    k1p, k2p, compensation, taps, residual = fit(k1, k2, int(loop["main_taps"]), delay)
    parts = components(design, k1p, k2p, compensation)
    ratio = recomputed_ratio(parts)

    samples = int(checks["samples"])
    tone_cycles = int(round(checks["tone_hz"] / loop["clock_hz"] * samples)) | 1
    amplitude = loop["full_scale_v"] * 10 ** (checks["tone_dbfs"] / 20)
    spreads = []
    for spread in checks["rc_spread"]:
        bits, swing = simulate(parts, taps, delay, amplitude, tone_cycles, samples, spread)
        spreads.append((spread, sqnr(bits, tone_cycles, loop["clock_hz"], loop["band_hz"]), swing[0], swing[1]))
    return dict(nrz=nrz, ntf_peak=peak, k1p=k1p, k2p=k2p, compensation=compensation, taps=taps, residual=residual,
                parts=parts, ratio=ratio, spreads=spreads)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("design", nargs="?", default="design/loop.toml")
    arguments = parser.parse_args(argv)
    try:
        design = load(arguments.design)
        result = report(design)
    except DesignError as error:
        print(f"fir_fit: {error}", file=sys.stderr)
        return 2

    parts, loop = result["parts"], design["loop"]
    print(f"nrz k1 = {loop['k1']:.4f}")
    print(f"nrz k2 = {loop['k2']:.4f}")
    print(f"nrz ntf_peak = {result['ntf_peak']:.3f} (at most {loop['ntf_peak_max']})")
    print(f"fir k1 = {result['k1p']:.4f}")
    print(f"fir k2 = {result['k2p']:.4f}")
    for i, c in enumerate(result["compensation"]):
        print(f"fir c{i} = {c:.4f}")
    print(f"fit residual = {result['residual']:.2e}")
    print(f"gm_in = {parts.gm_in_s * 1e6:.2f} uS differential")
    print(f"i_fs = {parts.i_fs_a * 1e6:.3f} uA into each virtual ground")
    print(f"main unit = {parts.main_unit_a * 1e6:.3f} uA")
    print(f"c1 = {parts.c1_f * 1e12:.1f} pF a side")
    print(f"gm2 = {parts.gm2_s * 1e6:.3f} uS")
    print(f"c2 = {parts.c2_f * 1e12:.1f} pF")
    print(f"ra = {parts.ra_ohm / 1e6:.3f} MOhm")
    print(f"rb = {parts.rb_ohm / 1e6:.3f} MOhm")
    for i, current in enumerate(parts.comp_a):
        print(f"comp tap {i} = {current * 1e9:.2f} nA")
    print(f"k2/k1 from components = {result['ratio']:.4f} (fit {result['k2p'] / result['k1p']:.4f})")
    print(f"leak pole = {1 / (2 * math.pi * 2 * (parts.ra_ohm + parts.rb_ohm) * parts.c2_f):.1f} Hz")
    print(f"y settling tau = {parts.y_source_ohm * parts.node_f * 1e9:.1f} ns")
    for spread, value, swing1, swing2 in result["spreads"]:
        print(f"rc x {spread:.2f}: sqnr = {value:.1f} dB, peak x1 = {swing1:.3f} V a side, peak x2 = {swing2:.3f} V a side")
    return 0


if __name__ == "__main__":
    sys.exit(main())
