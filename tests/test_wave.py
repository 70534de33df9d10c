import numpy as np
import pytest

from listra import wave


def test_crossings_of_a_ramp_pair():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 2e-9) & (t < 6e-9), 1.8, 0.0)
    rise = wave.crossings(t, v, 0.9, "rise")
    fall = wave.crossings(t, v, 0.9, "fall")
    assert rise == pytest.approx([2.0005e-9], abs=1e-12)
    assert fall == pytest.approx([6.0005e-9], abs=1e-12)
    assert len(wave.crossings(t, v, 0.9, "both")) == 2


def test_interpolation_is_linear():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 2.0])
    assert wave.crossings(t, v, 0.25, "rise") == pytest.approx([0.25])
    assert len(wave.crossings(t, v, 0.25, "fall")) == 0


def test_differential_sign():
    t = np.linspace(0, 1, 101)
    vp = t
    vn = 1 - t
    assert wave.differential_crossings(t, vp, vn, "rise") == pytest.approx([0.5])
    assert len(wave.differential_crossings(t, vn, vp, "rise")) == 0


def test_read_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 3\n1e-9 2 1e-9 4\n")
    t, v = wave.read_wrdata(path, ["a", "b"])
    assert list(t) == [0, 1e-9]
    assert list(v["b"]) == [3, 4]


def test_read_wrdata_rejects_wrong_columns_and_missing(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 3\n1e-9 2 1e-9 4\n")
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(path, ["a"])
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(tmp_path / "missing.txt", ["a"])
    path.write_text("0 1\nxx yy\n")
    with pytest.raises(wave.WaveError):
        wave.read_wrdata(path, ["a"])


def test_parse_figures():
    assert wave.parse_figures("a_ps = 12.5\nnoise line\nb = x\n") == {"a_ps": 12.5}
