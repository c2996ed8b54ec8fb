import numpy as np
import pytest

from rawwriter import write_raw
from stepic.rawfile import WaveformError, read, vector


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, binary):
    path = tmp_path / "wave.raw"
    time = np.linspace(0, 1e-6, 7)
    write_raw(path, {"time": time, "v(res_pin)": 0.5 + time * 1e5}, binary=binary)
    waves = read(path)
    assert np.allclose(vector(waves, "time"), time)
    assert np.allclose(vector(waves, "V(RES_PIN)"), 0.5 + time * 1e5)


@pytest.mark.parametrize("binary", [True, False])
def test_complex(tmp_path, binary):
    path = tmp_path / "ac.raw"
    frequency = np.array([1e3, 1e4, 1e5], dtype=complex)
    write_raw(path, {"frequency": frequency, "v(out)": np.array([1 + 2j, 3 - 1j, -2j])},
              binary=binary, complex_data=True)
    waves = read(path)
    assert np.allclose(waves["v(out)"], [1 + 2j, 3 - 1j, -2j])


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such waveform file"):
        read(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(WaveformError, match="empty"):
        read(path)


def test_truncated_binary(tmp_path):
    path = tmp_path / "cut.raw"
    write_raw(path, {"time": np.arange(10.0), "v(a)": np.arange(10.0)})
    path.write_bytes(path.read_bytes()[:-20])
    with pytest.raises(WaveformError, match="data bytes"):
        read(path)


def test_garbled_ascii(tmp_path):
    path = tmp_path / "garbled.raw"
    write_raw(path, {"time": np.arange(3.0), "v(a)": np.arange(3.0)}, binary=False)
    path.write_text(path.read_text().replace("1.0000000000000000e+00", "x.y", 1))
    with pytest.raises(WaveformError, match="garbled"):
        read(path)


def test_header_without_points(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nNo. Variables: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0\t1\n")
    with pytest.raises(WaveformError, match="no. points"):
        read(path)


def test_missing_vector(tmp_path):
    path = tmp_path / "wave.raw"
    write_raw(path, {"time": np.arange(3.0)})
    with pytest.raises(WaveformError, match="v\\(fire_pin\\) is missing"):
        vector(read(path), "v(fire_pin)")


def test_nan_is_refused(tmp_path):
    path = tmp_path / "nan.raw"
    write_raw(path, {"time": np.arange(3.0), "v(a)": np.array([0.0, np.nan, 1.0])})
    with pytest.raises(WaveformError, match="nan"):
        read(path)
