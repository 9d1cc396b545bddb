import numpy as np
import pytest

from conftest import CASES
from pameas import rawfile, tones


@pytest.mark.parametrize("name", ["tone_ascii.raw", "tone_binary.raw"])
def test_known_tone(name):
    plot = rawfile.read_one(CASES / name, "transient")
    assert plot.names == ["time", "v(in)", "v(out)", "i(vsig)"]
    dc, phasors = tones.fit(plot["time"], plot["v(out)"], 2.4e9, 1e-9, 0.9e-9)
    # 0.25 V + 1 V sine behind a 50 ohm divider; sin(30 deg) phase
    assert dc == pytest.approx(0.125, abs=1e-3)
    assert abs(phasors[0]) == pytest.approx(0.5, rel=2e-3)
    assert np.angle(phasors[0], deg=True) == pytest.approx(30 - 90, abs=0.5)


def test_formats_agree():
    ascii_plot = rawfile.read_one(CASES / "tone_ascii.raw")
    binary_plot = rawfile.read_one(CASES / "tone_binary.raw")
    assert np.allclose(ascii_plot.data, binary_plot.data, rtol=1e-12, atol=1e-15)


def test_missing_vector():
    plot = rawfile.read_one(CASES / "tone_binary.raw")
    with pytest.raises(KeyError):
        plot["v(nowhere)"]


@pytest.mark.parametrize("name", ["tone_ascii.raw", "tone_binary.raw"])
def test_truncated(tmp_path, name):
    blob = (CASES / name).read_bytes()
    cut = tmp_path / name
    cut.write_bytes(blob[: len(blob) - 97])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(cut)


@pytest.mark.parametrize("name", ["tone_ascii.raw", "tone_binary.raw"])
def test_garbled_header(tmp_path, name):
    blob = (CASES / name).read_bytes()
    bad = tmp_path / name
    bad.write_bytes(blob.replace(b"No. Points:", b"No. Pints;", 1))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)


def test_garbled_value(tmp_path):
    text = (CASES / "tone_ascii.raw").read_text()
    head, _, body = text.partition("Values:")
    lines = body.splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    bad = tmp_path / "garbled.raw"
    bad.write_text(head + "Values:" + "\n".join(lines) + "\n")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)


def test_nan_refused(tmp_path):
    blob = bytearray((CASES / "tone_binary.raw").read_bytes())
    start = blob.index(b"Binary:\n") + len(b"Binary:\n")
    blob[start + 8 * 5: start + 8 * 6] = np.array([np.nan]).tobytes()
    bad = tmp_path / "nan.raw"
    bad.write_bytes(bytes(blob))
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(bad)


def test_empty(tmp_path):
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(empty)


def test_no_plot_of_kind():
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_one(CASES / "tone_binary.raw", "ac")
