#!/usr/bin/env python3
"""The decimator's magnitude response, drawn from the impulse response that its RTL bench writes.

    python3 rtl/tb/decimator_response.py IMPULSE_FILE PNG

IMPULSE_FILE is decimator_rtl_impulse.txt in the run folder of benches/logic.py.
"""

import math
import os
import sys

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

DROOP_HZ = 1000.0
ALIAS_BAND_HZ = (7000.0, 9000.0)
PLOT_HZ = 32000.0
FLOOR_DB = -160.0


class ResponseError(Exception):
    pass


def read_response(path):
    """Clock frequency and impulse response, one value for each lag from zero."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ResponseError(f"{path}: cannot read ({error.strerror})")
    clock_hz = None
    response = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "#":
            if len(fields) == 3 and fields[1] == "clock_hz":
                try:
                    clock_hz = float(fields[2])
                except ValueError:
                    raise ResponseError(f"{path}:{number}: clock_hz '{fields[2]}' is not a number")
            continue
        try:
            lag, value = (int(field) for field in fields)
        except ValueError:
            raise ResponseError(f"{path}:{number}: expected 'lag value', found '{line}'")
        if lag != len(response):
            raise ResponseError(f"{path}:{number}: lag {lag} where {len(response)} was due")
        response.append(value)
    if clock_hz is None or not clock_hz > 0:
        raise ResponseError(f"{path}: no positive '# clock_hz' line")
    if not response:
        raise ResponseError(f"{path}: no impulse response")
    if sum(response) <= 0:
        raise ResponseError(f"{path}: the impulse response has no positive DC gain")
    return clock_hz, np.array(response, dtype=float)


def magnitude_db(response, clock_hz, frequencies):
    """Magnitude against the response's own DC gain, in dB."""
    lags = np.arange(len(response))
    phases = np.exp(-2j * np.pi * np.outer(np.asarray(frequencies, dtype=float), lags) / clock_hz)
    magnitude = np.abs(phases @ response) / np.sum(response)
    return 20 * np.log10(np.maximum(magnitude, 10 ** (FLOOR_DB / 20)))


def figures(response, clock_hz):
    """Droop at 1 kHz and the least attenuation over the alias band in dB, and where that lies in Hz."""
    droop = float(magnitude_db(response, clock_hz, [DROOP_HZ])[0])
    band = np.arange(ALIAS_BAND_HZ[0], ALIAS_BAND_HZ[1] + 1.0, 1.0)
    magnitude = magnitude_db(response, clock_hz, band)
    worst = int(np.argmax(magnitude))
    return droop, float(-magnitude[worst]), float(band[worst])


def draw(response, clock_hz, out):
    droop, attenuation, worst_hz = figures(response, clock_hz)
    frequencies = np.arange(0.0, PLOT_HZ + 10.0, 10.0)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(frequencies / 1e3, magnitude_db(response, clock_hz, frequencies), linewidth=0.8)
    axes.axvspan(ALIAS_BAND_HZ[0] / 1e3, ALIAS_BAND_HZ[1] / 1e3, color="0.88", zorder=0)
    axes.plot([DROOP_HZ / 1e3, worst_hz / 1e3], [droop, -attenuation], "o", markersize=4, color="C3")
    axes.annotate(f"{droop:.3f} dB at {DROOP_HZ / 1e3:g} kHz", (DROOP_HZ / 1e3, droop), xytext=(2.0, -25),
                  fontsize=8)
    axes.annotate(f"at least {attenuation:.1f} dB\nover {ALIAS_BAND_HZ[0] / 1e3:g} to {ALIAS_BAND_HZ[1] / 1e3:g} kHz",
                  (worst_hz / 1e3, -attenuation), xytext=(9.3, -110), fontsize=8)
    axes.set_xlim(0, PLOT_HZ / 1e3)
    axes.set_ylim(-140, 10)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_title(f"decimator RTL, impulse response from pairs of runs, {clock_hz / 1e3:g} kHz clock", fontsize=9)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return droop, attenuation, worst_hz


def main():
    if len(sys.argv) != 3:
        sys.exit(f"usage: {sys.argv[0]} IMPULSE_FILE PNG")
    try:
        clock_hz, response = read_response(sys.argv[1])
    except ResponseError as error:
        sys.exit(f"decimator response: {error}")
    droop, attenuation, _ = draw(response, clock_hz, sys.argv[2])
    if not (math.isfinite(droop) and math.isfinite(attenuation)):
        sys.exit("decimator response: the figures are not finite")
    print(f"droop_1khz_db = {droop:.3f}")
    print(f"alias_band_attenuation_db = {attenuation:.2f}")


if __name__ == "__main__":
    main()
