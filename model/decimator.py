"""Bit-true twin of the sinc3 decimator and of the cycle counter that strobes it.

Rising edges are counted from the first one after reset is released, and bit k of a bitstream
is the BS that the integrators take at rising edge k.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

import modulator

RATIO = 64
WIDTH = 20
MASK = (1 << WIDTH) - 1
FILL_WORDS = 3


class BitstreamError(Exception):
    pass


def signed(word):
    """A 20-bit register read as two's complement."""
    word &= MASK
    return word - (1 << WIDTH) if word >> (WIDTH - 1) else word


def strobes(edges):
    """Strobe as seen at each of the first rising edges after reset.

    The counter counts on the falling edge, which comes after the rising edge of the same
    period, and its strobe register is set while the count passes 62, so rising edges 63,
    127, ... see it.
    """
    count, strobe = 0, False
    for _ in range(edges):
        yield strobe
        count, strobe = (count + 1) % RATIO, count == RATIO - 2


def checked_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise BitstreamError("a bitstream must be a non-empty sequence of 0 and 1")
    if not np.all((bits == 0) | (bits == 1)):
        raise BitstreamError("a bitstream may hold 0 and 1 only")
    return bits.astype(int).tolist()


def decimate_edges(bits):
    """Rising edges at which DOUT takes a new word, and the words, for one bitstream from reset."""
    integrator1 = integrator2 = integrator3 = 0
    delay1 = delay2 = delay3 = 0
    edges, words = [], []

    for edge, (bit, strobe) in enumerate(zip(checked_bits(bits), strobes(len(bits)))):
        sample = 1 if bit else MASK  # -1 in 20 bits

        # combs at the word rate, from the integrators' values ahead of the edge
        if strobe:
            comb1 = (integrator3 - delay1) & MASK
            comb2 = (comb1 - delay2) & MASK
            comb3 = (comb2 - delay3) & MASK
            delay1, delay2, delay3 = integrator3, comb1, comb2
            edges.append(edge)
            words.append(signed(comb3))

        integrator1, integrator2, integrator3 = ((integrator1 + sample) & MASK, (integrator2 + integrator1) & MASK,
                                                 (integrator3 + integrator2) & MASK)

    return edges, np.array(words, dtype=np.int64)


def decimate(bits):
    """The words of one bitstream from reset, the first FILL_WORDS of them holding the filter's fill."""
    return decimate_edges(bits)[1]


def record_words(records):
    """Words of the model's bit records (+1/-1 per period), one word for every 64 bits.

    The mean of a record is taken out ahead of its window, so the three fill words after reset
    would leak into the lowest bins of the band through the mean alone.  Each record is treated
    as periodic instead, as its coherent tone is, and the decimator is filled from reset with the
    record's own last three words of bits.  The splice lies where the window is below 1e-4.
    """
    words = []
    for record in records:
        record = np.asarray(record, dtype=float)
        if record.ndim != 1 or len(record) < FILL_WORDS * RATIO or len(record) % RATIO:
            raise BitstreamError(f"a model record must be a whole number of {RATIO}-bit words, "
                                 f"at least {FILL_WORDS} of them")
        if not np.all(np.abs(record) == 1):
            raise BitstreamError("a model record must hold +1 and -1 only")
        bits = record > 0
        words.append(decimate(np.concatenate([bits[-FILL_WORDS * RATIO:], bits]))[FILL_WORDS:])
    return words


def words_sndr_db(words, tone_hz, clock_hz, band_hz=(10, 1000)):
    """SNDR in dB of the words of one record or of several, pooled, at the word rate clock_hz / 64.

    The same Blackman window, tone bins and band as the bitstream's SNDR are used.
    """
    records = [words] if np.ndim(words) == 1 else list(words)
    if not records:
        raise BitstreamError("no words to measure")
    for record in records:
        record = np.asarray(record)
        if record.ndim != 1 or len(record) < 2 * RATIO:
            raise BitstreamError(f"a record of words must be one-dimensional and at least {2 * RATIO} long")
        if record.dtype.kind not in "iu":
            raise BitstreamError(f"words must be integers, not {record.dtype}")
        if record.min() < -(1 << (WIDTH - 1)) or record.max() >= 1 << (WIDTH - 1):
            raise BitstreamError(f"a word lies outside {WIDTH} bits in two's complement")
    try:
        return modulator.sndr_db([np.asarray(r, dtype=float) for r in records], tone_hz, clock_hz / RATIO, band_hz)
    except modulator.ModelError as error:
        raise BitstreamError(str(error))


# bitstream files

def read_bitstream(path):
    """Bits of a text file: lines of 0 and 1, with lines starting with # as comments."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise BitstreamError(f"{path}: no such bitstream file")
    except UnicodeDecodeError:
        raise BitstreamError(f"{path}: not a text file")
    bits = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        if set(line) - {"0", "1"}:
            raise BitstreamError(f"{path}:{number}: a bit line may hold 0 and 1 only, not {line!r}")
        bits.extend(int(character) for character in line)
    if not bits:
        raise BitstreamError(f"{path}: no bits")
    return np.array(bits, dtype=int)


def mixed_bitstream(words, seed):
    """Eight words each of all ones, all zeros and alternating bits, then random bits whose
    density follows one slow sine period from 0.5 through 1 and 0."""
    rng = np.random.default_rng(seed)
    steady = 8 * RATIO
    random_bits = words * RATIO - 3 * steady
    density = 0.5 + 0.5 * np.sin(2 * np.pi * np.arange(random_bits) / random_bits)
    return np.concatenate([np.ones(steady, dtype=int), np.zeros(steady, dtype=int),
                           np.arange(steady) % 2, (rng.random(random_bits) < density).astype(int)])


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the seeded test bitstream for the decimator")
    parser.add_argument("output")
    parser.add_argument("--words", type=int, default=320)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    if arguments.words < 32:
        parser.error("at least 32 words")

    bits = mixed_bitstream(arguments.words, arguments.seed)
    lines = ["".join(map(str, bits[k:k + RATIO])) for k in range(0, len(bits), RATIO)]
    header = (f"# generated by python3 model/decimator.py {arguments.output} --words {arguments.words} "
              f"--seed {arguments.seed}, one word of bits a line\n")
    Path(arguments.output).write_text(header + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
