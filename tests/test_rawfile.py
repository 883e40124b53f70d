import shutil
import subprocess

import numpy as np
import pytest

from conftest import raw_text
from rawfile import RawFileError, read_raw, vector


def transient(points=5):
    time = np.linspace(0.0, 4e-9, points)
    return ("Transient Analysis", {"time": time, "v(outp)": 0.8 + 0.1 * time / 4e-9, "vdiff": -0.4 + 0.2 * time / 4e-9})


@pytest.mark.parametrize("binary", [True, False])
def test_round_trip(tmp_path, write_raw, binary):
    name, vectors = transient()
    plots = read_raw(write_raw(tmp_path / "x.raw", (name, vectors), binary))
    assert len(plots) == 1
    plot = plots[0]
    assert plot.name == "Transient Analysis"
    assert plot.title == "test deck"
    assert plot.flags == ("real",)
    assert list(plot.vectors) == ["time", "v(outp)", "vdiff"]
    for key, values in vectors.items():
        assert np.allclose(vector(plot, key), values, rtol=1e-14, atol=0)


@pytest.mark.parametrize("binary", [True, False])
def test_complex_and_several_plots(tmp_path, write_raw, binary):
    frequency = np.array([1e3, 1e6, 1e9]) + 0j
    gain = np.array([1.0 + 0.5j, 0.5 - 0.25j, -2e-3 + 1e-3j])
    path = write_raw(tmp_path / "x.raw", [transient(), ("AC Analysis", {"frequency": frequency, "v(outn)": gain})], binary)
    plots = read_raw(path)
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert plots[1].flags == ("complex",)
    assert np.allclose(vector(plots[1], "v(outn)"), gain, rtol=1e-14)
    assert plots[0].points == 5 and plots[1].points == 3


def test_ngspice_files(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH, so the reader cannot be checked against it"
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "rc step\n"
        "v1 a 0 pulse(0 1 0 100p 100p 1n 2n)\n"
        "r1 a b 1k\n"
        "c1 b 0 100f\n"
        ".control\n"
        "tran 20p 2n\n"
        "let vdiff = v(b) - 0.5\n"
        "write binary.raw v(a) vdiff\n"
        "set filetype=ascii\n"
        "write ascii.raw v(a) vdiff\n"
        ".endc\n"
        ".end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, timeout=60, check=True)

    binary = read_raw(tmp_path / "binary.raw")[0]
    ascii = read_raw(tmp_path / "ascii.raw")[0]
    assert binary.name == "Transient Analysis"
    assert list(binary.vectors) == ["time", "v(a)", "vdiff"]
    for key in binary.vectors:
        assert np.allclose(binary.vectors[key], ascii.vectors[key], rtol=1e-12, atol=1e-18)
    time = vector(binary, "time")
    assert time[0] == 0 and abs(time[-1] - 2e-9) < 1e-15
    assert abs(np.interp(1e-9, time, vector(binary, "v(a)")) - 1.0) < 1e-9
    assert vector(binary, "vdiff")[0] == pytest.approx(-0.5)


def raises(path, *words):
    with pytest.raises(RawFileError) as caught:
        read_raw(path)
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message, message
    return message


def test_missing_and_empty(tmp_path):
    raises(tmp_path / "none.raw", "no such file")
    (tmp_path / "empty.raw").write_bytes(b"")
    raises(tmp_path / "empty.raw", "empty")
    (tmp_path / "blank.raw").write_bytes(b"\n\n  \n")
    raises(tmp_path / "blank.raw", "empty")


@pytest.mark.parametrize("cut", [8, 12, 24 * 2])
def test_truncated_binary(tmp_path, cut):
    data = raw_text([transient()])
    path = tmp_path / "cut.raw"
    path.write_bytes(data[:-cut])
    message = raises(path, "truncated", "5 points")
    assert ("partial point" in message) == (cut % 24 != 0)


def test_truncated_ascii(tmp_path):
    data = raw_text([transient()], binary=False).decode()
    lines = data.rstrip("\n").split("\n")
    path = tmp_path / "cut.raw"
    path.write_text("\n".join(lines[:-2]) + "\n")
    raises(path, "truncated", "holds 4", "partial point")


def test_truncated_before_second_plot(tmp_path):
    first = raw_text([transient()], binary=False).decode()
    cut = first[:first.rindex(" 4\t")]
    path = tmp_path / "cut.raw"
    path.write_text(cut + first)
    raises(path, "truncated", "plot 1")


def test_garbled_header(tmp_path):
    data = raw_text([transient()]).replace(b"No. Points:", b"No. Pointz:")
    path = tmp_path / "garbled.raw"
    path.write_bytes(data)
    raises(path, "unknown header field", "No. Pointz")


def test_incomplete_header(tmp_path):
    data = raw_text([transient()])
    path = tmp_path / "header.raw"
    path.write_bytes(data[:data.index(b"\nVariables:") + 1])
    raises(path, "incomplete header")
    path.write_bytes(data.replace(b"Flags: real\n", b""))
    raises(path, "incomplete header", "flags")
    path.write_bytes(data.replace(b"Flags: real", b"Flags: real forward"))
    raises(path, "unknown flag")
    path.write_bytes(data.replace(b"No. Points: 5", b"No. Points: five"))
    raises(path, "not a count")


def test_wrong_point_count(tmp_path):
    path = tmp_path / "count.raw"
    for binary in (True, False):
        data = raw_text([transient()], binary)
        path.write_bytes(data.replace(b"No. Points: 5", b"No. Points: 6"))
        raises(path, "truncated", "6 points", "holds 5")
        path.write_bytes(data.replace(b"No. Points: 5", b"No. Points: 4"))
        raises(path, "trailing garbage")


def test_wrong_variable_count(tmp_path):
    data = raw_text([transient()])
    path = tmp_path / "count.raw"
    path.write_bytes(data.replace(b"No. Variables: 3", b"No. Variables: 4"))
    raises(path, "variable count does not match", "but 3 are listed")
    path.write_bytes(data.replace(b"No. Variables: 3", b"No. Variables: 2"))
    raises(path, "variable count does not match")


def test_unknown_variable_field(tmp_path):
    data = raw_text([transient()]).replace(b"vdiff\tvoltage", b"vdiff\tvoltage shade=3")
    path = tmp_path / "field.raw"
    path.write_bytes(data)
    raises(path, "unknown field", "shade=3")


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
@pytest.mark.parametrize("binary", [True, False])
def test_non_finite(tmp_path, write_raw, bad, binary):
    name, vectors = transient()
    vectors["vdiff"][3] = bad
    path = write_raw(tmp_path / "bad.raw", (name, vectors), binary)
    raises(path, "non-finite", "vdiff", "point 3")


def test_trailing_garbage(tmp_path):
    for binary in (True, False):
        path = tmp_path / "tail.raw"
        path.write_bytes(raw_text([transient()], binary) + b"\x01garbage")
        raises(path, "trailing garbage")


def test_missing_vector_names_file_and_vector(tmp_path, write_raw):
    path = write_raw(tmp_path / "x.raw", transient())
    plot = read_raw(path)[0]
    with pytest.raises(RawFileError) as caught:
        vector(plot, "v(outn)")
    assert str(path) in str(caught.value) and "v(outn)" in str(caught.value)


def test_voltage_name_written_by_ngspice(tmp_path, write_raw):
    name, vectors = transient()
    plot = read_raw(write_raw(tmp_path / "x.raw", (name, vectors)))[0]
    assert np.array_equal(vector(plot, "outp"), vectors["v(outp)"])
    assert np.array_equal(vector(plot, "OUTP"), vectors["v(outp)"])
    with pytest.raises(RawFileError):
        vector(plot, "outn")


def test_voltage_name_ambiguous(tmp_path, write_raw):
    time = np.linspace(0.0, 1e-9, 3)
    path = write_raw(tmp_path / "x.raw", ("Transient Analysis", {"time": time, "gate1": time, "v(gate1)": 2 * time}))
    plot = read_raw(path)[0]
    assert np.array_equal(vector(plot, "gate1"), time)
    with pytest.raises(RawFileError):
        vector(plot, "GATE1")
