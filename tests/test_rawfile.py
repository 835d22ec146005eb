import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from kaurel.rawfile import MissingVectorError, RawFileError, read_plot, read_raw

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / "rc_step.cir")],
        cwd=folder, capture_output=True, text=True, timeout=60,
    )
    binary, ascii_ = folder / "rc_binary.raw", folder / "rc_ascii.raw"
    assert binary.exists() and ascii_.exists(), result.stdout + result.stderr
    return binary, ascii_


def garble(source, target, old, new):
    data = source.read_bytes()
    assert old in data
    target.write_bytes(data.replace(old, new, 1))
    return target


# known answers

@pytest.mark.parametrize("which", [0, 1])
def test_rc_step(raw_files, which):
    vectors = read_raw(raw_files[which])
    assert set(vectors) == {"time", "v(in)", "v(out)", "i(v1)"}
    t = vectors["time"]
    assert t[0] == 0 and t[-1] == pytest.approx(5e-6)

    # tau = 1 us, the source ramps over the first 1 ns
    assert np.interp(1e-6, t, vectors["v(out)"]) == pytest.approx(1 - np.exp(-1), abs=2e-3)
    assert np.interp(3e-6, t, vectors["v(out)"]) == pytest.approx(1 - np.exp(-3), abs=2e-3)

    # the source delivers current, so ngspice reports it negative
    assert vectors["i(v1)"].min() == pytest.approx(-1e-3, rel=0.01)
    assert np.interp(1e-6, t, vectors["i(v1)"]) == pytest.approx(-np.exp(-1) * 1e-3, rel=0.01)


def test_binary_matches_ascii(raw_files):
    binary, ascii_ = (read_raw(path) for path in raw_files)
    for name in binary:
        assert np.allclose(binary[name], ascii_[name], rtol=1e-12, atol=1e-18), name


def test_names_are_case_insensitive(raw_files):
    vectors = read_raw(raw_files[0], names=["V(OUT)", "time"])
    assert len(vectors["v(out)"]) == len(vectors["time"])


def test_second_plot_is_found(raw_files, tmp_path):
    binary = raw_files[0]
    first = garble(binary, tmp_path / "op.raw", b"Plotname: Transient Analysis", b"Plotname: Operating Point")
    both = tmp_path / "both.raw"
    both.write_bytes(first.read_bytes() + binary.read_bytes())
    assert np.array_equal(read_raw(both)["v(out)"], read_raw(binary)["v(out)"])


def test_plot_is_found_by_name(raw_files, tmp_path):
    binary = raw_files[0]
    noise = garble(binary, tmp_path / "noise.raw", b"Plotname: Transient Analysis",
                   b"Plotname: Noise Spectral Density Curves")
    both = tmp_path / "both.raw"
    both.write_bytes(binary.read_bytes() + noise.read_bytes())
    found = read_plot(both, "noise spectral", ["v(out)"])
    assert np.array_equal(found["v(out)"], read_raw(binary)["v(out)"])
    assert "time" in read_plot(both, "transient")
    with pytest.raises(RawFileError, match="no plot"):
        read_plot(binary, "noise spectral")
    with pytest.raises(MissingVectorError):
        read_plot(both, "noise spectral", ["onoise_spectrum"])


# missing and garbled input

def test_missing_vector(raw_files):
    with pytest.raises(MissingVectorError, match="v\\(nowhere\\)"):
        read_raw(raw_files[0], names=["v(nowhere)"])
    vectors = read_raw(raw_files[1])
    with pytest.raises(KeyError, match="v\\(nowhere\\)"):
        vectors["v(nowhere)"]


def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="no such raw file"):
        read_raw(tmp_path / "absent.raw")


@pytest.mark.parametrize("which", [0, 1])
def test_truncated(raw_files, tmp_path, which):
    data = raw_files[which].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 200])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)
    cut.write_bytes(data[:150])
    with pytest.raises(RawFileError):
        read_raw(cut)


@pytest.mark.parametrize(
    "old, new",
    [
        (b"Binary:", b"Packed:"),
        (b"Flags: real", b"Flags: complex"),
        (b"No. Points: ", b"No. Points: many"),
        (b"Plotname: Transient Analysis", b"Plotname: Operating Point"),
        (b"Title:", b"Titel:"),
        (b"\t0\ttime\ttime", b"\tzero"),
    ],
)
def test_garbled_binary(raw_files, tmp_path, old, new):
    with pytest.raises(RawFileError):
        read_raw(garble(raw_files[0], tmp_path / "bad.raw", old, new))


def test_garbled_ascii_value(raw_files, tmp_path):
    with pytest.raises(RawFileError):
        read_raw(garble(raw_files[1], tmp_path / "bad.raw", b"e-11\n", b"q-11\n"))


@pytest.mark.parametrize("content", [b"", b"\x00\x01\x02" * 100, b"not a raw file\n"])
def test_not_a_raw_file(tmp_path, content):
    path = tmp_path / "junk.raw"
    path.write_bytes(content)
    with pytest.raises(RawFileError):
        read_raw(path)
