import numpy as np
import pytest

from harquen import stream
from harquen.stream import StreamError


def test_loop_stream_is_bits_near_zero_mean():
    bits = stream.loop_bits(1024)
    assert bits.shape == (1024,)
    assert set(np.unique(bits)) <= {0, 1}
    # a -6 dBFS tone over 0.4 ms: the bit mean stays well inside full scale
    assert abs(2 * bits.mean() - 1) < 0.5


def test_loop_stream_repeats():
    np.testing.assert_array_equal(stream.loop_bits(256), stream.loop_bits(256))


def test_round_trip(tmp_path):
    path = tmp_path / "bits.txt"
    stream.write_bits(path, [1, 0, 0, 1])
    assert path.read_text() == "1\n0\n0\n1\n"
    np.testing.assert_array_equal(stream.read_bits(path), [1, 0, 0, 1])


def test_missing_or_garbled_stream_raises(tmp_path):
    with pytest.raises(StreamError):
        stream.read_bits(tmp_path / "none.txt")
    for text in ["", "0\n2\n", "0\nx\n", "01\n"]:
        path = tmp_path / "bad.txt"
        path.write_text(text)
        with pytest.raises(StreamError):
            stream.read_bits(path)
    with pytest.raises(StreamError):
        stream.write_bits(tmp_path / "w.txt", [0, 2])
    with pytest.raises(StreamError):
        stream.loop_bits(0)
