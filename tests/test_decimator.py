import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "model"))

import decimator  # noqa: E402
import fir_fit  # noqa: E402
from decimator import BitstreamError  # noqa: E402

CLOCK = 512e3
WORDS = 1024
CYCLES = 33
TONE_HZ = CYCLES * CLOCK / (WORDS * 64)
FULL_SCALE = 2 ** 18
BOXCARS = np.convolve(np.convolve(np.ones(64, dtype=int), np.ones(64, dtype=int)), np.ones(64, dtype=int))


# known answers

@pytest.mark.parametrize("level, word", [(1, FULL_SCALE), (0, -FULL_SCALE)])
def test_constant_reads_full_scale(level, word):
    words = decimator.decimate(np.full(40 * 64, level))
    assert len(words) == 40
    assert list(words[3:]) == [word] * 37
    assert words[2] != word


def test_alternating_reads_zero():
    words = decimator.decimate(np.arange(40 * 64) % 2)
    assert list(words[3:]) == [0] * 37
    assert words[2] != 0


def test_strobe_phase_after_reset():
    assert decimator.decimate_edges(np.ones(63, dtype=int))[0] == []
    assert decimator.decimate_edges(np.ones(64, dtype=int))[0] == [63]
    assert decimator.decimate_edges(np.ones(5 * 64 + 10, dtype=int))[0] == [63, 127, 191, 255, 319]


def test_counter_strobe_is_one_edge_in_64():
    seen = list(decimator.strobes(256))
    assert [edge for edge, strobe in enumerate(seen) if strobe] == [63, 127, 191, 255]


@pytest.mark.parametrize("word, value", [(0, 0), (0x3FFFF, 0x3FFFF), (0x7FFFF, 2 ** 19 - 1), (0x80000, -2 ** 19),
                                         (0xFFFFF, -1), (0x100001, 1), (-3, -3)])
def test_twenty_bit_twos_complement(word, value):
    assert decimator.signed(word) == value


@pytest.fixture(scope="module")
def impulse_response():
    """Half the word difference of two runs that differ in one bit, for 64 bit positions in turn."""
    base = np.random.default_rng(3).integers(0, 2, 24 * 64)
    base[640:704] = 0
    reference = decimator.decimate(base)
    response = {}
    for position in range(640, 704):
        flipped = base.copy()
        flipped[position] = 1
        difference = decimator.decimate(flipped) - reference
        assert np.all(difference % 2 == 0)
        for word, edge in enumerate(decimator.decimate_edges(base)[0]):
            lag = edge - position
            assert response.setdefault(lag, difference[word] // 2) == difference[word] // 2
    lags = sorted(response)
    assert lags == list(range(lags[0], lags[-1] + 1))
    values = np.array([response[lag] for lag in lags])
    nonzero = np.nonzero(values)[0]
    return values[nonzero[0]:nonzero[-1] + 1]


def test_impulse_response_is_three_boxcars(impulse_response):
    assert len(impulse_response) == 190
    assert np.array_equal(impulse_response, BOXCARS)


def test_droop_at_one_kilohertz(impulse_response):
    n = np.arange(len(impulse_response))
    gain = abs(np.sum(impulse_response * np.exp(-2j * np.pi * 1000 / CLOCK * n))) / FULL_SCALE
    assert 20 * math.log10(gain) == pytest.approx(-0.673, abs=0.01)


# the rtl against the twin

def run_rtl(bits, folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    memory = folder / "bits.mem"
    memory.write_text("".join(f"{bit}\n" for bit in bits))
    sources = [ROOT / "tests" / "decimator_tb.sv", ROOT / "rtl" / "decimator.sv", ROOT / "rtl" / "cycle_counter.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", folder / "tb.vvp", *sources], capture_output=True,
                              text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    ran = subprocess.run(["vvp", "-n", folder / "tb.vvp", f"+bits={memory}", f"+count={len(bits)}"],
                         capture_output=True, text=True, timeout=300)
    assert ran.returncode == 0, ran.stdout + ran.stderr

    words, complete = [], False
    for line in (ran.stdout + ran.stderr).splitlines():
        if match := re.fullmatch(r"word (\d+) (-?\d+)", line):
            words.append((int(match[1]), int(match[2])))
        elif line == "run complete":
            complete = True
        elif "$finish called" not in line:
            pytest.fail(f"unexpected line from the testbench: {line!r}")
    assert complete, "the testbench did not reach its end"
    return words


def test_rtl_matches_twin_bit_for_bit(tmp_path):
    bits = decimator.read_bitstream(CASES / "decimator_bits.txt")
    assert len(bits) == 320 * 64
    edges, words = decimator.decimate_edges(bits)
    assert max(words) == FULL_SCALE and min(words) == -FULL_SCALE

    assert run_rtl(bits, tmp_path) == list(zip(edges, words.tolist()))

    # one edge late is a different answer, so the comparison can tell
    late = decimator.decimate(np.concatenate([[0], bits[:-1]]))
    assert not np.array_equal(late, words)


# bitstream files

def test_test_bitstream_is_its_generator_output(tmp_path):
    written = tmp_path / "bits.txt"
    assert decimator.main([str(written), "--words", "320", "--seed", "1"]) == 0
    assert np.array_equal(decimator.read_bitstream(written), decimator.read_bitstream(CASES / "decimator_bits.txt"))
    assert (CASES / "decimator_bits.txt").read_text().startswith("# generated by python3 model/decimator.py")


@pytest.mark.parametrize("text, message", [
    ("# no bits\n", "no bits"),
    ("", "no bits"),
    ("0101\n01x1\n", ":2: a bit line may hold 0 and 1 only"),
    ("0 1 0 1\n", "0 and 1 only"),
])
def test_bad_bitstream_file_fails(tmp_path, text, message):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(BitstreamError, match=message):
        decimator.read_bitstream(path)


def test_garbled_case_file_fails():
    with pytest.raises(BitstreamError, match=":4: a bit line may hold 0 and 1 only"):
        decimator.read_bitstream(CASES / "decimator_bits_garbled.txt")


def test_missing_bitstream_file_fails(tmp_path):
    with pytest.raises(BitstreamError, match="no such bitstream file"):
        decimator.read_bitstream(tmp_path / "none.txt")


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [0, 1, -1], [[0, 1], [1, 0]], [0.5, 1]])
def test_bad_bits_fail(bits):
    with pytest.raises(BitstreamError):
        decimator.decimate(bits)


# words of the model's records

def test_record_words_are_those_of_the_periodic_record():
    record = np.where(np.random.default_rng(5).random(16 * 64) < 0.7, 1.0, -1.0)
    words = decimator.record_words([record, -record])
    steady = decimator.decimate(np.tile(record > 0, 2))[16:]
    assert np.array_equal(words[0], steady)
    assert np.array_equal(words[1], -steady)


@pytest.mark.parametrize("record", [np.ones(64 * 16 + 1), np.ones(128), np.r_[np.ones(1023), 0.0], np.zeros(1024)])
def test_bad_model_record_fails(record):
    with pytest.raises(BitstreamError):
        decimator.record_words([record])


# sndr of the words

def tone_and_noise(noise_amplitude, tone_amplitude=2 ** 17):
    # every fifth bin, clear of the tone and the band edges, so no two Blackman lobes overlap and the
    # in-band noise is exactly the sum of its tones
    bins = [k for k in range(4, 127, 5) if abs(k - CYCLES) > 5]
    rng = np.random.default_rng(11)
    n = np.arange(WORDS)
    noise = sum(noise_amplitude * np.cos(2 * np.pi * k * n / WORDS + rng.uniform(0, 2 * np.pi)) for k in bins)
    words = np.round(fir_fit.tone(tone_amplitude, CYCLES, WORDS) + noise).astype(np.int64)
    expected = 10 * math.log10((tone_amplitude ** 2 / 2) / (len(bins) * noise_amplitude ** 2 / 2))
    return words, expected


def test_sndr_of_words_with_known_noise():
    words, expected = tone_and_noise(64)
    assert decimator.words_sndr_db(words, TONE_HZ, CLOCK) == pytest.approx(expected, abs=0.05)
    doubled, _ = tone_and_noise(128)
    assert decimator.words_sndr_db(doubled, TONE_HZ, CLOCK) == pytest.approx(expected - 6.02, abs=0.05)
    assert decimator.words_sndr_db([words, doubled], TONE_HZ, CLOCK) == pytest.approx(
        expected - 10 * math.log10(2.5), abs=0.05)


def test_sndr_of_words_needs_the_bit_clock():
    words, _ = tone_and_noise(64)
    with pytest.raises(BitstreamError, match="outside the band"):
        decimator.words_sndr_db(words, TONE_HZ, CLOCK / 64)


@pytest.mark.parametrize("words", [
    [],
    np.zeros(64, dtype=np.int64),
    np.zeros((4, 2, 1024), dtype=np.int64),
    np.full(1024, 0.5),
    np.full(1024, 2 ** 19),
    np.full(1024, -2 ** 19 - 1),
])
def test_bad_words_fail(words):
    with pytest.raises(BitstreamError):
        decimator.words_sndr_db(words, TONE_HZ, CLOCK)
