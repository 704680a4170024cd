import numpy as np
import pytest

from scripts import rawfile


def test_binary_and_ascii_agree(known_charge):
    binary = rawfile.read(known_charge / "known_charge.raw")
    ascii_ = rawfile.read(known_charge / "known_charge_ascii.raw")
    assert set(binary) == {"time", "v(int)", "v(stb)"}
    assert np.allclose(binary["time"], ascii_["time"], rtol=1e-9)
    assert np.allclose(binary["v(int)"], ascii_["v(int)"], rtol=1e-6, atol=1e-9)


@pytest.mark.parametrize("name", ["known_charge.raw", "known_charge_ascii.raw"])
def test_truncated_file_fails(known_charge, tmp_path, name):
    data = (known_charge / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(cut)


def test_garbled_header_fails(known_charge, tmp_path):
    data = (known_charge / "known_charge.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "absent.raw")


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(empty)
