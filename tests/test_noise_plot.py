import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import noise_plot  # noqa: E402


def write(tmp_path, text):
    path = tmp_path / "phase_noise.csv"
    path.write_text(text)
    return path


def test_reads_offsets_and_sources(tmp_path):
    offsets, curves = noise_plot.read(write(tmp_path, "offset_hz,vco,total\n1e4,-80,-79\n1e5,-100,-99.5\n"))
    assert offsets == (1e4, 1e5)
    assert curves == {"vco": (-80.0, -100.0), "total": (-79.0, -99.5)}


@pytest.mark.parametrize("text", [
    "",
    "frequency,vco\n1e4,-80\n1e5,-100\n",
    "offset_hz,vco\n1e4,-80\n1e5\n",
    "offset_hz,vco\n1e4,-80\n1e5,nope\n",
    "offset_hz,vco\n1e5,-80\n1e4,-100\n",
    "offset_hz,vco\n1e4,-80\n",
])
def test_rejects_garbled_files(tmp_path, text):
    with pytest.raises(ValueError):
        noise_plot.read(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        noise_plot.read(tmp_path / "absent.csv")
