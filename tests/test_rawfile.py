import numpy as np
import pytest

from measure.rawfile import RawFileError, read_plot, read_raw


def test_binary_ac_plot(bandpass_raw):
    plot = read_plot(bandpass_raw / "ac.raw")
    assert plot.complex
    assert plot.names[0] == "frequency"
    assert np.iscomplexobj(plot["v(out)"])
    assert len(plot["v(out)"]) == 301


def test_ascii_plot_matches_binary(bandpass_raw):
    ascii_plot = read_plot(bandpass_raw / "ac_ascii.raw")
    binary_plot = read_plot(bandpass_raw / "ac.raw")
    frequency = ascii_plot["frequency"].real
    at = np.argmin(abs(frequency - 1e3))
    index = np.argmin(abs(binary_plot["frequency"].real - 1e3))
    assert abs(ascii_plot["v(out)"][at] - binary_plot["v(out)"][index]) < 1e-6


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="does not exist"):
        read_raw(tmp_path / "absent.raw")


def test_truncated_file_fails(bandpass_raw, tmp_path):
    blob = (bandpass_raw / "tran.raw").read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_truncated_ascii_file_fails(bandpass_raw, tmp_path):
    text = (bandpass_raw / "ac_ascii.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(RawFileError):
        read_raw(cut)


@pytest.mark.parametrize("original, garbled", [(b"No. Points:", b"No. Pints!"),
                                               (b"No. Variables: 3", b"No. Variables: x3")])
def test_garbled_header_fails(bandpass_raw, tmp_path, original, garbled):
    blob = (bandpass_raw / "ac.raw").read_bytes()
    assert original in blob
    damaged = tmp_path / "garbled.raw"
    damaged.write_bytes(blob.replace(original, garbled, 1))
    with pytest.raises(RawFileError):
        read_raw(damaged)


def test_not_a_raw_file_fails(tmp_path):
    other = tmp_path / "other.raw"
    other.write_text("gain_db = 60\n")
    with pytest.raises(RawFileError, match="not an ngspice raw file"):
        read_raw(other)


def test_unknown_vector_fails(bandpass_raw):
    plot = read_plot(bandpass_raw / "ac.raw")
    with pytest.raises(RawFileError, match="no vector"):
        plot["v(nowhere)"]
