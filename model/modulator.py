"""Behavioural model of the Sabrereadout loop, with the blocks' own nonlinearity, noise and clock jitter.

Differential voltages and currents follow design/fir_fit.py.  Time runs in clock periods from
one rising edge (the comparator's decision) to the next, with the DAC edge delay_ts after it.
"""

import bisect
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import fir_fit  # noqa: E402


SUBSTEPS = 4
TONE_PHASES = 4
SIGNAL_BINS = 3
MAX_TAPS = 8


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str
    temp_c: float
    vdd_v: float
    clock_hz: float
    delay_ts: float
    poly_a: tuple
    range_v: float
    c1_f: float
    leak_hz: float
    dc_gain_db: float
    gain_at_swing_db: float
    x1_v: tuple
    i2_diff_a: tuple
    c2_f: float
    ra_ohm: float
    rb_ohm: float
    node_f: float
    main_diff_a: tuple
    comp_diff_a: tuple
    white_v2_hz: float
    flicker_v2: float
    band_v: float
    jitter_s: float
    reference_white_hz: float = 0.0
    reference_flicker: float = 0.0
    reference_band: float = 0.0
    full_scale_v: float = 0.1

    @property
    def period_s(self):
        return 1.0 / self.clock_hz

    @property
    def y_source_ohm(self):
        return self.ra_ohm * self.rb_ohm / (self.ra_ohm + self.rb_ohm)


# parameters file

SCHEMA = {
    "corner": str, "temp_c": float, "vdd_v": float, "clock_hz": float, "delay_ts": float,
    "gm_input": {"poly_a": list, "range_v": float},
    "integrator1": {"c1_f": float, "leak_hz": float, "dc_gain_db": float, "gain_at_swing_db": float},
    "integrator2": {"x1_v": list, "i_diff_a": list, "c2_f": float},
    "summer": {"ra_ohm": float, "rb_ohm": float, "node_f": float},
    "dac": {"main_diff_a": list, "comp_diff_a": list},
    "noise": {"white_v2_hz": float, "flicker_v2": float, "band_v": float},
    "dac_reference": {"white_per_hz": float, "flicker": float, "band_rms": float},
    "jitter_s": float,
}

POSITIVE = ["clock_hz", "vdd_v", "gm_input.range_v", "integrator1.c1_f", "integrator2.c2_f",
            "summer.ra_ohm", "summer.rb_ohm", "summer.node_f"]
NOT_NEGATIVE = ["integrator1.leak_hz", "noise.white_v2_hz", "noise.flicker_v2", "noise.band_v",
                "dac_reference.white_per_hz", "dac_reference.flicker", "dac_reference.band_rms", "jitter_s"]


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def checked(path, data, schema, prefix=""):
    values = {}
    for key, kind in schema.items():
        name = prefix + key
        if not isinstance(data, dict) or key not in data:
            raise ModelError(f"{path}: {name} is missing")
        value = data[key]
        if isinstance(kind, dict):
            values.update(checked(path, value, kind, name + "."))
        elif kind is str:
            if not isinstance(value, str) or not value:
                raise ModelError(f"{path}: {name} must be a name, not {value!r}")
            values[name] = value
        elif kind is list:
            if not isinstance(value, list) or not value or not all(finite(v) for v in value):
                raise ModelError(f"{path}: {name} must be a list of finite numbers, not {value!r}")
            values[name] = tuple(float(v) for v in value)
        else:
            if not finite(value):
                raise ModelError(f"{path}: {name} must be a finite number, not {value!r}")
            values[name] = float(value)
    return values


def load_parameters(path):
    """Parameters of one corner from the JSON file that the block runs write."""
    try:
        with open(path) as handle:
            data = json.load(handle)
    except FileNotFoundError:
        raise ModelError(f"{path}: no such parameters file")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not valid JSON ({error})")
    if not isinstance(data, dict):
        raise ModelError(f"{path}: the parameters must be a JSON object")
    values = checked(path, data, SCHEMA)

    for name in POSITIVE:
        if values[name] <= 0:
            raise ModelError(f"{path}: {name} must be positive, not {values[name]!r}")
    for name in NOT_NEGATIVE:
        if values[name] < 0:
            raise ModelError(f"{path}: {name} must not be negative, not {values[name]!r}")
    if not 0 < values["delay_ts"] < 1:
        raise ModelError(f"{path}: delay_ts must lie between 0 and 1 period, not {values['delay_ts']!r}")
    x1, current = values["integrator2.x1_v"], values["integrator2.i_diff_a"]
    if len(x1) < 2 or len(x1) != len(current):
        raise ModelError(f"{path}: integrator2.x1_v and integrator2.i_diff_a must be of equal length, at least 2")
    if any(b <= a for a, b in zip(x1, x1[1:])):
        raise ModelError(f"{path}: integrator2.x1_v must rise strictly")
    for name in ("dac.main_diff_a", "dac.comp_diff_a"):
        if len(values[name]) > MAX_TAPS:
            raise ModelError(f"{path}: {name} holds more than {MAX_TAPS} taps")
    noise_shape = values["noise.white_v2_hz"] + values["noise.flicker_v2"]
    if values["noise.band_v"] > 0 and noise_shape == 0:
        raise ModelError(f"{path}: noise.band_v is set but noise.white_v2_hz and noise.flicker_v2 are both zero")
    reference_shape = values["dac_reference.white_per_hz"] + values["dac_reference.flicker"]
    if values["dac_reference.band_rms"] > 0 and reference_shape == 0:
        raise ModelError(f"{path}: dac_reference.band_rms is set but dac_reference.white_per_hz and "
                         "dac_reference.flicker are both zero")

    return Parameters(
        corner=values["corner"], temp_c=values["temp_c"], vdd_v=values["vdd_v"], clock_hz=values["clock_hz"],
        delay_ts=values["delay_ts"], poly_a=values["gm_input.poly_a"], range_v=values["gm_input.range_v"],
        c1_f=values["integrator1.c1_f"], leak_hz=values["integrator1.leak_hz"],
        dc_gain_db=values["integrator1.dc_gain_db"], gain_at_swing_db=values["integrator1.gain_at_swing_db"],
        x1_v=x1, i2_diff_a=current, c2_f=values["integrator2.c2_f"], ra_ohm=values["summer.ra_ohm"],
        rb_ohm=values["summer.rb_ohm"], node_f=values["summer.node_f"], main_diff_a=values["dac.main_diff_a"],
        comp_diff_a=values["dac.comp_diff_a"], white_v2_hz=values["noise.white_v2_hz"],
        flicker_v2=values["noise.flicker_v2"], band_v=values["noise.band_v"], jitter_s=values["jitter_s"],
        reference_white_hz=values["dac_reference.white_per_hz"], reference_flicker=values["dac_reference.flicker"],
        reference_band=values["dac_reference.band_rms"])


def parameters_json(parameters):
    """The parameters in the layout of the JSON file, for writing with json.dump."""
    p = parameters
    return {
        "corner": p.corner, "temp_c": p.temp_c, "vdd_v": p.vdd_v, "clock_hz": p.clock_hz, "delay_ts": p.delay_ts,
        "gm_input": {"poly_a": list(p.poly_a), "range_v": p.range_v},
        "integrator1": {"c1_f": p.c1_f, "leak_hz": p.leak_hz, "dc_gain_db": p.dc_gain_db,
                        "gain_at_swing_db": p.gain_at_swing_db},
        "integrator2": {"x1_v": list(p.x1_v), "i_diff_a": list(p.i2_diff_a), "c2_f": p.c2_f},
        "summer": {"ra_ohm": p.ra_ohm, "rb_ohm": p.rb_ohm, "node_f": p.node_f},
        "dac": {"main_diff_a": list(p.main_diff_a), "comp_diff_a": list(p.comp_diff_a)},
        "noise": {"white_v2_hz": p.white_v2_hz, "flicker_v2": p.flicker_v2, "band_v": p.band_v},
        "dac_reference": {"white_per_hz": p.reference_white_hz, "flicker": p.reference_flicker,
                          "band_rms": p.reference_band},
        "jitter_s": p.jitter_s,
    }


def ideal_parameters(design="design/loop.toml", case="tt"):
    """The fitted loop with the drawn compensation taps at one [[case]] of the kit's R and C.

    Gm and gm2 are linear, ota1 has no leak and the input is silent.  jitter_s is the
    specification's 1 ns rms, so tone_sndr_db(ideal_parameters()) is the SNDR of the clean loop
    under the specified clock.
    """
    path = Path(design)
    if not path.is_absolute() and not path.exists():
        path = ROOT / path
    try:
        loaded = fir_fit.load(path)
    except fir_fit.DesignError as error:
        raise ModelError(str(error))
    loop = loaded["loop"]
    cases = {row["name"]: row for row in loaded["case"]}
    if case not in cases:
        raise ModelError(f"{path}: no [[case]] named {case!r} (cases: {', '.join(cases)})")

    delay = loop["excess_delay_ts"]
    k1p, k2p, compensation, _, _ = fir_fit.fit(loop["k1"], loop["k2"], int(loop["main_taps"]), delay)
    parts = fir_fit.components(loaded, k1p, k2p, compensation)
    built, _ = fir_fit.built_taps(parts, loaded["compensation"]["unit_counts"])
    kit = loaded["kit"]
    scaled = built.scaled(cases[case]["res_ohm"] / kit["res_ohm"], cases[case]["cap_f"] / kit["cap_f"])

    # gm2 stays linear far past any swing that the loop reaches
    span = 4.0
    return Parameters(
        corner=case, temp_c=27.0, vdd_v=1.8, clock_hz=float(loop["clock_hz"]), delay_ts=float(delay),
        poly_a=(0.0, scaled.gm_in_s), range_v=float(loop["full_scale_v"]), c1_f=scaled.c1_f, leak_hz=0.0,
        dc_gain_db=math.inf, gain_at_swing_db=math.inf, x1_v=(-span, span),
        i2_diff_a=(-span * scaled.gm2_s, span * scaled.gm2_s), c2_f=scaled.c2_f, ra_ohm=scaled.ra_ohm,
        rb_ohm=scaled.rb_ohm, node_f=scaled.node_f,
        main_diff_a=tuple(2 * scaled.main_unit_a for _ in range(int(loop["main_taps"]))),
        comp_diff_a=tuple(2 * current for current in scaled.comp_a), white_v2_hz=0.0, flicker_v2=0.0,
        band_v=0.0, jitter_s=1e-9, full_scale_v=float(loop["full_scale_v"]))


# input stage

def gm_current(parameters, vin):
    """Differential current of the input Gm, with the input held at the edge of its fitted range beyond it."""
    held = np.clip(np.asarray(vin, dtype=float), -parameters.range_v, parameters.range_v)
    return np.polynomial.polynomial.polyval(held, parameters.poly_a)


def hd3_db(poly_a, amplitude):
    """Third harmonic over the fundamental of sum(poly_a[k] vin^k) for vin = amplitude cos(wt), in dB.

    For poly_a = [0, a1, 0, a3] and a small a3 this tends to 20 log10(a3 A^2 / (4 a1)).
    """
    points = 64
    phase = 2 * np.pi * np.arange(points) / points
    spectrum = np.fft.rfft(np.polynomial.polynomial.polyval(amplitude * np.cos(phase), poly_a))
    fundamental, third = abs(spectrum[1]), abs(spectrum[3])
    if fundamental == 0:
        raise ModelError("the input Gm has no fundamental at this amplitude")
    if third == 0:
        return -math.inf
    return 20 * math.log10(third / fundamental)


def coloured_noise(white, flicker, band, samples, period_s, rng):
    """One value per period, shaped as white + flicker / f and scaled so that its power over 10 Hz
    to 1 kHz is exactly band squared."""
    if band == 0:
        return np.zeros(samples)
    frequencies = np.fft.rfftfreq(samples, period_s)
    density = np.zeros(len(frequencies))
    density[1:] = white + flicker / frequencies[1:]
    spectrum = np.sqrt(density) * (rng.standard_normal(len(frequencies)) + 1j * rng.standard_normal(len(frequencies)))
    spectrum[0] = 0
    if samples % 2 == 0:
        spectrum[-1] = spectrum[-1].real
    in_band = (frequencies >= 10) & (frequencies <= 1000)
    band_power = 2 * np.sum(np.abs(spectrum[in_band]) ** 2) / samples ** 2
    return np.fft.irfft(spectrum * (band / math.sqrt(band_power)), samples)


def input_noise(parameters, samples, rng):
    """Input-referred noise of the blocks with the dac's reference cancelled, one value per period."""
    p = parameters
    return coloured_noise(p.white_v2_hz, p.flicker_v2, p.band_v, samples, p.period_s, rng)


def reference_noise(parameters, samples, rng):
    """Relative noise of the dac's shared reference, one value per period.

    Every tap current, main and compensation, is the reference's copy, so each one moves by this
    same factor; the white part runs up to half the clock and folds with the taps' switching.
    """
    p = parameters
    return coloured_noise(p.reference_white_hz, p.reference_flicker, p.reference_band, samples, p.period_s, rng)


def band_power(sequence, clock_hz, band_hz=(10, 1000)):
    """Power of a sequence over a band, from its unwindowed spectrum."""
    samples = len(sequence)
    spectrum = np.fft.rfft(sequence)
    frequencies = np.fft.rfftfreq(samples, 1 / clock_hz)
    in_band = (frequencies >= band_hz[0]) & (frequencies <= band_hz[1])
    return float(2 * np.sum(np.abs(spectrum[in_band]) ** 2) / samples ** 2)


# loop

def transitions(parameters, slope):
    """Exact substep transitions of (x1, x2, y) with inputs (i_net, v_comp, i_rest).

        dx1/dt = i_net / c1 - 2 pi leak_hz x1
        dx2/dt = (slope x1 + i_rest + (x1 - x2) / (2 (Ra + Rb))) / c2
        dy/dt  = ((Rb x1 + Ra x2) / (Ra + Rb) - v_comp - y) / ((Ra || Rb) node_f)

    i_net is the input Gm's current less the main taps', v_comp the compensation voltage and
    i_rest the part of gm2's current that its slope through zero misses.
    """
    p = parameters
    leak = 1 / (2 * (p.ra_ohm + p.rb_ohm))
    weight = p.rb_ohm / (p.ra_ohm + p.rb_ohm)
    tau = p.y_source_ohm * p.node_f
    matrix = np.zeros((3, 6))

    # first integrator
    matrix[0, 0] = -2 * math.pi * p.leak_hz
    matrix[0, 3] = 1 / p.c1_f

    # second integrator with the summer's load
    matrix[1, 0] = (slope + leak) / p.c2_f
    matrix[1, 1] = -leak / p.c2_f
    matrix[1, 5] = 1 / p.c2_f

    # summing node
    matrix[2, 0] = weight / tau
    matrix[2, 1] = (1 - weight) / tau
    matrix[2, 2] = -1 / tau
    matrix[2, 4] = -1 / tau

    steps = []
    for fraction in (p.delay_ts, 1 - p.delay_ts):
        length = fraction * p.period_s / SUBSTEPS
        big = np.zeros((6, 6))
        big[:3] = matrix * length
        whole = expm(big)
        half = expm(big / 2)
        steps.append((whole[:3, :6].tolist(), half[0, 0], half[0, 3]))
    return steps, tau


def gm2_table(parameters):
    """gm2's table as segments, and the slope through zero that the exact transitions carry."""
    x, current = list(parameters.x1_v), list(parameters.i2_diff_a)
    if x[0] < 0 < x[-1]:
        slope = (np.interp(1e-3, x, current) - np.interp(-1e-3, x, current)) / 2e-3
    else:
        slope = (current[-1] - current[0]) / (x[-1] - x[0])
    slopes = [(current[i + 1] - current[i]) / (x[i + 1] - x[i]) for i in range(len(x) - 1)]
    return x, current, slopes, float(slope)


def tap_tables(parameters):
    """Main DAC current and compensation voltage for every state of the delay chain.

    Bit k of the state is bit[n - k], set for +1.
    """
    length = max(len(parameters.main_diff_a), len(parameters.comp_diff_a))
    main, comp = [], []
    for state in range(1 << length):
        signs = [1.0 if state >> k & 1 else -1.0 for k in range(length)]
        main.append(sum(a * s for a, s in zip(parameters.main_diff_a, signs)))
        comp.append(parameters.y_source_ohm * sum(a * s for a, s in zip(parameters.comp_diff_a, signs)))
    return main, comp, (1 << length) - 1


def reset_state(parameters):
    """Delay chain state during reset, q = 0101 (newest bit +1, then alternating)."""
    length = max(len(parameters.main_diff_a), len(parameters.comp_diff_a))
    return sum(1 << k for k in range(0, length, 2))


def run(parameters, vin, seed=1, noise=True, jitter=True, reset_cycles=0, lead_in=False):
    """Bits (+1/-1) and the peak |x1| and |x2| (differential) of one record.

    With noise, the input carries the blocks' noise and every tap current the reference's factor.

    The delay chain starts at its reset pattern and holds it over the first reset_cycles DAC
    edges.  With lead_in, the record starts at a falling edge, half a period ahead of the first
    decision, as the loop testbench does.
    """
    p = parameters
    vin = np.asarray(vin, dtype=float)
    samples = len(vin)
    # the third stream leaves the first two, and every record made before it, as they were
    noise_rng, jitter_rng, reference_rng = (np.random.default_rng(s) for s in np.random.SeedSequence(seed).spawn(3))
    if noise:
        vin = vin + input_noise(p, samples, noise_rng)
    drive = gm_current(p, vin).tolist()
    if noise and p.reference_band > 0:
        factor = (1 + reference_noise(p, samples, reference_rng)).tolist()
    else:
        factor = [1.0] * samples
    edges = (jitter_rng.standard_normal(samples) * p.jitter_s).tolist() if jitter and p.jitter_s > 0 else None

    table_x, table_i, table_slopes, slope = gm2_table(p)
    steps, tau = transitions(p, slope)
    main, comp, mask = tap_tables(p)
    last = len(table_x) - 1
    c1 = p.c1_f

    state = reset_state(p)
    x1 = x2 = y = 0.0
    peak1 = peak2 = 0.0
    bits = [0] * samples

    def integrate(part, current, vcomp):
        nonlocal x1, x2, y, peak1, peak2
        (r1, r2, r3), half_x1, half_drive = steps[part]
        for _ in range(SUBSTEPS):
            middle = half_x1 * x1 + half_drive * current
            if middle <= table_x[0]:
                rest = table_i[0]
            elif middle >= table_x[last]:
                rest = table_i[last]
            else:
                k = bisect.bisect_right(table_x, middle) - 1
                rest = table_i[k] + table_slopes[k] * (middle - table_x[k])
            rest -= slope * middle
            x1, x2, y = (r1[0] * x1 + r1[3] * current,
                         r2[0] * x1 + r2[1] * x2 + r2[3] * current + r2[4] * vcomp + r2[5] * rest,
                         r3[0] * x1 + r3[1] * x2 + r3[2] * y + r3[3] * current + r3[4] * vcomp + r3[5] * rest)
        peak1 = max(peak1, abs(x1))
        peak2 = max(peak2, abs(x2))

    if lead_in:
        integrate(1, drive[0] - main[state] * factor[0], comp[state] * factor[0])

    for n in range(samples):
        scale = factor[n]

        # comparator, rising edge
        bit = 1 if y >= 0 else -1
        bits[n] = bit
        integrate(0, drive[n] - main[state] * scale, comp[state] * scale)

        # delay chain, falling edge
        if n >= reset_cycles:
            new = ((state << 1) | (bit > 0)) & mask
            if edges is not None and new != state:
                # a late edge lets the old taps run on, so the difference acts as a charge on C1 and an area on y
                late = edges[n] * scale
                x1 -= (main[state] - main[new]) * late / c1
                y -= (comp[state] - comp[new]) * late / tau
            state = new

        integrate(1, drive[n] - main[state] * scale, comp[state] * scale)

    return np.array(bits, dtype=float), (peak1, peak2)


def simulate(parameters, vin, seed=1, noise=True, jitter=True):
    """Bits (+1/-1), one per clock period, for a differential input of one value per period."""
    return run(parameters, vin, seed=seed, noise=noise, jitter=jitter)[0]


def dc_mean(parameters, vin, reset_cycles=4, settle_cycles=64, measured_cycles=256, seed=1):
    """Bitstream mean over the loop testbench's window, with no noise and no jitter.

    The testbench starts at a falling edge, holds the delay chain in reset over the first
    reset_cycles falling edges and averages BS from (reset_cycles + settle_cycles) periods on.
    BS is the chain's newest bit, so the window holds the decisions taken half a period before
    each of those falling edges.
    """
    cycles = reset_cycles + settle_cycles + measured_cycles
    bits, _ = run(parameters, np.full(cycles, float(vin)), seed=seed, noise=False, jitter=False,
                  reset_cycles=reset_cycles, lead_in=True)
    first = reset_cycles + settle_cycles - 1
    return float(np.mean(bits[first:first + measured_cycles]))


# spectrum

def tone_bin(tone_hz, clock_hz, samples):
    cycles = tone_hz * samples / clock_hz
    if abs(cycles - round(cycles)) > 1e-6:
        raise ModelError(f"a {tone_hz} Hz tone makes {cycles:.4f} cycles in {samples} samples, not a whole number")
    return int(round(cycles))


def spectrum_powers(record, tone_hz, clock_hz, band_hz):
    """Blackman power spectrum of one record with its mean taken out, and the tone's and band's bins."""
    samples = len(record)
    centre = tone_bin(tone_hz, clock_hz, samples)
    window = np.blackman(samples)
    spectrum = np.abs(np.fft.rfft((record - np.mean(record)) * window)) ** 2
    frequencies = np.fft.rfftfreq(samples, 1 / clock_hz)
    in_band = (frequencies >= band_hz[0]) & (frequencies <= band_hz[1])
    signal = np.zeros(len(spectrum), dtype=bool)
    signal[max(centre - SIGNAL_BINS, 0):centre + SIGNAL_BINS + 1] = True
    if centre >= len(spectrum) or not in_band[centre]:
        raise ModelError(f"the {tone_hz} Hz tone lies outside the band {band_hz[0]} to {band_hz[1]} Hz")
    return spectrum, signal, in_band & ~signal, centre


def sndr_db(bits, tone_hz, clock_hz, band_hz=(10, 1000)):
    """SNDR in dB of a coherent tone over a band, from one record or the pooled powers of several.

    The tone must make a whole number of cycles in the record.  A Blackman window is used and
    the tone's power is summed over its bin and three either side.  Every other bin in the band
    counts as noise and distortion, and the record's mean is removed first, so an offset does
    not leak into the lowest bins.  The window's own leakage is far below any loop's figure: a
    pure -6 dBFS tone of 65536 samples gives well over 105 dB (a test holds this).
    """
    records = [bits] if np.ndim(bits) == 1 else list(bits)
    signal_power = noise_power = 0.0
    for record in records:
        spectrum, signal, noise, _ = spectrum_powers(np.asarray(record, dtype=float), tone_hz, clock_hz, band_hz)
        signal_power += spectrum[signal].sum()
        noise_power += spectrum[noise].sum()
    if noise_power == 0:
        return math.inf
    return 10 * math.log10(signal_power / noise_power)


def harmonic_db(bits, tone_hz, clock_hz, order, band_hz=(10, 1000)):
    """Power of the tone's harmonic of the given order over the fundamental's, in dB."""
    records = [bits] if np.ndim(bits) == 1 else list(bits)
    fundamental = harmonic = 0.0
    for record in records:
        spectrum, signal, _, centre = spectrum_powers(np.asarray(record, dtype=float), tone_hz, clock_hz, band_hz)
        fundamental += spectrum[signal].sum()
        harmonic += spectrum[order * centre - SIGNAL_BINS:order * centre + SIGNAL_BINS + 1].sum()
    return 10 * math.log10(harmonic / fundamental)


def coherent_tone_hz(tone_hz, clock_hz, samples):
    """The tone nearest tone_hz that makes an odd whole number of cycles in the record."""
    return (int(round(tone_hz * samples / clock_hz)) | 1) * clock_hz / samples


def tone_records(parameters, dbfs=-6, tone_hz=250, samples=65536, seed=1, noise=True, jitter=True,
                 phases=TONE_PHASES):
    """Bit records of one tone at several phases, the tone frequency used and the peak |x1| and |x2|."""
    frequency = coherent_tone_hz(tone_hz, parameters.clock_hz, samples)
    cycles = tone_bin(frequency, parameters.clock_hz, samples)
    amplitude = parameters.full_scale_v * 10 ** (dbfs / 20)
    records, peaks = [], []
    for k in range(phases):
        vin = fir_fit.tone(amplitude, cycles, samples, 2 * np.pi * k / phases)
        bits, peak = run(parameters, vin, seed=seed + k, noise=noise, jitter=jitter)
        records.append(bits)
        peaks.append(peak)
    return records, frequency, tuple(np.max(peaks, axis=0))


def tone_sndr_db(parameters, dbfs=-6, tone_hz=250, samples=65536, seed=1, noise=True, jitter=True):
    """SNDR of a tone at dbfs (full scale 100 mV differential peak) over 10 Hz to 1 kHz.

    The tone is moved to the nearest odd number of cycles in the record (257.8 Hz for 250 Hz
    and 65536 samples), so it is coherent with the window.  One record scatters by about 1 dB
    with the tone's phase, so the powers of four records at four phases are pooled.
    """
    records, frequency, _ = tone_records(parameters, dbfs, tone_hz, samples, seed, noise, jitter)
    return sndr_db(records, frequency, parameters.clock_hz)


def record_checks(parameters, dbfs=-6, tone_hz=250, samples=65536, band_hz=(10, 1000)):
    """Noise bins in the band of tone_sndr_db's record, and the SNDR of a pure tone through the same window.

    The second is the window's own leakage, which must lie far under the loop's figure.
    """
    frequency = coherent_tone_hz(tone_hz, parameters.clock_hz, samples)
    cycles = tone_bin(frequency, parameters.clock_hz, samples)
    amplitude = parameters.full_scale_v * 10 ** (dbfs / 20)
    record = fir_fit.tone(amplitude, cycles, samples, 0.0)
    _, _, noise, _ = spectrum_powers(record, frequency, parameters.clock_hz, band_hz)
    return int(noise.sum()), sndr_db(record, frequency, parameters.clock_hz, band_hz)
