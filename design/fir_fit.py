#!/usr/bin/env python3
"""FIR DAC coefficient fit and component values of the Sabrereadout loop.

Time is in clock periods.  The loop filter seen from a DAC pulse to the
comparator input is k1/s + k2/s^2, sampled at the rising edge.
"""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, replace

import numpy as np
from scipy.linalg import expm


TONE_PHASES = 4
DC_SAMPLES = 4096
DC_SETTLE = 256


class DesignError(Exception):
    pass


REQUIRED = {
    "loop": ["clock_hz", "band_hz", "full_scale_v", "excess_delay_ts", "k1", "k2", "ntf_peak_max", "main_taps"],
    "front_end": ["rdeg_ohm", "gm_s", "c1_f"],
    "second_integrator": ["c2_f"],
    "summer": ["ra_ohm", "rb_ohm", "node_f"],
    "checks": ["swing_max_v", "tone_dbfs", "tone_hz", "dc_v", "samples"],
    "kit": ["res_ohm", "cap_f"],
    "bias": ["vref_v", "rref_units", "main_units_per_tap", "reference_units"],
    "compensation": ["unit_counts"],
}
CASE_KEYS = ["res_ohm", "cap_f"]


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
    cases = data.get("case")
    if not isinstance(cases, list) or not cases:
        raise DesignError(f"{path}: no [[case]] of the kit's R and C")
    for case in cases:
        if not isinstance(case, dict) or not isinstance(case.get("name"), str):
            raise DesignError(f"{path}: every [[case]] needs a name")
        for key in CASE_KEYS:
            value = case.get(key)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
                raise DesignError(f"{path}: case {case['name']} needs a positive {key}, not {value!r}")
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

    def scaled(self, r, c):
        """The same circuit with every resistor of the kit scaled by r and every capacitor by c.

        Gm, Gm2 and every current set from VREF across a resistor go as 1/r.
        """
        return replace(self, gm_in_s=self.gm_in_s / r, i_fs_a=self.i_fs_a / r, c1_f=self.c1_f * c,
                       gm2_s=self.gm2_s / r, c2_f=self.c2_f * c, ra_ohm=self.ra_ohm * r, rb_ohm=self.rb_ohm * r,
                       comp_a=[current / r for current in self.comp_a], main_unit_a=self.main_unit_a / r)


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


def built_taps(parts, counts):
    """The same design with each compensation tap a whole number of one unit, the unit from a least-squares fit."""
    if len(counts) != len(parts.comp_a) or min(counts) < 0 or sum(counts) == 0:
        raise DesignError(f"unit_counts must give {len(parts.comp_a)} counts of compensation units, not {counts}")
    unit = sum(n * c for n, c in zip(counts, parts.comp_a)) / sum(n * n for n in counts)
    return replace(parts, comp_a=[n * unit for n in counts]), unit


def recomputed_ratio(parts):
    """k2'/k1' from the component values alone, with the summer's load on x2."""
    gm2_effective = parts.gm2_s + 1.0 / (2 * (parts.ra_ohm + parts.rb_ohm))
    return gm2_effective * parts.period_s / parts.c2_f * parts.ra_ohm / parts.rb_ohm


def step_matrices(parts, delay):
    """Exact transitions of (x1, x2, y) over the parts of a period before and after the DAC edge.

    The inputs are the current into the first integrator and the compensation voltage at y.
    """
    leak = 1 / (2 * (parts.ra_ohm + parts.rb_ohm))
    weight = parts.rb_ohm / (parts.ra_ohm + parts.rb_ohm)
    tau = parts.y_source_ohm * parts.node_f
    matrix = np.array([[0.0, 0.0, 0.0],
                       [(parts.gm2_s + leak) / parts.c2_f, -leak / parts.c2_f, 0.0],
                       [weight / tau, (1 - weight) / tau, -1 / tau]])
    drive = np.array([[1 / parts.c1_f, 0.0], [0.0, 0.0], [0.0, -1 / tau]])
    steps = {}
    for name, fraction in (("early", delay), ("late", 1 - delay)):
        big = np.zeros((5, 5))
        big[:3, :3], big[:3, 3:] = matrix * fraction * parts.period_s, drive * fraction * parts.period_s
        exponential = expm(big)
        steps[name] = (exponential[:3, :3], exponential[:3, 3:])
    return steps


def dac_step(parts, delay):
    """Change of x1 (differential) over one period of full-scale DAC current."""
    steps = step_matrices(parts, delay)
    return 2 * parts.i_fs_a * (steps["early"][1][0, 0] + steps["late"][1][0, 0])


def simulate(parts, taps, delay, vin):
    """Behavioural loop in volts, exact between DAC edges, y lagging through the summer's RC.

    Returns bits (+-1) and the peak |x1| and |x2| a side.
    """
    steps = step_matrices(parts, delay)
    comp = [2 * parts.y_source_ohm * current for current in parts.comp_a]
    state = np.zeros(3)
    history = np.zeros(len(taps) + len(comp) + 2)
    bits = np.zeros(len(vin))
    peak = np.zeros(2)
    for n, drive in enumerate(parts.gm_in_s * np.asarray(vin, dtype=float)):
        bit = 1.0 if state[2] >= 0 else -1.0
        bits[n] = bit
        for name, shifted in (("early", history), ("late", np.concatenate(([bit], history[:-1])))):
            dac = 2 * parts.i_fs_a * sum(t * shifted[i] for i, t in enumerate(taps))
            vcomp = sum(c * shifted[i] for i, c in enumerate(comp))
            transition, gain = steps[name]
            state = transition @ state + gain @ np.array([drive - dac, vcomp])
            peak = np.maximum(peak, np.abs(state[:2]))
        history = np.concatenate(([bit], history[:-1]))
    return bits, peak / 2


def tone(amplitude, cycles, samples, phase=0.0):
    return amplitude * np.sin(2 * np.pi * cycles * (np.arange(samples) + 0.5) / samples + phase)


def band_powers(bits, tone_cycles, clock_hz, band_hz):
    """Tone power and in-band noise power of one record, Blackman window."""
    samples = len(bits)
    window = np.blackman(samples)
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    frequencies = np.arange(len(spectrum)) * clock_hz / samples
    signal_bins = np.arange(tone_cycles - 3, tone_cycles + 4)
    in_band = (frequencies >= band_hz[0]) & (frequencies <= band_hz[1])
    in_band[signal_bins] = False
    return spectrum[signal_bins].sum(), spectrum[in_band].sum()


def sqnr(records, tone_cycles, clock_hz, band_hz):
    """SQNR over one or more records, from their summed tone and noise powers."""
    if np.ndim(records) == 1:
        records = [records]
    powers = np.array([band_powers(bits, tone_cycles, clock_hz, band_hz) for bits in records])
    return 10 * math.log10(powers[:, 0].sum() / powers[:, 1].sum())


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
    built, comp_unit = built_taps(parts, design["compensation"]["unit_counts"])

    samples = int(checks["samples"])
    tone_cycles = int(round(checks["tone_hz"] / loop["clock_hz"] * samples)) | 1
    amplitude = loop["full_scale_v"] * 10 ** (checks["tone_dbfs"] / 20)
    # one record scatters by about 1 dB from the tone's phase, so records at several phases are pooled
    sines = [tone(amplitude, tone_cycles, samples, 2 * np.pi * k / TONE_PHASES) for k in range(TONE_PHASES)]
    kit = design["kit"]
    cases = []
    for case in design["case"]:
        r, c = case["res_ohm"] / kit["res_ohm"], case["cap_f"] / kit["cap_f"]
        scaled = built.scaled(r, c)
        runs = [simulate(scaled, taps, delay, sine) for sine in sines]
        row = dict(name=case["name"], r=r, c=c,
                   sqnr=sqnr([bits for bits, _ in runs], tone_cycles, loop["clock_hz"], loop["band_hz"]),
                   x1=max(swing[0] for _, swing in runs), x2=max(swing[1] for _, swing in runs))
        for sign, label in ((1, "positive"), (-1, "negative")):
            bits, swing = simulate(scaled, taps, delay, np.full(DC_SAMPLES, sign * checks["dc_v"]))
            row[label] = dict(mean=float(np.mean(bits[DC_SETTLE:])), x1=swing[0], x2=swing[1])
        cases.append(row)
    return dict(nrz=nrz, ntf_peak=peak, k1p=k1p, k2p=k2p, compensation=compensation, taps=taps, residual=residual,
                parts=parts, built=built, comp_unit=comp_unit, ratio=ratio, cases=cases)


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
    counts = design["compensation"]["unit_counts"]
    print(f"comp unit = {result['comp_unit'] * 1e9:.3f} nA, taps of {', '.join(str(n) for n in counts)} units")
    bias, kit = design["bias"], design["kit"]
    iref = bias["vref_v"] / (bias["rref_units"] * kit["res_ohm"])
    drawn = loop["main_taps"] * bias["main_units_per_tap"] / bias["reference_units"]
    print(f"iref = {iref * 1e6:.3f} uA")
    print(f"main full scale over iref = {parts.i_fs_a / iref:.4f} (array {drawn:.4f}, {100 * (drawn * iref / parts.i_fs_a - 1):+.2f}%)")
    print(f"k2/k1 from components = {result['ratio']:.4f} (fit {result['k2p'] / result['k1p']:.4f})")
    print(f"leak pole = {1 / (2 * math.pi * 2 * (parts.ra_ohm + parts.rb_ohm) * parts.c2_f):.1f} Hz")
    print(f"y settling tau = {parts.y_source_ohm * parts.node_f * 1e9:.1f} ns")
    for case in result["cases"]:
        print(f"case {case['name']}: r x {case['r']:.3f}, c x {case['c']:.3f}, r x c = {case['r'] * case['c']:.3f}")
        print(f"  tone: sqnr = {case['sqnr']:.1f} dB, peak x1 = {case['x1']:.3f} V a side, peak x2 = {case['x2']:.3f} V a side")
        for label in ("positive", "negative"):
            dc = case[label]
            print(f"  {label} dc: mean = {dc['mean']:+.3f}, peak x1 = {dc['x1']:.3f} V a side, peak x2 = {dc['x2']:.3f} V a side")
    return 0


if __name__ == "__main__":
    sys.exit(main())
