"""SNDR and HD3 of the long transistor loops with a tone, beside the model on the same input."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import modulator  # noqa: E402

CLOCK_HZ = 512e3
RESET_CYCLES = 4
SETTLE_CYCLES = 64
BAND_HZ = (10, 1000)
SIGNAL_BINS = 1

# name, run folder under build/spectrum, deck, corner folder, parameters, dBFS, tone, cycles
CASES = [
    ("tt_6dbfs", "spectrum_6dbfs", "tt", "tt", -6, 250, 8192),
    ("highest_rc_6dbfs", "spectrum_6dbfs", "slow_cold_temp_85.0", "highest_rc", -6, 250, 8192),
    ("highest_rc_8dbfs", "spectrum_8dbfs", "slow_cold_temp_85.0", "highest_rc", -8, 250, 8192),
    ("tt_3dbfs", "spectrum_3dbfs", "tt", "tt", -3, 500, 4096),
]


class SpectrumError(Exception):
    pass


# ngspice raw file

def read_raw(path):
    """Vectors of a real binary raw file that ngspice wrote, by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SpectrumError(f"{path}: no such raw file")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpectrumError(f"{path}: no 'Binary:' line, not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace")

    def field(name):
        found = re.search(rf"^{name}:\s*(.+)$", header, flags=re.MULTILINE)
        if not found:
            raise SpectrumError(f"{path}: no '{name}:' line in the header")
        return found.group(1).strip()

    if field("Flags") != "real":
        raise SpectrumError(f"{path}: flags '{field('Flags')}', only real vectors are read")
    try:
        count, points = int(field("No. Variables")), int(field("No. Points"))
    except ValueError:
        raise SpectrumError(f"{path}: the variable or point count is not a number")
    names = re.findall(r"^\t\d+\t(\S+)\t\S+$", header.split("Variables:", 1)[-1], flags=re.MULTILINE)
    if len(names) != count:
        raise SpectrumError(f"{path}: {len(names)} variables listed, {count} announced")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise SpectrumError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {name.lower(): table[:, k].copy() for k, name in enumerate(names)}


def decisions(time, bitstream, vdd, first, count, clock_hz=CLOCK_HZ):
    """Decisions first to first + count - 1 as +1/-1, read from BS at the rising edge after each.

    The comparator decides at (n + 1/2) periods and the chain puts that bit on BS at the next
    falling edge, so BS at rising edge n + 1 carries decision n, half a period clear of its edges.
    """
    period = 1 / clock_hz
    instants = (np.arange(first, first + count) + 1.5) * period
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise SpectrumError("the time vector is not rising")
    if instants[-1] > time[-1]:
        raise SpectrumError(f"the run ends at {time[-1] * 1e6:.1f} us, before decision {first + count - 1} is read")
    levels = np.interp(instants, time, bitstream)
    unsettled = np.abs(levels - vdd / 2) < 0.4 * vdd
    if np.any(unsettled):
        raise SpectrumError(f"BS is between its levels at {int(unsettled.sum())} of {count} readings")
    return np.where(levels > vdd / 2, 1.0, -1.0)


def peak_a_side(time, positive, negative, start):
    chosen = time >= start
    return float(np.max(np.abs(positive[chosen] - negative[chosen])) / 2)


# estimator

def tone_bin(tone_hz, samples, clock_hz=CLOCK_HZ):
    cycles = tone_hz * samples / clock_hz
    if abs(cycles - round(cycles)) > 1e-9 or round(cycles) < 2:
        raise SpectrumError(f"a {tone_hz} Hz tone makes {cycles:.4f} cycles in {samples} samples, not a whole number from 2 on")
    return int(round(cycles))


def power_spectrum(record):
    """Power spectrum with a periodic Hann window, mean removed; a coherent tone fills its bin and one either side."""
    samples = len(record)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(samples) / samples)
    return np.abs(np.fft.rfft((record - np.mean(record)) * window)) ** 2


def figures(record, tone_hz, clock_hz=CLOCK_HZ, band_hz=BAND_HZ):
    """SNDR with the noise from the band's second bin on, the same over the whole band, and HD3.

    The first bin lies in the window's main lobe around DC, where a record's residual DC reads
    in some records and not in others. So the noise is the mean power of the band's bins from
    the second on, less the tone's, times the count of every noise bin in the band.
    """
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or len(record) < 64 or not np.all(np.isfinite(record)):
        raise SpectrumError("a record must be one row of at least 64 finite values")
    samples = len(record)
    spectrum = power_spectrum(record)
    centre = tone_bin(tone_hz, samples, clock_hz)
    resolution = clock_hz / samples
    low, high = max(1, math.ceil(band_hz[0] / resolution)), math.floor(band_hz[1] / resolution)
    if not low < centre <= high:
        raise SpectrumError(f"the {tone_hz} Hz tone lies outside {band_hz[0]} to {band_hz[1]} Hz")

    signal_bins = set(range(centre - SIGNAL_BINS, centre + SIGNAL_BINS + 1))
    noise_bins = [k for k in range(low, high + 1) if k not in signal_bins]
    later_bins = [k for k in noise_bins if k > low]
    signal = spectrum[sorted(signal_bins)].sum()
    noise_later = spectrum[later_bins].mean() * len(noise_bins)
    noise_whole = spectrum[noise_bins].sum()
    third = spectrum[3 * centre - SIGNAL_BINS:3 * centre + SIGNAL_BINS + 1].sum()

    def ratio_db(power):
        return math.inf if power == 0 else 10 * math.log10(signal / power)

    return {
        "sndr_db": ratio_db(noise_later),
        "sndr_whole_band_db": ratio_db(noise_whole),
        "hd3_dbc": -ratio_db(third),
        "hd3_in_band": 3 * centre <= high,
        "mean": float(np.mean(record)),
    }


# cases

def differential_input(amplitude, tone_hz, count, clock_hz=CLOCK_HZ):
    """The deck's sensor tone, one value for the period after each decision, taken at its middle."""
    return amplitude * np.sin(2 * np.pi * tone_hz * (np.arange(count) + 1) / clock_hz)


def transistor_case(directory, cycles, vdd):
    vectors = read_raw(directory / "spectrum.raw")
    for name in ("time", "v(bs)", "v(xdut.x1p)", "v(xdut.x1n)", "v(xdut.x2p)", "v(xdut.x2n)"):
        if name not in vectors:
            raise SpectrumError(f"{directory / 'spectrum.raw'}: no vector {name}")
    time = vectors["time"]
    first = RESET_CYCLES + SETTLE_CYCLES
    bits = decisions(time, vectors["v(bs)"], vdd, first, cycles)
    start = first / CLOCK_HZ
    return bits, (peak_a_side(time, vectors["v(xdut.x1p)"], vectors["v(xdut.x1n)"], start),
                  peak_a_side(time, vectors["v(xdut.x2p)"], vectors["v(xdut.x2n)"], start))


def model_case(parameters, dbfs, tone_hz, cycles):
    first = RESET_CYCLES + SETTLE_CYCLES
    amplitude = parameters.full_scale_v * 10 ** (dbfs / 20)
    vin = differential_input(amplitude, tone_hz, first + cycles)
    bits, peaks = modulator.run(parameters, vin, noise=False, jitter=False, reset_cycles=RESET_CYCLES, lead_in=True)
    return bits[first:], (peaks[0] / 2, peaks[1] / 2)


def run_folder(runs, name, deck, corner):
    return Path(runs) / name / "spec" / deck / corner


def vdd_of(directory):
    log = (directory / "run.sp").read_text() if (directory / "run.sp").exists() else ""
    found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", log, flags=re.MULTILINE)
    if not found:
        raise SpectrumError(f"{directory / 'run.sp'}: no '.param vdd=' line")
    return float(found.group(1))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/spectrum")
    parser.add_argument("--parameters", nargs=2, action="append", metavar=("NAME", "JSON"), required=True,
                        help="model parameters for each corner name of the cases (tt, highest_rc)")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--plot")
    arguments = parser.parse_args()

    parameters = {name: modulator.load_parameters(path) for name, path in arguments.parameters}
    rows, plotted = [], {}
    failed = False
    for name, deck, corner, site, dbfs, tone_hz, cycles in CASES:
        directory = run_folder(arguments.runs, name, deck, corner)
        try:
            if site not in parameters:
                raise SpectrumError(f"no model parameters given for {site}")
            transistor_bits, transistor_peaks = transistor_case(directory, cycles, vdd_of(directory))
            model_bits, model_peaks = model_case(parameters[site], dbfs, tone_hz, cycles)
        except (SpectrumError, modulator.ModelError, OSError) as error:
            print(f"{name}: {error}")
            failed = True
            continue
        for source, bits, peaks in (("transistors", transistor_bits, transistor_peaks),
                                    ("model", model_bits, model_peaks)):
            result = figures(bits, tone_hz)
            rows.append({"case": name, "source": source, "dbfs": dbfs, "tone_hz": tone_hz, "cycles": cycles,
                         "sndr_db": round(result["sndr_db"], 2),
                         "sndr_whole_band_db": round(result["sndr_whole_band_db"], 2),
                         "hd3_dbc": round(result["hd3_dbc"], 2), "hd3_in_band": result["hd3_in_band"],
                         "x1_peak_v": round(peaks[0], 4), "x2_peak_v": round(peaks[1], 4)})
            print(" ".join(f"{key}={value}" for key, value in rows[-1].items()))
            plotted.setdefault(name, {})[source] = bits

    if rows:
        with open(arguments.csv, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
    if arguments.plot and plotted:
        plot(plotted, arguments.plot)
    return 1 if failed or not rows else 0


def plot(plotted, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = [name for name in ("tt_6dbfs", "highest_rc_8dbfs") if name in plotted]
    figure, axes = plt.subplots(len(names), 1, figsize=(6.4, 2.6 * len(names)), squeeze=False)
    for axis, name in zip(axes[:, 0], names):
        for source, style in (("transistors", "-"), ("model", "--")):
            if source not in plotted[name]:
                continue
            bits = plotted[name][source]
            spectrum = power_spectrum(bits)
            frequencies = np.arange(len(spectrum)) * CLOCK_HZ / len(bits)
            full_scale = (np.sum(0.5 - 0.5 * np.cos(2 * np.pi * np.arange(len(bits)) / len(bits))) / 2) ** 2
            axis.semilogx(frequencies[1:], 10 * np.log10(spectrum[1:] / full_scale + 1e-30), style, linewidth=0.7,
                          label=source)
        axis.axvline(BAND_HZ[1], color="grey", linewidth=0.5)
        axis.set_xlim(50, CLOCK_HZ / 2)
        axis.set_ylim(-160, 5)
        axis.set_ylabel("dBFS")
        axis.set_title(name.replace("_", " "), fontsize=9)
        axis.legend(fontsize=8, loc="lower right")
    axes[-1, 0].set_xlabel("frequency (Hz)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    sys.exit(main())
