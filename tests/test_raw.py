# ------------------------------------------------------------------------
# test_raw.py    raw-file reader on real and damaged files
# ------------------------------------------------------------------------

import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from measure import raw

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASES / "rc_step.sp", folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw"


def test_reads_the_step(rc_raw):
    plot = raw.read(rc_raw)
    time, out = plot["time"], plot["v(out)"]
    assert time[-1] == pytest.approx(5e-9)
    # a 1 ns ramp into a 1 ns time constant, 4 ns after the ramp ends
    expected = 1 - (np.exp(-4) - np.exp(-5))
    assert out[-1] == pytest.approx(expected, abs=2e-3)


def test_truncated_file_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(cut)


def test_header_only_fails(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    cut = tmp_path / "header.raw"
    cut.write_bytes(data[: data.index(b"Variables:")])
    with pytest.raises(raw.RawError):
        raw.read(cut)


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "absent.raw")


def test_unknown_vector_fails(rc_raw):
    with pytest.raises(raw.RawError, match="no vector"):
        raw.read(rc_raw)["v(nowhere)"]
