import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "spectrum"))

import spectrum  # noqa: E402
from spectrum import SpectrumError  # noqa: E402

CLOCK = 512e3
SAMPLES = 8192


def sine(amplitude, bin_, samples=SAMPLES, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(samples) / samples + phase)


# estimator

def test_spur_sets_sndr():
    # 13 noise bins in the band, 12 of them from the second on, so one spur reads 13/12 of its power
    record = sine(0.5, 4) + sine(0.5e-4, 10, phase=0.3)
    result = spectrum.figures(record, 250)
    assert result["sndr_db"] == pytest.approx(80 - 10 * math.log10(13 / 12), abs=0.01)
    assert result["sndr_whole_band_db"] == pytest.approx(80, abs=0.01)


def test_spur_twice_as_large_costs_six_db():
    small = spectrum.figures(sine(0.5, 4) + sine(1e-4, 9), 250)["sndr_db"]
    large = spectrum.figures(sine(0.5, 4) + sine(2e-4, 9), 250)["sndr_db"]
    assert small - large == pytest.approx(20 * math.log10(2), abs=0.01)


def test_third_harmonic():
    result = spectrum.figures(sine(0.5, 4) + sine(0.5e-4, 12, phase=1.0), 250)
    assert result["hd3_dbc"] == pytest.approx(-80, abs=0.01)
    assert result["hd3_in_band"]


def test_third_harmonic_out_of_band_at_500_hz():
    result = spectrum.figures(sine(0.5, 4, samples=4096) + sine(0.5e-3, 12, samples=4096), 500)
    assert result["hd3_dbc"] == pytest.approx(-60, abs=0.01)
    assert not result["hd3_in_band"]
    assert result["sndr_db"] > 200


def test_first_bin_counts_only_in_whole_band():
    record = sine(0.5, 4) + sine(0.5e-3, 1)
    result = spectrum.figures(record, 250)
    assert result["sndr_whole_band_db"] < 75
    assert result["sndr_db"] > result["sndr_whole_band_db"] + 5


def test_offset_is_removed():
    clean = spectrum.figures(sine(0.5, 4) + sine(0.5e-4, 10), 250)
    shifted = spectrum.figures(sine(0.5, 4) + sine(0.5e-4, 10) + 0.03, 250)
    assert shifted["sndr_db"] == pytest.approx(clean["sndr_db"], abs=0.1)
    assert shifted["mean"] == pytest.approx(0.03, abs=1e-6)


def test_incoherent_tone_fails():
    with pytest.raises(SpectrumError, match="not a whole number"):
        spectrum.figures(sine(0.5, 4), 257.8)


def test_tone_outside_band_fails():
    with pytest.raises(SpectrumError, match="outside"):
        spectrum.figures(sine(0.5, 40), 2500)


@pytest.mark.parametrize("record", [np.zeros(10), np.full(SAMPLES, np.nan), np.zeros((2, SAMPLES))])
def test_bad_record_fails(record):
    with pytest.raises(SpectrumError):
        spectrum.figures(record, 250)


# decisions from BS

def bitstream_wave(bits, vdd=1.8, first=2):
    """BS as the chain drives it: decision n on BS from the falling edge at n + 1 periods, 1 ns edges."""
    period = 1 / CLOCK
    times, levels = [0.0], [0.0]
    level = 0.0
    for n, bit in enumerate([0] * first + list(bits)):
        new = vdd if bit > 0 else 0.0
        edge = (n + 1) * period
        times += [edge, edge + 1e-9]
        levels += [level, new]
        level = new
    times.append((first + len(bits) + 2) * period)
    levels.append(level)
    return np.array(times), np.array(levels)


def test_decisions_read_in_order():
    bits = [1, -1, -1, 1, 1, 1, -1, 1]
    time, level = bitstream_wave(bits)
    assert list(spectrum.decisions(time, level, 1.8, 2, len(bits), CLOCK)) == bits


def test_decisions_one_late_read_differs():
    bits = [1, -1, -1, 1, 1, 1, -1, 1]
    time, level = bitstream_wave(bits)
    assert list(spectrum.decisions(time, level, 1.8, 3, len(bits) - 1, CLOCK)) == bits[1:]


def test_decisions_past_the_run_fail():
    time, level = bitstream_wave([1, -1, 1])
    with pytest.raises(SpectrumError, match="before decision"):
        spectrum.decisions(time, level, 1.8, 2, 10, CLOCK)


def test_decisions_between_levels_fail():
    time, level = bitstream_wave([1, -1, 1, 1])
    with pytest.raises(SpectrumError, match="between its levels"):
        spectrum.decisions(time, level * 0.5 + 0.45, 1.8, 2, 4, CLOCK)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_takes_larger_side_in_either_order(order):
    time = np.arange(6.0)
    positive = np.array([0.0, 0.2, -0.3, 0.1, 0.0, 0.0])[::order]
    negative = np.zeros(6)
    assert spectrum.peak_a_side(time, positive, negative, 0.0) == pytest.approx(0.15)


# raw files

def write_raw(path, names, table, flags="real", points=None, cut=0):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}",
              "Variables:"]
    header += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    header.append("Binary:")
    data = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + data[:len(data) - cut])


def test_raw_read_by_name(tmp_path):
    table = np.column_stack([np.arange(5.0), np.arange(5.0) * 2, -np.arange(5.0)])
    write_raw(tmp_path / "a.raw", ["time", "v(BS)", "v(xdut.x1p)"], table)
    vectors = spectrum.read_raw(tmp_path / "a.raw")
    assert list(vectors["v(bs)"]) == [0, 2, 4, 6, 8]
    assert list(vectors["v(xdut.x1p)"]) == [0, -1, -2, -3, -4]


def test_raw_missing_fails(tmp_path):
    with pytest.raises(SpectrumError, match="no such raw file"):
        spectrum.read_raw(tmp_path / "none.raw")


def test_raw_short_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(bs)"], np.zeros((4, 2)), cut=8)
    with pytest.raises(SpectrumError, match="bytes of data"):
        spectrum.read_raw(tmp_path / "a.raw")


def test_raw_complex_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(bs)"], np.zeros((4, 2)), flags="complex")
    with pytest.raises(SpectrumError, match="only real"):
        spectrum.read_raw(tmp_path / "a.raw")


def test_raw_text_fails(tmp_path):
    (tmp_path / "a.raw").write_text("Title: test\nValues:\n 0 0.0\n")
    with pytest.raises(SpectrumError, match="Binary"):
        spectrum.read_raw(tmp_path / "a.raw")
