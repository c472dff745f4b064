#!/usr/bin/env python3
"""The datasheet's curves, drawn from the runs' own output.

    python3 model/plots.py RUN_FOLDER SWEEP_CSV OUT_FOLDER

RUN_FOLDER is the folder of one model_extreme run (it holds parameters_mismatch.json and
blocks/noise.txt), SWEEP_CSV the file that model/sweep.py wrote. Each PNG's caption in the
datasheet names this script as its generator.
"""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import modulator  # noqa: E402

BAND_HZ = (10.0, 1000.0)
SAMPLES = 65536


def spectrum(parameters, out):
    """One record of the bitstream with a -6 dBFS tone, Blackman window, in dB under full scale."""
    records, frequency, _ = modulator.tone_records(parameters, -6, 250, SAMPLES, phases=1)
    record = records[0]
    window = np.blackman(SAMPLES)
    # a full-scale sine in the bitstream (+-1) reads 0 dBFS
    power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2 / (np.sum(window) / 2) ** 2
    hz = np.fft.rfftfreq(SAMPLES, 1 / parameters.clock_hz)
    sndr = modulator.sndr_db(records, frequency, parameters.clock_hz)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(hz[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axes.axvspan(*BAND_HZ, color="0.9", zorder=0)
    axes.set_xlim(hz[1], parameters.clock_hz / 2)
    axes.set_ylim(-180, 0)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"bitstream, {frequency:.1f} Hz at -6 dBFS, {parameters.corner} at {parameters.temp_c:g} C: "
                   f"SNDR {sndr:.1f} dB", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return sndr


def sweep(path, out):
    rows = []
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        rows.append((float(row["dbfs"]), float(row["sndr_db"]), row["status"]))
    if not rows:
        raise SystemExit(f"plots: {path} holds no rows")
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    good = [(d, s) for d, s, status in rows if status == "ok"]
    bad = [(d, s) for d, s, status in rows if status != "ok"]
    axes.plot(*zip(*good), "o-", markersize=3, label="model")
    if bad:
        axes.plot(*zip(*bad), "x", color="C3", label="beyond a swing or the Gm range")
    axes.plot([-6], [75], "v", color="0.3", label="limit, 75 dB at -6 dBFS")
    axes.set_xlabel("input amplitude (dBFS, 100 mV differential peak)")
    axes.set_ylabel("SNDR, 10 Hz to 1 kHz (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def noise(path, parameters, out):
    table = np.loadtxt(path, skiprows=1)
    hz, density = table[:, 0], table[:, 1]
    fit = np.sqrt(parameters.white_v2_hz + parameters.flicker_v2 / hz)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.loglog(hz, density * 1e9, label=".noise of the noise bench's circuit")
    axes.loglog(hz, fit * 1e9, "--", label="white plus 1/f that the model draws")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred density (nV/rtHz)")
    axes.set_title(f"{parameters.corner} at {parameters.temp_c:g} C: {parameters.band_v * 1e6:.2f} uV rms over "
                   f"10 Hz to 1 kHz", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    run, sweep_csv, out = Path(argv[1]), Path(argv[2]), Path(argv[3])
    out.mkdir(parents=True, exist_ok=True)
    parameters = modulator.load_parameters(run / "parameters_mismatch.json")
    sndr = spectrum(parameters, out / "spectrum_highest_rc.png")
    sweep(sweep_csv, out / "sndr_against_amplitude.png")
    noise(run / "blocks" / "noise.txt", parameters, out / "noise_density.png")
    if not math.isfinite(sndr):
        raise SystemExit("plots: the spectrum's record gives no finite SNDR")
    print(f"plots: wrote the spectrum (one record, SNDR {sndr:.1f} dB), the sweep and the noise density to {out}")


if __name__ == "__main__":
    main(sys.argv)
