"""Reference model of the deserialiser: a seeded input stream and the outputs expected in every cycle."""

import argparse
import random
import re
import sys
from pathlib import Path

POLYNOMIAL = 0x07      # x^8 + x^2 + x + 1, the x^8 term implied
DATA_BITS = 16
CRC_BITS = 8
FRAME_BITS = DATA_BITS + CRC_BITS
GENERATOR = "block/model.py"
LONG_GAP = 8           # periods; a longer idle gap is counted as long


class VectorError(Exception):
    pass


# CRC

def crc8(bits):
    """CRC-8 of a bit sequence, first bit first, initial value 0, no final inversion."""
    crc = 0
    for bit in bits:
        feedback = (crc >> 7) ^ bit
        crc = (crc << 1) & 0xFF
        if feedback:
            crc ^= POLYNOMIAL
    return crc


def to_bits(value, width):
    return [(value >> shift) & 1 for shift in range(width - 1, -1, -1)]


def to_int(bits):
    value = 0
    for bit in bits:
        value = (value << 1) | bit
    return value


def frame_bits(data, crc=None):
    """The 24 bits of a frame, MSB first: data, then its CRC or the one given."""
    data_bits = to_bits(data, DATA_BITS)
    return data_bits + to_bits(crc8(data_bits) if crc is None else crc, CRC_BITS)


def one_bit_remainders():
    """(error, remainder) pairs, by remainder: each CRC byte error that leaves exactly one bit set in the
    register after a whole frame. The CRC is linear, so the remainder is the same for any data, and a frame of
    data 0 (whose CRC is 0) with the error as its CRC byte gives it."""
    pairs = []
    for error in range(1, 1 << CRC_BITS):
        remainder = crc8(frame_bits(0, error))
        if remainder & (remainder - 1) == 0:
            pairs.append((error, remainder))
    return sorted(pairs, key=lambda pair: pair[1])


# EXPECTED OUTPUTS

def trace(stream):
    """Clock-gate enables and outputs expected in each cycle of a stream of (rst_n, frame, sdi) rows.

    Row i holds the inputs that rising edge i samples. Its enables are (shift_enable, word_enable) as latched for
    edge i. Its outputs are (word_valid, crc_ok, word) from the time row i + 1 is applied until edge i + 1, which
    the testbench compares in both halves of that period. None marks an undefined value. A reset asserted in row
    i + 1 already shows in them. Until the first reset every value is undefined. A reset clears word_valid and
    crc_ok, which sit on reset flip-flops, and leaves word as it was, undefined until the first word_valid.
    """
    enables, outputs = [], []
    known = False
    received = None
    word_valid = crc_ok = word = None
    for rst_n, frame, sdi in stream:
        if not rst_n:
            known, received = True, None
            word_valid, crc_ok = 0, 0
        if not known:
            enables.append((None, None))
        else:
            bits = 0 if received is None else len(received)
            in_crc = DATA_BITS <= bits < FRAME_BITS
            enables.append((int(bool(frame) or not in_crc), int(bits == FRAME_BITS - 1 and not frame)))

        if rst_n and known:
            word_valid = 0
            if frame:
                received = [sdi]
            elif received is not None:
                received.append(sdi)
                if len(received) == FRAME_BITS:
                    data = received[:DATA_BITS]
                    word = to_int(data)
                    crc_ok = int(crc8(data) == to_int(received[DATA_BITS:]))
                    word_valid = 1
                    received = None
        outputs.append((word_valid, crc_ok, word))

    for cycle in range(len(stream) - 1):
        if not stream[cycle + 1][0]:
            outputs[cycle] = (0, 0, outputs[cycle][2])
    return enables, outputs


def expect(stream):
    """Outputs (word_valid, crc_ok, word) expected in each cycle; see trace."""
    return trace(stream)[1]


def count(stream, outputs):
    """Cycles, frames (frame high with rst_n high) and words (word_valid high) of a stream."""
    frames = sum(1 for rst_n, frame, _ in stream if rst_n and frame)
    words = sum(1 for word_valid, _, _ in outputs if word_valid == 1)
    return {"cycles": len(stream), "frames": frames, "words": words}


# STREAM

class Stream:
    """Rows of (rst_n, frame, sdi), and a record of what each event put in."""

    def __init__(self, rng):
        self.rng = rng
        self.rows = []
        self.events = []

    def bit(self):
        return self.rng.getrandbits(1)

    def idle(self, length):
        self.rows += [(1, 0, self.bit()) for _ in range(length)]

    def reset(self, length):
        self.rows += [(0, 0, self.bit()) for _ in range(length)]

    def frame(self, bits):
        self.rows += [(1, int(index == 0), bit) for index, bit in enumerate(bits)]

    def data(self):
        return self.rng.getrandbits(DATA_BITS)

    def whole(self, kind="good", error=0):
        data = self.data()
        bits = frame_bits(data)
        if kind == "one_bit_remainder":
            bits = frame_bits(data, crc8(bits[:DATA_BITS]) ^ error)
        elif kind == "bad_data":
            flip = self.rng.randrange(DATA_BITS)
            bits[flip] ^= 1
        elif kind == "bad_crc":
            flip = DATA_BITS + self.rng.randrange(CRC_BITS)
            bits[flip] ^= 1
        self.frame(bits)
        self.events.append(kind)

    def cut(self, length, kind):
        """The first bits of a frame, then a new frame at once."""
        self.frame(frame_bits(self.data())[:length])
        self.events.append(kind)
        self.whole()


def stream(seed, frames=200):
    """A seeded stream of at least `frames` frame pulses: good and bad frames, back-to-back frames, idle gaps,
    frames cut in the data and in the CRC bits, frame on the last CRC bit, and resets in mid-frame. It also holds
    one frame for each CRC byte error that leaves a remainder with one bit set, which no single flipped bit does,
    so that a crc_ok that ignores one remainder bit is caught."""
    rng = random.Random(seed)
    share = lambda part: max(1, frames // part)
    remainder_errors = [error for error, _ in one_bit_remainders()]
    events = (["good"] * share(2) + ["bad_data"] * share(10) + ["bad_crc"] * share(10)
              + ["back_to_back"] * share(25) + ["cut_data"] * share(20) + ["cut_crc"] * share(20)
              + ["frame_on_last"] * share(25) + ["reset"] * share(25)
              + ["gap"] * share(4) + ["long_gap"] * share(10)
              + ["one_bit_remainder"] * len(remainder_errors))
    rng.shuffle(events)

    out = Stream(rng)
    out.reset(3)
    out.idle(2)
    out.events += ["reset", "gap"]
    for event in events:
        if event in ("good", "bad_data", "bad_crc"):
            out.whole(event)
        elif event == "one_bit_remainder":
            out.whole(event, remainder_errors.pop(0))
        elif event == "back_to_back":
            out.whole()
            out.events.append("back_to_back")
            out.whole(rng.choice(["good", "bad_data"]))
        elif event == "cut_data":
            out.cut(rng.randint(1, DATA_BITS - 1), event)
        elif event == "cut_crc":
            out.cut(rng.randint(DATA_BITS, FRAME_BITS - 2), event)
        elif event == "frame_on_last":
            out.cut(FRAME_BITS - 1, event)
        elif event == "reset":
            out.frame(frame_bits(out.data())[:rng.randint(1, FRAME_BITS - 1)])
            out.reset(rng.randint(1, 3))
            out.events.append("reset")
        elif event == "gap":
            out.idle(rng.randint(1, LONG_GAP))
            out.events.append("gap")
        else:
            out.idle(rng.randint(LONG_GAP + 1, 4 * LONG_GAP))
            out.events.append("long_gap")
    out.idle(4)
    return out


# VECTOR FILE

def level(value):
    return "x" if value is None else str(value)


def write_vectors(path, rows, seed, frames):
    """Vector file for block/tb/deser_tb.v; its format is given in doc/deser.md."""
    enables, outputs = trace(rows)
    counts = count(rows, outputs)
    lines = [
        f"# generated by {GENERATOR} --seed {seed} --frames {frames}; edit the model, not this file",
        "# cycles {cycles} frames {frames} words {words}".format(**counts),
        "# rst_n frame sdi shift_enable word_enable word_valid crc_ok word[15:0]",
    ]
    for inputs, gates, (word_valid, crc_ok, word) in zip(rows, enables, outputs):
        word_text = "x" * DATA_BITS if word is None else format(word, "016b")
        values = [*inputs, *gates, word_valid, crc_ok]
        lines.append(" ".join(map(level, values)) + " " + word_text)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return counts


ROW = re.compile(r"([01]) ([01]) ([01]) ([01x]) ([01x]) ([01x]) ([01x]) ([01]{16}|x{16})")
COUNTS = re.compile(r"# cycles (\d+) frames (\d+) words (\d+)")


def read_vectors(path):
    """Counts and rows of a vector file. Anything out of format is an error naming the file and line."""
    path = Path(path)
    if not path.is_file():
        raise VectorError(f"{path}: no such vector file")
    lines = path.read_text(errors="replace").split("\n")
    if lines and lines[-1] == "":
        lines.pop()
    if len(lines) < 3 or not lines[0].startswith(f"# generated by {GENERATOR}"):
        raise VectorError(f"{path}:1: not a vector file written by {GENERATOR}")
    header = COUNTS.fullmatch(lines[1])
    if not header:
        raise VectorError(f"{path}:2: no counts line")
    counts = dict(zip(("cycles", "frames", "words"), map(int, header.groups())))

    rows = []
    for number, line in enumerate(lines[3:], start=4):
        found = ROW.fullmatch(line)
        if not found:
            raise VectorError(f"{path}:{number}: garbled row {line[:60]!r}")
        rst_n, frame, sdi, shift_enable, word_enable, word_valid, crc_ok, word = found.groups()
        rows.append(((int(rst_n), int(frame), int(sdi)), (shift_enable, word_enable, word_valid, crc_ok, word)))
    if len(rows) != counts["cycles"]:
        raise VectorError(f"{path}: {len(rows)} rows against {counts['cycles']} cycles in the header")
    frames = sum(1 for (rst_n, frame, _), _ in rows if rst_n and frame)
    words = sum(1 for _, (_, _, word_valid, _, _) in rows if word_valid == "1")
    if (frames, words) != (counts["frames"], counts["words"]):
        raise VectorError(f"{path}: rows hold {frames} frames and {words} words, the header says "
                          f"{counts['frames']} and {counts['words']}")
    return counts, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--frames", type=int, default=200)
    parser.add_argument("--out", default="build/block/rtl/vectors.txt")
    args = parser.parse_args(argv)
    counts = write_vectors(args.out, stream(args.seed, args.frames).rows, args.seed, args.frames)
    print("{}: cycles {cycles} frames {frames} words {words}".format(args.out, **counts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
