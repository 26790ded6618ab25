import numpy as np
import pytest

from measure import wave
from measure.wave import WaveError

FREQUENCY = 100e6  # sine source of the deck


def sine(time):
    return np.sin(2 * np.pi * FREQUENCY * time)


# READING EVERY FORMAT

@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw", "rc_named.txt"])
def test_formats_agree(cases, name):
    waves = wave.read(cases / name)
    reference = wave.read(cases / "rc_binary.raw")
    assert waves.names == ["v(in)", "v(out)", "i(vin)"]
    assert len(waves) == len(reference)
    np.testing.assert_allclose(waves.time, reference.time, rtol=1e-8, atol=1e-20)
    for vector in waves.names:
        np.testing.assert_allclose(waves[vector], reference[vector], rtol=1e-7, atol=1e-12)


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw", "rc_named.txt"])
def test_source_column_is_the_sine(cases, name):
    waves = wave.read(cases / name)
    np.testing.assert_allclose(waves["in"], sine(waves.time), atol=1e-8)
    assert np.max(np.abs(waves["out"] - sine(waves.time))) > 0.3


def test_paired_columns(cases):
    waves = wave.read(cases / "rc_paired.txt")
    assert waves.names == ["v(in)", "v(out)"]
    np.testing.assert_allclose(waves["v(in)"], sine(waves.time), atol=1e-8)


def test_plain_columns_take_given_names(cases):
    waves = wave.read_wrdata(cases / "rc_plain.txt", names=["in", "out", "i(vin)"])
    named = wave.read(cases / "rc_named.txt")
    np.testing.assert_array_equal(waves["out"], named["out"])
    np.testing.assert_array_equal(waves["vin#branch"], named["i(vin)"])
    assert wave.read(cases / "rc_plain.txt").names == ["v1", "v2", "v3"]


def test_plain_columns_with_wrong_name_count(cases):
    with pytest.raises(WaveError, match="names given"):
        wave.read_wrdata(cases / "rc_plain.txt", names=["in", "out"])


def test_vector_spellings(cases):
    waves = wave.read(cases / "rc_binary.raw")
    for spelling in ("v(out)", "out", "OUT", "V( out )"):
        np.testing.assert_array_equal(waves[spelling], waves.vectors["v(out)"])
    np.testing.assert_array_equal(waves["vin#branch"], waves.vectors["i(vin)"])
    assert "i(vin)" in waves and "v(nowhere)" not in waves


def test_raw_file_with_two_plots(cases):
    transient = wave.read(cases / "rc_two.raw")
    assert transient.names == ["v(in)", "v(out)"] and len(transient) > 300
    np.testing.assert_allclose(transient["in"], sine(transient.time), atol=1e-8)
    point = wave.read_raw(cases / "rc_two.raw", plot=0)
    assert point.names == ["v(in)", "v(out)", "i(vin)"] and len(point) == 1


def test_plot_by_name(cases):
    waves = wave.read_raw(cases / "rc_two.raw", plot="transient")
    assert "out" in waves and len(waves) > 300
    assert len(wave.read_raw(cases / "rc_two.raw", plot="operating point")) == 1
    with pytest.raises(WaveError, match="no plot named"):
        wave.read_raw(cases / "rc_binary.raw", plot="ac analysis")


# BROKEN INPUTS

def test_missing_file(tmp_path):
    with pytest.raises(WaveError, match="no such file"):
        wave.read(tmp_path / "absent.raw")


def test_missing_vector(cases):
    with pytest.raises(WaveError, match="no vector 'v\\(fb\\)'"):
        wave.read(cases / "rc_ascii.raw")["v(fb)"]


@pytest.mark.parametrize("name", ["rc_binary.raw", "rc_ascii.raw"])
def test_truncated_raw(cases, tmp_path, name):
    data = (cases / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(WaveError, match="truncated"):
        wave.read(cut)


def test_raw_header_cut(cases, tmp_path):
    data = (cases / "rc_binary.raw").read_bytes()
    cut = tmp_path / "header.raw"
    cut.write_bytes(data[: data.find(b"Variables:") + 30])
    with pytest.raises(WaveError, match="truncated"):
        wave.read(cut)


def test_truncated_wrdata(cases, tmp_path):
    text = (cases / "rc_named.txt").read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[: len(text) // 2 + 20])
    with pytest.raises(WaveError, match="truncated"):
        wave.read(cut)


def test_garbled_ascii_raw(cases, tmp_path):
    text = (cases / "rc_ascii.raw").read_text()
    values = text.index("Values:")
    broken = tmp_path / "garbled.raw"
    broken.write_text(text[:values] + text[values:].replace("e-", "x-", 1))
    with pytest.raises(WaveError, match="not numeric"):
        wave.read(broken)


def test_garbled_wrdata(cases, tmp_path):
    lines = (cases / "rc_named.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "#", 1)
    broken = tmp_path / "garbled.txt"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="line 41 is not numeric"):
        wave.read(broken)


def test_time_going_backwards(cases, tmp_path):
    lines = (cases / "rc_named.txt").read_text().splitlines()
    lines[50], lines[51] = lines[51], lines[50]
    broken = tmp_path / "backwards.txt"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="goes backwards at point 50"):
        wave.read(broken)


def test_not_a_number(cases, tmp_path):
    lines = (cases / "rc_named.txt").read_text().splitlines()
    fields = lines[30].split()
    fields[2] = "nan"
    lines[30] = " ".join(fields)
    broken = tmp_path / "nan.txt"
    broken.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError, match="v\\(out\\) is not finite at point 29"):
        wave.read(broken)


def test_not_a_number_in_binary_raw(cases, tmp_path):
    data = bytearray((cases / "rc_binary.raw").read_bytes())
    start = data.find(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8 * 4 * 10 + 8: start + 8 * 4 * 10 + 16] = np.array([np.nan]).tobytes()
    broken = tmp_path / "nan.raw"
    broken.write_bytes(bytes(data))
    with pytest.raises(WaveError, match="v\\(in\\) is not finite at point 10"):
        wave.read(broken)


def test_garbled_raw_header(cases, tmp_path):
    data = (cases / "rc_binary.raw").read_bytes()
    broken = tmp_path / "header.raw"
    broken.write_bytes(data.replace(b"No. Points:", b"No. Points: x", 1))
    with pytest.raises(WaveError, match="no. points"):
        wave.read(broken)


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(WaveError, match="empty"):
        wave.read(empty)


def test_complex_plot_refused(cases, tmp_path):
    text = (cases / "rc_ascii.raw").read_text().replace("Flags: real", "Flags: complex")
    broken = tmp_path / "complex.raw"
    broken.write_text(text)
    with pytest.raises(WaveError, match="complex"):
        wave.read(broken)
