# ==============================================================================
# test_rawfile.py  reading ngspice raw files
# ==============================================================================
import numpy as np
import pytest

from bidfront.rawfile import RawError, read

HEADER = """Title: * case
Date: Thu Jan  1 00:00:00 2026
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: {points}
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\ti(vdd)\tcurrent
"""


def write_binary(path, table, points=None):
    text = HEADER.format(points=points or len(table)) + "Binary:\n"
    path.write_bytes(text.encode() + np.asarray(table, dtype="<f8").tobytes())


def test_binary_known_values(tmp_path):
    table = [[0.0, 1.0, -2.0], [1e-9, 1.5, -2.5]]
    write_binary(tmp_path / "a.raw", table)
    vectors = read(tmp_path / "a.raw")
    assert list(vectors) == ["time", "v(a)", "i(vdd)"]
    assert vectors["v(a)"] == pytest.approx([1.0, 1.5])
    assert vectors["i(vdd)"] == pytest.approx([-2.0, -2.5])


def test_ascii_known_values(tmp_path):
    text = HEADER.format(points=2) + "Values:\n 0\t0.0\n\t1.0\n\t-2.0\n 1\t1e-9\n\t1.5\n\t-2.5\n"
    (tmp_path / "a.raw").write_text(text)
    assert read(tmp_path / "a.raw", ["v(a)"])["v(a)"] == pytest.approx([1.0, 1.5])


def test_missing_empty_truncated_and_garbled(tmp_path):
    with pytest.raises(RawError):
        read(tmp_path / "none.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawError):
        read(tmp_path / "empty.raw")
    write_binary(tmp_path / "short.raw", [[0.0, 1.0, 2.0]], points=5)
    with pytest.raises(RawError, match="truncated"):
        read(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("hello\n")
    with pytest.raises(RawError):
        read(tmp_path / "text.raw")
    text = HEADER.format(points=1) + "Values:\n 0\t0.0\n\tx1\n\t2.0\n"
    (tmp_path / "garbled.raw").write_text(text)
    with pytest.raises(RawError, match="garbled"):
        read(tmp_path / "garbled.raw")


def test_missing_vector_named(tmp_path):
    write_binary(tmp_path / "a.raw", [[0.0, 1.0, 2.0]])
    with pytest.raises(RawError, match="v\\(b\\)"):
        read(tmp_path / "a.raw", ["v(b)"])
