# ------------------------------------------------------------------------------
# test_rawfile.py  ngspice raw files, good and damaged
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from sram_measure.rawfile import RawFileError, read_raw

CASES = Path(__file__).parent / "cases"
BINARY = CASES / "good_binary.raw"
ASCII = CASES / "good_ascii.raw"


def expected_a(time):
    return np.interp(time, [0, 10e-9, 20e-9], [0, 1, 1])


def expected_b(time):
    return 0.5 * np.sin(2 * np.pi * 100e6 * time)


@pytest.mark.parametrize("path", [BINARY, ASCII])
def test_good_file_matches_its_sources(path):
    raw = read_raw(path)
    assert raw.names[:4] == ["time", "v(a)", "v(b)", "v(c)"]
    assert raw.plotname == "Transient Analysis"
    assert raw.time[0] == 0 and raw.time[-1] == pytest.approx(20e-9)
    assert raw["v(a)"] == pytest.approx(expected_a(raw.time), abs=1e-9)
    assert raw["b"] == pytest.approx(expected_b(raw.time), abs=1e-9)
    # the RC output lags its input
    assert np.all(raw["c"][1:] < raw["a"][1:])


def test_binary_and_ascii_agree():
    binary, ascii = read_raw(BINARY), read_raw(ASCII)
    assert ascii.names == binary.names + ["i(va)"]
    for name in binary.names:
        assert ascii[name] == pytest.approx(binary[name], rel=1e-12, abs=1e-25)


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        read_raw(tmp_path / "nothing.raw")


def test_unknown_vector_raises():
    with pytest.raises(KeyError):
        read_raw(BINARY)["v(nokit)"]


# ------------------------------------------------------------------------------
# Damaged copies
# ------------------------------------------------------------------------------

def damaged(tmp_path, source, change):
    target = tmp_path / source.name
    target.write_bytes(change(source.read_bytes()))
    return target


@pytest.mark.parametrize("source", [BINARY, ASCII])
def test_truncated_copy_raises(tmp_path, source):
    path = damaged(tmp_path, source, lambda content: content[: len(content) * 3 // 4])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


@pytest.mark.parametrize("source", [BINARY, ASCII])
def test_points_beyond_data_raise(tmp_path, source):
    # as ngspice leaves the header of a run that was cut off
    path = damaged(tmp_path, source, lambda content: content.replace(b"No. Points: 62", b"No. Points: 900", 1))
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_garbled_ascii_value_raises(tmp_path):
    def garble(content):
        head, values = content.split(b"Values:\n")
        lines = values.split(b"\n")
        lines[40] = b"\t1.2e-0x3"
        return head + b"Values:\n" + b"\n".join(lines)

    with pytest.raises(RawFileError, match="non-numeric"):
        read_raw(damaged(tmp_path, ASCII, garble))


def test_garbled_binary_data_raises(tmp_path):
    def garble(content):
        start = content.index(b"Binary:\n") + len(b"Binary:\n")
        body = bytearray(content)
        # time of point 10 becomes -1
        body[start + 10 * 32: start + 10 * 32 + 8] = np.float64(-1.0).tobytes()
        return bytes(body)

    with pytest.raises(RawFileError, match="monotonic"):
        read_raw(damaged(tmp_path, BINARY, garble))


@pytest.mark.parametrize("change, message", [
    ((b"No. Variables: 4", b"No. Variables: 5"), "declares 5 variables"),
    ((b"No. Variables: 4", b"No. Variables: four"), "not an integer"),
    ((b"Flags: real", b"Flags: complex"), "not real"),
    ((b"Plotname:", b"Plotnome:"), "unknown header field"),
    ((b"\t2\tv(b)\tvoltage", b"\t7\tv(b)\tvoltage"), "bad variable line"),
    ((b"Flags: real", b"Flags real"), "unreadable header line"),
    ((b"Binary:", b"Binary"), "bad variable line"),
])
def test_bad_header_raises(tmp_path, change, message):
    path = damaged(tmp_path, BINARY, lambda content: content.replace(*change, 1))
    with pytest.raises(RawFileError, match=message):
        read_raw(path)


def test_missing_header_field_raises(tmp_path):
    def drop_flags(content):
        start = content.index(b"Flags:")
        return content[:start] + content[content.index(b"\n", start) + 1:]

    with pytest.raises(RawFileError, match="lacks flags"):
        read_raw(damaged(tmp_path, BINARY, drop_flags))


def test_extra_binary_bytes_raise(tmp_path):
    with pytest.raises(RawFileError, match="after the declared"):
        read_raw(damaged(tmp_path, BINARY, lambda content: content + b"\x01" * 16))
