#!/usr/bin/env python3
"""SNDR, SQNR and HD3 of the behavioural loop against input amplitude, written as CSV."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import modulator  # noqa: E402


FIELDS = ["dbfs", "amplitude_v", "sndr_db", "sqnr_db", "hd3_dbc", "hd3_quiet_dbc", "peak_x1_v", "peak_x2_v", "status"]

# an SNDR this far under the sweep's best, at an amplitude above the best's, counts as collapsed
COLLAPSE_DB = 10.0


def levels(low, high, step):
    count = int(round((high - low) / step))
    return [low + k * step for k in range(count + 1)]


def status(parameters, dbfs, sndr, peak_x1, peak_x2, swing_max):
    notes = []
    if parameters.full_scale_v * 10 ** (dbfs / 20) > parameters.range_v:
        notes.append("input beyond the Gm range")
    if peak_x1 > swing_max:
        notes.append("x1 beyond its swing")
    if peak_x2 > swing_max:
        notes.append("x2 beyond its swing")
    if not math.isfinite(sndr) or sndr < 0:
        notes.append("no tone")
    return "; ".join(notes) if notes else "ok"


def mark_collapse(rows):
    """Marks the rows above the best SNDR that fall COLLAPSE_DB under it."""
    clean = [row for row in rows if row["status"] == "ok"]
    if not clean:
        return
    best = max(clean, key=lambda row: float(row["sndr_db"]))
    for row in rows:
        if float(row["dbfs"]) > float(best["dbfs"]) and float(row["sndr_db"]) < float(best["sndr_db"]) - COLLAPSE_DB:
            row["status"] = "SNDR collapsed" if row["status"] == "ok" else row["status"] + "; SNDR collapsed"


def stable_limit(rows):
    """The largest amplitude up to which every row of the sweep, from its lowest, is ok."""
    limit = None
    for row in sorted(rows, key=lambda row: float(row["dbfs"])):
        if row["status"] != "ok":
            break
        limit = float(row["dbfs"])
    return limit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--parameters", help="parameters file of one corner (default: the fitted loop at --case)")
    parser.add_argument("--design", default="design/loop.toml")
    parser.add_argument("--case", default="highest_rc")
    parser.add_argument("--low", type=float, default=-20.0)
    parser.add_argument("--high", type=float, default=0.0)
    parser.add_argument("--step", type=float, default=1.0)
    parser.add_argument("--swing-max", type=float, default=0.35, help="x1 and x2 swing limit a side (V)")
    parser.add_argument("--no-noise", action="store_true")
    parser.add_argument("--no-jitter", action="store_true")
    parser.add_argument("--out", default="doc/model_sweep.csv")
    arguments = parser.parse_args(argv)

    try:
        if arguments.parameters:
            parameters = modulator.load_parameters(arguments.parameters)
            source = f"parameters file {arguments.parameters} (corner {parameters.corner} at {parameters.temp_c:g} C)"
        else:
            parameters = modulator.ideal_parameters(arguments.design, arguments.case)
            source = f"fitted loop of {arguments.design} at case {arguments.case} (linear Gm and gm2)"
    except modulator.ModelError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 2

    noise, jitter = not arguments.no_noise, not arguments.no_jitter
    samples = 65536
    clock = parameters.clock_hz
    rows = []
    for dbfs in levels(arguments.low, arguments.high, arguments.step):
        # the quiet records share the tone, phases and seeds, with noise and jitter off
        records, frequency, peak = modulator.tone_records(parameters, dbfs, 250, samples, noise=noise, jitter=jitter)
        quiet, _, _ = modulator.tone_records(parameters, dbfs, 250, samples, noise=False, jitter=False)
        sndr = modulator.sndr_db(records, frequency, clock)
        sqnr = modulator.sndr_db(quiet, frequency, clock)
        hd3 = modulator.harmonic_db(records, frequency, clock, 3)
        hd3_quiet = modulator.harmonic_db(quiet, frequency, clock, 3)
        x1, x2 = peak[0] / 2, peak[1] / 2
        rows.append(dict(dbfs=f"{dbfs:g}", amplitude_v=f"{parameters.full_scale_v * 10 ** (dbfs / 20):.4e}",
                         sndr_db=f"{sndr:.2f}", sqnr_db=f"{sqnr:.2f}", hd3_dbc=f"{hd3:.1f}",
                         hd3_quiet_dbc=f"{hd3_quiet:.1f}", peak_x1_v=f"{x1:.3f}", peak_x2_v=f"{x2:.3f}",
                         status=status(parameters, dbfs, sndr, x1, x2, arguments.swing_max)))
        print(f"at {dbfs:g} dBFS: sndr {sndr:.2f} dB, sqnr {sqnr:.2f} dB, hd3 {hd3:.1f} dBc ({hd3_quiet:.1f} dBc quiet), "
              f"peak x1 {x1:.3f} V, x2 {x2:.3f} V a side", flush=True)
    mark_collapse(rows)

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        noise_text = f"input noise {parameters.band_v * 1e6:.2f} uV rms in band" if noise and parameters.band_v > 0 else "no input noise"
        if noise and parameters.reference_band > 0:
            noise_text += f", dac reference noise {parameters.reference_band * 1e6:.1f} ppm rms in band"
        jitter_text = f"jitter {parameters.jitter_s * 1e9:.2f} ns rms" if jitter and parameters.jitter_s > 0 else "no jitter"
        handle.write(f"# made by model/sweep.py from the {source}, with {noise_text} and {jitter_text}; "
                     f"{modulator.TONE_PHASES} records of {samples} samples at {frequency:.1f} Hz pooled over "
                     f"10 Hz to 1 kHz; sqnr_db and hd3_quiet_dbc come from the same records with noise and jitter off; "
                     f"peaks are a side\n")
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)

    for row in rows:
        if row["status"] != "ok":
            print(f"at {row['dbfs']} dBFS: {row['status']}")
    figures = [(float(row["dbfs"]), float(row["sndr_db"])) for row in rows if row["status"] == "ok"]
    if not figures:
        print("sweep: no amplitude gave a clean tone", file=sys.stderr)
        return 1
    best = max(figures, key=lambda row: row[1])
    print(f"peak sndr = {best[1]:.2f} dB")
    print(f"peak sndr input = {best[0]:g} dBFS")
    limit = stable_limit(rows)
    if limit is None:
        print("max stable input: none, the lowest amplitude already fails")
    elif limit == float(rows[-1]["dbfs"]):
        print(f"max stable input = at least {limit:g} dBFS, the top of the sweep")
    else:
        print(f"max stable input = {limit:g} dBFS")
    print(f"sweep: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
