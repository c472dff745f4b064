#!/usr/bin/env python3
"""The datasheet's curves, drawn from the runs' own output.

    python3 model/plots.py RUN_FOLDER SWEEP_CSV OUT_FOLDER [TYPICAL_SWEEP_CSV]

RUN_FOLDER is the folder of one model_extreme run (it holds parameters_mismatch.json,
blocks/noise.txt and blocks/noise_signal.txt), SWEEP_CSV the file that model/sweep.py wrote from it, and TYPICAL_SWEEP_CSV,
if given, a sweep at tt whose SNDR and SQNR are drawn beside it. Each PNG's caption in the
datasheet names this script as its generator.
"""

import csv
import math
import os
import sys
from pathlib import Path

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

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


def read_sweep(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = []
    for row in csv.DictReader(lines):
        try:
            rows.append(dict(dbfs=float(row["dbfs"]), sndr=float(row["sndr_db"]), sqnr=float(row["sqnr_db"]),
                             hd3=float(row["hd3_dbc"]), status=row["status"]))
        except (KeyError, TypeError, ValueError):
            raise SystemExit(f"plots: {path} has a row without dbfs, sndr_db, sqnr_db, hd3_dbc and status: {row}")
    if not rows:
        raise SystemExit(f"plots: {path} holds no rows")
    return rows


def sweep(path, out, typical_path=None):
    """SNDR and SQNR on the left axis, HD3 on the right, against amplitude; rows that fail their status are crossed."""
    rows = read_sweep(path)
    figure, axes = plt.subplots(figsize=(6.4, 5.0), dpi=100)
    harmonic = axes.twinx()
    dbfs = [row["dbfs"] for row in rows]
    axes.plot(dbfs, [row["sndr"] for row in rows], "o-", color="C0", markersize=3, label="SNDR, highest R x C")
    axes.plot(dbfs, [row["sqnr"] for row in rows], "s--", color="C1", markersize=3,
              label="SQNR (noise and jitter off), highest R x C")
    if typical_path:
        typical = read_sweep(typical_path)
        axes.plot([row["dbfs"] for row in typical], [row["sndr"] for row in typical], "-", color="C0", alpha=0.4,
                  linewidth=1, label="SNDR, tt")
        axes.plot([row["dbfs"] for row in typical], [row["sqnr"] for row in typical], "--", color="C1", alpha=0.4,
                  linewidth=1, label="SQNR, tt")
    bad = [row for row in rows if row["status"] != "ok"]
    if bad:
        axes.plot([row["dbfs"] for row in bad], [row["sndr"] for row in bad], "x", color="C3", markersize=8,
                  label="beyond a swing or the Gm range, or collapsed")
    axes.plot([-6], [75], "v", color="0.3", label="limit, 75 dB at -6 dBFS")
    harmonic.plot(dbfs, [row["hd3"] for row in rows], "^:", color="C2", markersize=3, label="HD3, highest R x C")
    axes.set_xlabel("input amplitude (dBFS, 100 mV differential peak)")
    axes.set_ylabel("SNDR and SQNR, 10 Hz to 1 kHz (dB)")
    harmonic.set_ylabel("HD3 (dBc)", color="C2")
    harmonic.set_ylim(-120, -40)
    axes.grid(True, linewidth=0.3)
    lines = axes.get_legend_handles_labels()
    extra = harmonic.get_legend_handles_labels()
    axes.legend(lines[0] + extra[0], lines[1] + extra[1], fontsize=7, loc="upper center", ncol=2,
                bbox_to_anchor=(0.5, -0.14))
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def noise(path, signal_path, parameters, out):
    table = np.loadtxt(path, skiprows=1)
    hz, density = table[:, 0], table[:, 1]
    signal = np.loadtxt(signal_path, skiprows=1)
    fit = np.sqrt(parameters.white_v2_hz + parameters.flicker_v2 / hz)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.loglog(hz, density * 1e9, label=".noise of the noise bench's circuit, dac at 1010, 0 V")
    axes.loglog(hz, fit * 1e9, "--", label="white plus 1/f that the model draws on the input")
    axes.loglog(signal[:, 0], signal[:, 1] * 1e9, label="dac at 1111, +100 mV (the reference on all taps)")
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
    if len(argv) not in (4, 5):
        raise SystemExit(__doc__)
    run, sweep_csv, out = Path(argv[1]), Path(argv[2]), Path(argv[3])
    typical_csv = Path(argv[4]) if len(argv) == 5 else None
    out.mkdir(parents=True, exist_ok=True)
    parameters = modulator.load_parameters(run / "parameters_mismatch.json")
    sndr = spectrum(parameters, out / "spectrum_highest_rc.png")
    sweep(sweep_csv, out / "sndr_against_amplitude.png", typical_csv)
    noise(run / "blocks" / "noise.txt", run / "blocks" / "noise_signal.txt", parameters, out / "noise_density.png")
    if not math.isfinite(sndr):
        raise SystemExit("plots: the spectrum's record gives no finite SNDR")
    print(f"plots: wrote the spectrum (one record, SNDR {sndr:.1f} dB), the sweep and the noise density to {out}")


if __name__ == "__main__":
    main(sys.argv)
