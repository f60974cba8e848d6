import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "block"))

import model  # noqa: E402

GOOD = 0x0103
GOOD_CRC = 0x1C


def frame_rows(bits):
    return [(1, int(index == 0), bit) for index, bit in enumerate(bits)]


def idle(length):
    return [(1, 0, 0)] * length


def reset(length):
    return [(0, 0, 0)] * length


def frame_cycles(rows):
    return [cycle for cycle, (rst_n, frame, _) in enumerate(rows) if rst_n and frame]


# CRC

def test_crc_worked_by_hand():
    # Data 0x0103 is x^8 + x + 1; times x^8 it is x^16 + x^9 + x^8, reduced with x^8 = x^2 + x + 1:
    #   x^16 = (x^2 + x + 1)^2 = x^4 + x^2 + 1
    #   x^9  = x (x^2 + x + 1) = x^3 + x^2 + x
    #   x^8  =                       x^2 + x + 1
    #   sum  = x^4 + x^3 + x^2 = 0001 1100 = 0x1C
    # so the frame, MSB first, is 0000 0001 0000 0011 0001 1100.
    bits = model.frame_bits(GOOD)
    assert "".join(map(str, bits)) == "0000000100000011" + "00011100"
    assert model.crc8(bits[:16]) == GOOD_CRC
    assert model.crc8(bits) == 0  # a whole good frame leaves the register at zero, as the RTL uses


def test_crc_check_value():
    # The standard check value of this CRC-8 (no reflection, no final inversion) over ASCII "123456789"
    bits = [bit for byte in b"123456789" for bit in model.to_bits(byte, 8)]
    assert model.crc8(bits) == 0xF4


def test_one_bit_remainders():
    pairs = model.one_bit_remainders()
    assert [remainder for _, remainder in pairs] == [1 << bit for bit in range(8)]
    errors = [error for error, _ in pairs]
    assert len(set(errors)) == 8 and 0 not in errors
    for data in (0x0000, GOOD, 0xBEEF, 0xFFFF):
        right = model.crc8(model.to_bits(data, 16))
        for error, remainder in pairs:
            assert model.crc8(model.frame_bits(data, right ^ error)) == remainder


def test_no_flipped_bit_leaves_a_one_bit_remainder():
    for data in (0x0000, GOOD, 0xBEEF, 0xFFFF):
        for flip in range(24):
            bits = model.frame_bits(data)
            bits[flip] ^= 1
            remainder = model.crc8(bits)
            assert remainder & (remainder - 1), (data, flip)


def test_every_other_error_byte_leaves_more_than_one_bit():
    pairs = dict(model.one_bit_remainders())
    for error in range(1, 256):
        remainder = model.crc8(model.to_bits(error, 8))
        assert (remainder & (remainder - 1) == 0) == (error in pairs), error


# EXPECTED OUTPUTS

def test_good_frame_sets_word_on_its_last_bit():
    rows = reset(2) + idle(3) + frame_rows(model.frame_bits(GOOD)) + idle(3)
    outputs = model.expect(rows)
    last = 2 + 3 + 23
    assert outputs[last] == (1, 1, GOOD)
    assert outputs[last + 1] == (0, 1, GOOD)
    assert all(output == (0, 0, None) for output in outputs[:last])


def test_flipped_data_bit_never_shows_beside_the_earlier_crc_ok():
    good = model.frame_bits(GOOD)
    bad = list(good)
    bad[5] ^= 1
    rows = reset(2) + frame_rows(good) + frame_rows(bad) + idle(4)
    outputs = model.expect(rows)
    first, second = 2 + 23, 2 + 24 + 23
    bad_word = GOOD ^ (1 << 10)
    assert outputs[first] == (1, 1, GOOD)
    for cycle in range(first + 1, second):
        assert outputs[cycle] == (0, 1, GOOD), cycle
    assert outputs[second] == (1, 0, bad_word)
    for word_valid, crc_ok, word in outputs:
        assert not (crc_ok == 1 and word == bad_word)


@pytest.mark.parametrize("length", [1, 15, 16, 22, 23])
def test_cut_frame_changes_nothing(length):
    rows = reset(2) + frame_rows(model.frame_bits(GOOD)) + frame_rows(model.frame_bits(0xBEEF)[:length])
    rows += frame_rows(model.frame_bits(0x1234)) + idle(2)
    outputs = model.expect(rows)
    first = 2 + 23
    second = first + length + 24
    for cycle in range(first + 1, second):
        assert outputs[cycle] == (0, 1, GOOD), cycle
    assert outputs[second] == (1, 1, 0x1234)


def test_frame_on_last_crc_bit_cuts_the_frame():
    rows = reset(2) + frame_rows(model.frame_bits(0xBEEF)[:23]) + frame_rows(model.frame_bits(GOOD)) + idle(2)
    outputs = model.expect(rows)
    assert [cycle for cycle, output in enumerate(outputs) if output[0] == 1] == [2 + 23 + 23]


def test_reset_in_mid_frame():
    bits = model.frame_bits(GOOD)
    rows = reset(2) + frame_rows(bits) + frame_rows(bits[:10]) + reset(2) + frame_rows(bits[10:]) + idle(2)
    rows += frame_rows(bits) + idle(2)
    outputs = model.expect(rows)
    first = 2 + 23
    reset_at = first + 1 + 10
    assert outputs[first] == (1, 1, GOOD)
    assert outputs[reset_at - 2] == (0, 1, GOOD)
    # The reset row is applied before the outputs of the row ahead of it are sampled. It clears crc_ok and leaves
    # word as the last frame set it.
    assert outputs[reset_at - 1] == (0, 0, GOOD)
    assert outputs[reset_at] == outputs[reset_at + 1] == (0, 0, GOOD)
    # The rest of the cut frame is not a frame, so nothing changes until the next one ends
    later = [cycle for cycle, output in enumerate(outputs) if output[0] == 1]
    assert later == [first, len(rows) - 3]
    assert all(output == (0, 0, GOOD) for output in outputs[reset_at:len(rows) - 3])


def test_outputs_undefined_before_the_first_reset():
    rows = idle(2) + frame_rows(model.frame_bits(GOOD)) + reset(1) + idle(1)
    outputs = model.expect(rows)
    assert outputs[:2 + 23] == [(None, None, None)] * 25
    # The frame before the first reset loads nothing that the model can name, so word stays undefined
    assert outputs[-1] == (0, 0, None)


# CLOCK-GATE ENABLES

def test_enables_of_one_frame():
    rows = reset(2) + idle(3) + frame_rows(model.frame_bits(GOOD)) + idle(3)
    enables, _ = model.trace(rows)
    expected = [(1, 0)] * (2 + 3 + 16) + [(0, 0)] * 7 + [(0, 1)] + [(1, 0)] * 3
    assert enables == expected


def test_enables_of_a_frame_cut_on_its_last_crc_bit():
    rows = reset(1) + frame_rows(model.frame_bits(GOOD)[:23]) + frame_rows(model.frame_bits(GOOD))
    enables, _ = model.trace(rows)
    assert enables[1 + 22] == (0, 0)
    assert enables[1 + 23] == (1, 0)  # frame high where the last CRC bit would be
    assert enables[1 + 23 + 23] == (0, 1)


def test_enables_under_reset_and_before_it():
    rows = idle(2) + reset(2) + frame_rows(model.frame_bits(GOOD)[:20]) + reset(1) + idle(1)
    enables, _ = model.trace(rows)
    assert enables[:2] == [(None, None)] * 2
    assert enables[2:4] == [(1, 0)] * 2
    assert enables[4 + 19] == (0, 0)
    assert enables[4 + 20] == (1, 0)


def test_stream_enables_never_both_and_shift_gated_only_in_crc_bits():
    rows = model.stream(9).rows
    enables, _ = model.trace(rows)
    assert (1, 1) not in enables
    gated = sum(1 for shift, _ in enables if shift == 0)
    assert 0 < gated < len(rows) / 2
    for cycle, (shift, _) in enumerate(enables):
        if shift == 0:
            assert rows[cycle][0] == 1 and rows[cycle][1] == 0
            start = max(index for index in frame_cycles(rows[:cycle + 1]))
            assert 16 <= cycle - start <= 23


# STREAM

def test_stream_contents():
    rows = model.stream(9).rows
    outputs = model.expect(rows)
    counts = model.count(rows, outputs)
    assert counts["frames"] >= 200

    starts = frame_cycles(rows)
    spacings = [later - earlier for earlier, later in zip(starts, starts[1:])
                if all(rst_n for rst_n, _, _ in rows[earlier:later])]
    assert any(spacing < 16 for spacing in spacings)                # cut in the data bits
    assert any(16 < spacing < 23 for spacing in spacings)           # cut in the CRC bits
    assert 23 in spacings                                           # frame on the last CRC bit
    assert 24 in spacings                                           # back to back

    ends = [cycle for cycle, output in enumerate(outputs) if output[0] == 1]
    gaps = [min(start for start in starts if start > end) - end - 1 for end in ends if end < starts[-1]]
    assert any(gap > 8 for gap in gaps)
    assert any(1 <= gap <= 8 for gap in gaps)

    assert {crc_ok for word_valid, crc_ok, _ in outputs if word_valid == 1} == {0, 1}

    mid_frame_resets = 0
    for start in starts:
        for rst_n, frame, _ in rows[start + 1:start + 24]:
            if frame:
                break
            if not rst_n:
                mid_frame_resets += 1
                break
    assert mid_frame_resets >= 5


def complete_frames(rows):
    """(start, 24 bits) of every frame that runs its 24 bits with rst_n high and no new frame."""
    frames = []
    for start in frame_cycles(rows):
        body = rows[start:start + 24]
        if len(body) == 24 and all(rst_n and not frame for rst_n, frame, _ in body[1:]):
            frames.append((start, [sdi for _, _, sdi in body]))
    return frames


@pytest.mark.parametrize("seed, frames", [(9, 240), (9, 200), (5, 20)])
def test_stream_holds_every_one_bit_remainder(seed, frames):
    rows = model.stream(seed, frames).rows
    outputs = model.expect(rows)
    found = {}
    for start, bits in complete_frames(rows):
        error = model.crc8(bits[:16]) ^ model.to_int(bits[16:])
        found.setdefault(error, []).append(start + 23)
    for error, _ in model.one_bit_remainders():
        assert len(found.get(error, [])) == 1, hex(error)
        assert outputs[found[error][0]][:2] == (1, 0)


def test_default_stream_counts():
    rows = model.stream(9, 240).rows
    counts = model.count(rows, model.expect(rows))
    assert counts == {"cycles": 6784, "frames": 269, "words": 227}
    assert len(complete_frames(rows)) == 227


def test_same_seed_same_stream():
    assert model.stream(9).rows == model.stream(9).rows
    assert model.stream(9).rows != model.stream(10).rows


# VECTOR FILE

def test_vector_file_round_trip(tmp_path):
    rows = model.stream(3, frames=20).rows
    path = tmp_path / "vectors.txt"
    counts = model.write_vectors(path, rows, 3, 20)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by block/model.py --seed 3")
    read_counts, read_rows = model.read_vectors(path)
    assert read_counts == counts
    assert [inputs for inputs, _ in read_rows] == rows


def test_missing_vector_file_fails(tmp_path):
    with pytest.raises(model.VectorError, match="no such vector file"):
        model.read_vectors(tmp_path / "none.txt")


@pytest.mark.parametrize("damage", ["letter", "short_word", "long_word", "x_input", "header", "count"])
def test_garbled_vector_file_fails_at_its_line(tmp_path, damage):
    path = tmp_path / "vectors.txt"
    model.write_vectors(path, model.stream(3, frames=20).rows, 3, 20)
    lines = path.read_text().splitlines()
    row = 3 + 40
    if damage == "letter":
        lines[row] = lines[row][:-1] + "q"
    elif damage == "short_word":
        lines[row] = lines[row][:-1]
    elif damage == "long_word":
        lines[row] = lines[row] + "0"
    elif damage == "x_input":
        lines[row] = "x" + lines[row][1:]
    elif damage == "header":
        lines[0] = "# written by hand"
    else:
        lines.pop()
    path.write_text("\n".join(lines) + "\n")
    expected = {"header": ":1:", "count": "rows against"}.get(damage, f":{row + 1}:")
    with pytest.raises(model.VectorError, match=expected):
        model.read_vectors(path)


def test_reset_after_a_stop_in_the_crc_bits():
    # A clock stop takes no rows. The stop here falls after CRC bit 2, where the shift register's clock is gated
    # off, and rst_n is asserted before the first edge after it (design review R18).
    bits = model.frame_bits(GOOD)
    rows = reset(2) + frame_rows(bits) + frame_rows(bits[:16 + 3]) + reset(1) + frame_rows(bits) + idle(1)
    enables, outputs = model.trace(rows)
    stop = 2 + 24 + 16 + 3
    assert enables[stop - 1] == (0, 0)
    assert enables[stop] == enables[stop + 1] == (1, 0)
    assert outputs[stop - 1] == outputs[stop] == (0, 0, GOOD)
    assert outputs[stop + 1 + 23] == (1, 1, GOOD)
