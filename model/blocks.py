"""Block runs that give the behavioural model its parameters at one corner."""

import json
import math
import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import nnls


ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
DESIGN = ROOT / "design" / "loop.toml"

GM_RANGE_V = 0.14
GM_ORDER = 7
HD3_AMPLITUDE_V = 0.05
SWING_V = 0.35
NOISE_X1_MAX_V = 0.6
JITTER_S = 1e-9
BAND_HZ = (10.0, 1000.0)

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BlockError(Exception):
    pass


# decks and ngspice

def render(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z][A-Z0-9_]*)@", text)))
    if left:
        raise BlockError(f"deck template has no value for {', '.join(left)}")
    return text


def run_deck(template_name, values, directory, ngspice="ngspice", name=None):
    """Write model/decks/TEMPLATE_NAME.sp with its values filled in, run it in batch mode and return the log's path."""
    directory = Path(directory)
    name = name or template_name
    template = DECKS / f"{template_name}.sp"
    try:
        text = render(template.read_text(), dict(values, DIR=directory))
    except FileNotFoundError:
        raise BlockError(f"{template}: no such deck")
    deck = directory / f"{name}.sp"
    log = directory / f"{name}.log"
    deck.write_text(text)
    with open(log, "w") as handle:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BlockError(f"{log}: ngspice exited with {result.returncode}")
    return log


def read_figures(path, names):
    """The printed figures NAME = NUMBER of one log, each required exactly once and finite."""
    try:
        text = Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise BlockError(f"{path}: no such log")
    if re.search(r"^\s*(Error|ERROR)\b", text, re.MULTILINE):
        line = re.search(r"^\s*(?:Error|ERROR)\b.*$", text, re.MULTILINE).group(0).strip()
        raise BlockError(f"{path}: ngspice reported '{line}'")
    figures = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise BlockError(f"{path}: no figure {name}")
        if len(found) > 1:
            raise BlockError(f"{path}: figure {name} is printed {len(found)} times")
        value = float(found[0])
        if not math.isfinite(value):
            raise BlockError(f"{path}: figure {name} is {found[0]}")
        figures[name] = value
    return figures


def read_table(path, columns, rows=2):
    """A wrdata file with one scale column and its vector names in the header line.

    A complex vector fills two columns under its name, read here as name_real and name_imag.
    """
    try:
        lines = Path(path).read_text().strip().splitlines()
    except FileNotFoundError:
        raise BlockError(f"{path}: no such table")
    if not lines:
        raise BlockError(f"{path}: empty table")
    header = lines[0].split()
    names = []
    for position, name in enumerate(header):
        if position > 0 and header[position - 1] == name:
            names[-1] = f"{name}_real"
            names.append(f"{name}_imag")
        else:
            names.append(name)
    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BlockError(f"{path}: line {number} has {len(fields)} columns, the header {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BlockError(f"{path}: line {number} is not numbers")
        if not all(math.isfinite(value) for value in values):
            raise BlockError(f"{path}: line {number} holds a value that is not finite")
        data.append(values)
    if len(data) < rows:
        raise BlockError(f"{path}: {len(data)} rows, at least {rows} needed")
    data = np.array(data)
    table = {"scale": data[:, 0]}
    for column in columns:
        if column not in names[1:]:
            raise BlockError(f"{path}: no column {column}")
        table[column] = data[:, names.index(column)]
    return table


# parameters from the runs

def gm_parameters(table, amplitude_v):
    """Polynomial of i_diff against the input, the third harmonic that it gives at the tone's amplitude,
    and the fit's largest residual over the current at the edge of the range."""
    vin, current = table["scale"], table["i_diff"]
    if vin.min() > -GM_RANGE_V * 0.999 or vin.max() < GM_RANGE_V * 0.999:
        raise BlockError(f"gm sweep covers {vin.min():.3f} V to {vin.max():.3f} V, not +-{GM_RANGE_V} V")
    inside = np.abs(vin) <= GM_RANGE_V * 1.0001
    poly = np.polynomial.polynomial.polyfit(vin[inside], current[inside], GM_ORDER)
    if poly[1] <= 0:
        raise BlockError(f"gm sweep gives a slope of {poly[1]:.3e} A/V, so a positive input does not raise x1")
    residual = np.max(np.abs(current[inside] - np.polynomial.polynomial.polyval(vin[inside], poly)))
    edge = np.max(np.abs(current[inside]))
    phase = 2 * np.pi * np.arange(4096) / 4096
    spectrum = np.fft.rfft(np.polynomial.polynomial.polyval(amplitude_v * np.sin(phase), poly))
    hd3 = 20 * math.log10(abs(spectrum[3]) / abs(spectrum[1]))
    return [float(c) for c in poly], hd3, float(residual / edge)


def sweep_hd3(table, amplitude_v):
    """Third harmonic over the fundamental of the swept points themselves at the tone's amplitude, through a
    cubic spline, so that it leans on no polynomial order or range."""
    vin, current = table["scale"], table["i_diff"]
    if np.any(np.diff(vin) <= 0):
        raise BlockError("gm sweep is not monotonic in its input")
    if vin.min() > -amplitude_v or vin.max() < amplitude_v:
        raise BlockError(f"gm sweep covers {vin.min():.3f} V to {vin.max():.3f} V, short of the tone's {amplitude_v} V")
    phase = 2 * np.pi * np.arange(4096) / 4096
    spectrum = np.fft.rfft(CubicSpline(vin, current)(amplitude_v * np.sin(phase)))
    return 20 * math.log10(abs(spectrum[3]) / abs(spectrum[1]))


def integrator1_parameters(input_table, current_table):
    """c1_f and leak_hz from x1 over a test current at the virtual grounds, ota1's gain from x1 over vgp - vgn."""
    frequency = current_table["scale"]
    admittance = 1 / (current_table["z_real"] + 1j * current_table["z_imag"])
    high = (frequency >= 1e3) & (frequency <= 1e4)
    low = frequency <= 1.0
    if not high.any() or not low.any():
        raise BlockError("integrator ac run must reach below 1 Hz and cover 1 kHz to 10 kHz")
    capacitance = admittance.imag / (2 * np.pi * frequency)
    c1 = float(np.median(capacitance[high]))
    if c1 <= 0:
        raise BlockError(f"integrator ac run gives a capacitance of {c1:.3e} F")
    leak = float(np.mean(admittance.real[low])) / (2 * np.pi * c1)

    gain = np.abs(input_table["a_real"] + 1j * input_table["a_imag"])
    dc_gain = gain[0]
    below = np.nonzero(gain < dc_gain / math.sqrt(2))[0]
    if not below.size or below[0] == 0:
        raise BlockError("ota1's gain never falls 3 dB inside the integrator ac run")
    k = below[0]
    points = np.log(input_table["scale"][k - 1:k + 1]), np.log(gain[k - 1:k + 1])
    pole = math.exp(np.interp(math.log(dc_gain / math.sqrt(2)), points[1][::-1], points[0][::-1]))
    return c1, leak, 20 * math.log10(dc_gain), pole


def integrator2_parameters(dc_table, ac_table):
    x1, current = dc_table["scale"], dc_table["i_out"]
    if np.any(np.diff(x1) <= 0):
        raise BlockError("gm2 sweep is not monotonic in x1")
    if current[-1] <= current[0]:
        raise BlockError("gm2 sweep falls with x1, so a positive x1 does not raise x2")
    c2 = float(np.median(ac_table["c2_f"]))
    if c2 <= 0:
        raise BlockError(f"gm2 ac run gives a capacitance of {c2:.3e} F")
    gm = float(np.interp(0.0, x1, np.gradient(current, x1)))
    output = float(np.median(ac_table["g2_s"]))
    return [float(v) for v in x1], [float(i) for i in current], c2, gm, output


def noise_parameters(table, band_v):
    """White plus 1/f fitted to the density in relative terms, scaled so that it integrates to the .noise figure."""
    frequency, density = table["scale"], table["input_density"]
    power = density ** 2
    if np.any(power <= 0):
        raise BlockError("noise density is not positive")
    basis = np.vstack([np.ones_like(frequency), 1 / frequency]).T
    weight = 1 / power
    # neither term may be negative: where flicker noise rules the whole band, an unbounded
    # fit goes below zero in the white term
    (white, flicker), _ = nnls(basis * weight[:, None], power * weight)
    if white + flicker <= 0:
        raise BlockError(f"noise fit gives no noise (white {white:.3e}, flicker {flicker:.3e})")
    low, high = BAND_HZ
    fitted = white * (high - low) + flicker * math.log(high / low)
    scale = band_v ** 2 / fitted
    return float(white * scale), float(flicker * scale), float(scale)


def reference_parameters(quiet_table, signal_table, gm_quiet, gm_signal, tap_sum_a):
    """Relative noise of the dac's shared reference, white plus 1/f, from the two dac states of the noise run.

    The quiet state (1010, 0 V in) cancels the reference and the signal state (1111, full scale
    in) carries it on all four taps, so the difference of the two, taken back to current at the
    virtual grounds with each state's own Gm, is the reference's part at the full tap sum.
    Returns the white density (1/Hz), the 1/f coefficient and the rms over the band.
    """
    frequency = quiet_table["scale"]
    if len(signal_table["scale"]) != len(frequency) or np.any(np.abs(signal_table["scale"] / frequency - 1) > 1e-9):
        raise BlockError("the two noise runs are not on the same frequencies")
    if tap_sum_a <= 0 or gm_quiet <= 0 or gm_signal <= 0:
        raise BlockError(f"reference noise needs a positive Gm and tap sum, not {gm_quiet:.3e}, {gm_signal:.3e}, {tap_sum_a:.3e}")
    quiet = (quiet_table["input_density"] * gm_quiet) ** 2
    signal = (signal_table["input_density"] * gm_signal) ** 2
    relative = (signal - quiet) / tap_sum_a ** 2
    band = float(np.sum(np.diff(frequency) * (relative[1:] + relative[:-1]) / 2))
    if band <= 0:
        raise BlockError(f"the signal state gives no more noise than the quiet one ({band:.3e} over the band), "
                         "so the reference's part cannot be sized")

    # the difference may dip under zero at single points, so the fit is weighted by the signal state's power
    basis = np.vstack([np.ones_like(frequency), 1 / frequency]).T
    weight = tap_sum_a ** 2 / signal
    (white, flicker), _ = nnls(basis * weight[:, None], relative * weight)
    low, high = BAND_HZ
    fitted = white * (high - low) + flicker * math.log(high / low)
    if fitted <= 0:
        raise BlockError(f"reference noise fit gives no noise (white {white:.3e}, flicker {flicker:.3e})")
    scale = band / fitted
    return float(white * scale), float(flicker * scale), math.sqrt(band)


def dac_parameters(figures):
    main = [figures[f"main{k}_a"] for k in range(4)]
    comp = [figures[f"comp{k}_a"] for k in range(4)]
    if min(main) <= 0 or min(comp) <= 0:
        raise BlockError(f"dac run gives a tap that does not oppose its decision (main {main}, comp {comp})")
    return main, comp


def summer_parameters(figures, table):
    """Ra and Rb, and node_f from the low-frequency phase of y over x1, which is the Elmore delay of the node."""
    ra, rb = figures["ra_ohm"], figures["rb_ohm"]
    if ra <= 0 or rb <= 0:
        raise BlockError(f"summer run gives Ra = {ra:.3e}, Rb = {rb:.3e}")
    response = table["h_real"][0] + 1j * table["h_imag"][0]
    tau = -np.angle(response) / (2 * np.pi * table["scale"][0])
    if abs(abs(response) - rb / (ra + rb)) > 0.01 or not 0 < tau < 1e-5:
        raise BlockError(f"summer ac run gives y/x1 = {abs(response):.4f} and a lag of {tau:.3e} s at {table['scale'][0]:.3g} Hz")
    return ra, rb, float(tau * (ra + rb) / (ra * rb))


# the whole set

def corner():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BlockError(f"{', '.join(missing)} not set, so the corner is unknown")
    return dict(directory=Path(os.environ["SIGNOFF_DIR"]), header=os.environ["SIGNOFF_HEADER"],
                netlist=os.environ["SIGNOFF_NETLIST"], name=os.environ["SIGNOFF_CORNER"],
                temp_c=float(os.environ["SIGNOFF_TEMP"]), vdd_v=float(os.environ["SIGNOFF_VDD"]))


def design_loop():
    with open(DESIGN, "rb") as handle:
        data = tomllib.load(handle)
    loop = data["loop"]
    return dict(clock_hz=float(loop["clock_hz"]), delay_ts=float(loop["excess_delay_ts"]),
                full_scale_v=float(loop["full_scale_v"]))


def run_blocks(site, ngspice="ngspice"):
    """Every block run at the site's corner. Returns the nominal parameters, the mismatch draw and the figures."""
    directory = site["directory"] / "blocks"
    directory.mkdir(parents=True, exist_ok=True)
    loop = design_loop()
    common = dict(HEADER=site["header"], NETLIST=site["netlist"], ROOT=ROOT, VDD=site["vdd_v"], GM_RANGE=GM_RANGE_V,
                  FULL_SCALE=loop["full_scale_v"], HD3_AMPLITUDE=HD3_AMPLITUDE_V)
    figures = {}

    # one ngspice process for each deck, all at once; the dac runs and the held transient need
    # the virtual grounds' operating point, which the fast sweep deck prints
    with ThreadPoolExecutor(max_workers=4) as pool:
        def start(template, values=common, **keywords):
            return pool.submit(run_deck, template, values, directory, ngspice, **keywords)

        runs = {name: start(name) for name in ("gm_input", "gm_sweep", "gm2", "noise", "summer")}
        runs["integrator1"] = start("integrator1", dict(common, SWING=SWING_V))
        vg_cm = read_figures(runs["gm_sweep"].result(), ["vg_cm"])["vg_cm"]
        runs["gm_held"] = start("gm_held", dict(common, VG_CM=f"{vg_cm:.6f}"))
        for label, line in (("nominal", ""), ("mismatch", ".param MC_MM_SWITCH=1")):
            runs[f"dac_taps_{label}"] = start("dac_taps", dict(common, MISMATCH=line, VG_CM=f"{vg_cm:.6f}"),
                                              name=f"dac_taps_{label}")
        logs = {name: run.result() for name, run in runs.items()}

    operating = read_figures(logs["gm_input"], ["vg_cm", "hd3_dbc", "hd3_x1_dbc"])
    held = read_figures(logs["gm_held"], ["hd3_held_dbc"])
    sweep = read_table(directory / "gm_input_dc.txt", ["i_diff"], 11)

    # take the model's hd3 at the transient's own 50 mV, because -6 dBFS of the loop
    # (50.12 mV) would add 0.04 dB to the model's side alone
    poly, hd3_model, residual = gm_parameters(sweep, HD3_AMPLITUDE_V)
    figures.update(gm_in_us=poly[1] * 1e6, gm_range_mv=GM_RANGE_V * 1e3, gm_fit_residual_ppm=residual * 1e6,
                   hd3_transistor_dbc=operating["hd3_dbc"], hd3_model_dbc=hd3_model,
                   hd3_sweep_dbc=sweep_hd3(sweep, HD3_AMPLITUDE_V), hd3_held_dbc=held["hd3_held_dbc"],
                   hd3_x1_dbc=operating["hd3_x1_dbc"], vg_cm_v=operating["vg_cm"])

    swing = read_figures(logs["integrator1"], ["gain_high_db", "gain_low_db"])
    c1, leak, dc_gain, pole = integrator1_parameters(
        read_table(directory / "integrator1_input.txt", ["a_real", "a_imag"], 20),
        read_table(directory / "integrator1_current.txt", ["z_real", "z_imag"], 20))
    gain_at_swing = min(swing["gain_high_db"], swing["gain_low_db"])
    figures.update(c1_pf=c1 * 1e12, leak_hz=leak, ota1_dc_gain_db=dc_gain, ota1_pole_hz=pole,
                   ota1_gain_at_swing_db=gain_at_swing)

    x1, current, c2, gm2, output = integrator2_parameters(read_table(directory / "gm2_dc.txt", ["i_out"], 11),
                                                          read_table(directory / "gm2_ac.txt", ["c2_f", "g2_s"], 1))
    figures.update(gm2_us=gm2 * 1e6, c2_pf=c2 * 1e12, gm2_output_ns=output * 1e9)

    states = read_figures(logs["noise"], ["band_v", "band_signal_v", "x1_op_v", "x1_signal_op_v"])
    for name in ("x1_op_v", "x1_signal_op_v"):
        # a railed integrator would void both estimates
        if abs(states[name]) > NOISE_X1_MAX_V:
            raise BlockError(f"{logs['noise']}: {name} is {states[name]:.3f} V, outside +-{NOISE_X1_MAX_V} V")
    band = states["band_v"]
    quiet_table = read_table(directory / "noise.txt", ["input_density"], 10)
    white, flicker, scale = noise_parameters(quiet_table, band)
    figures.update(noise_band_uv=band * 1e6, noise_white_nv_rthz=math.sqrt(white) * 1e9,
                   noise_flicker_nv_rthz_1hz=math.sqrt(flicker) * 1e9, noise_fit_scale=scale,
                   noise_signal_band_uv=states["band_signal_v"] * 1e6)

    taps = {}
    keys = [f"main{k}_a" for k in range(4)] + [f"comp{k}_a" for k in range(4)]
    for label in ("nominal", "mismatch"):
        taps[label] = dac_parameters(read_figures(logs[f"dac_taps_{label}"], keys))
    shift = max(abs(a / b - 1) for a, b in zip(taps["mismatch"][0] + taps["mismatch"][1], taps["nominal"][0] + taps["nominal"][1]))
    if shift == 0:
        raise BlockError("the mismatch draw leaves every tap current as it was, so MC_MM_SWITCH did not take")
    figures.update(main_diff_ua=float(np.mean(taps["nominal"][0])) * 1e6,
                   comp_unit_na=sum(taps["nominal"][1]) / (2 * 19) * 1e9,
                   tap_mismatch_max_pct=shift * 100)

    gm_signal = float(np.polynomial.polynomial.polyval(loop["full_scale_v"], np.polynomial.polynomial.polyder(poly)))
    reference = reference_parameters(quiet_table, read_table(directory / "noise_signal.txt", ["input_density"], 10),
                                     poly[1], gm_signal, sum(taps["nominal"][0]))
    figures.update(reference_white_ppm_rthz=math.sqrt(reference[0]) * 1e6,
                   reference_flicker_ppm_rthz_1hz=math.sqrt(reference[1]) * 1e6,
                   reference_band_ppm=reference[2] * 1e6)

    ra, rb, node = summer_parameters(read_figures(logs["summer"], ["ra_ohm", "rb_ohm"]),
                                     read_table(directory / "summer_ac.txt", ["h_real", "h_imag"], 2))
    figures.update(ra_mohm=ra * 1e-6, rb_mohm=rb * 1e-6, node_ff=node * 1e15)

    parameters = {
        "corner": site["name"], "temp_c": site["temp_c"], "vdd_v": site["vdd_v"],
        "clock_hz": loop["clock_hz"], "delay_ts": loop["delay_ts"],
        "gm_input": {"poly_a": poly, "range_v": GM_RANGE_V},
        "integrator1": {"c1_f": c1, "leak_hz": leak, "dc_gain_db": dc_gain, "gain_at_swing_db": gain_at_swing},
        "integrator2": {"x1_v": x1, "i_diff_a": current, "c2_f": c2},
        "summer": {"ra_ohm": ra, "rb_ohm": rb, "node_f": node},
        "dac": {"main_diff_a": taps["nominal"][0], "comp_diff_a": taps["nominal"][1]},
        "noise": {"white_v2_hz": white, "flicker_v2": flicker, "band_v": band},
        "dac_reference": {"white_per_hz": reference[0], "flicker": reference[1], "band_rms": reference[2]},
        "jitter_s": JITTER_S,
    }
    drawn = json.loads(json.dumps(parameters))
    drawn["dac"] = {"main_diff_a": taps["mismatch"][0], "comp_diff_a": taps["mismatch"][1]}
    return parameters, drawn, figures


def write_parameters(parameters, path):
    Path(path).write_text(json.dumps(parameters, indent=2) + "\n")
