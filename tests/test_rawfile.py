import numpy as np
import pytest

from buckhold import rawfile
from rawwriter import write_raw


def vectors():
    time = np.linspace(0, 1e-9, 11)
    return {"time": time, "v(in)": time * 1e9, "v(xdut.n1)": 1 - time * 1e9}


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    path = tmp_path / "a.raw"
    write_raw(path, vectors(), binary=binary)
    read = rawfile.read(path)
    assert set(read) == {"time", "v(in)", "v(xdut.n1)"}
    assert read["v(in)"][10] == pytest.approx(1.0)
    assert rawfile.voltage(read, "XDUT.N1")[0] == pytest.approx(1.0)


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, vectors(), cut=40)
    with pytest.raises(rawfile.RawError, match="truncated"):
        rawfile.read(path)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(b"Title: x\nNo. Points: 3\nnonsense\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_missing_node_fails(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, vectors())
    with pytest.raises(rawfile.RawError, match="no vector"):
        rawfile.voltage(rawfile.read(path), "out")
