import subprocess

import numpy as np
import pytest

import rawfile
from conftest import write_raw


def test_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": 2 * time / 1e-9, "i(vdd)": -time})
    vectors = rawfile.read(tmp_path / "a.raw")
    assert vectors["v(out)"][-1] == pytest.approx(2.0)
    assert rawfile.node(vectors, "OUT")[5] == pytest.approx(1.0)
    assert np.all(rawfile.node(vectors, "0") == 0)


def test_cut_short_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": time})
    data = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(data[:-8])
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "b.raw")


def test_garbled_header_fails(tmp_path):
    (tmp_path / "a.raw").write_bytes(b"Title: x\nNo. Points: 3\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "a.raw")


def test_missing_node_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time, "v(out)": time})
    with pytest.raises(KeyError):
        rawfile.node(rawfile.read(tmp_path / "a.raw"), "nowhere")


def test_ngspice_raw(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(
        "* rc step\n"
        "v1 in 0 pwl(0 0 1n 0 1.001n 1)\n"
        ".subckt rc a y\nr1 a y 1k\nc1 y 0 1p\n.ends\n"
        "x1 in out rc\n"
        ".tran 10p 10n\n"
        ".control\nset num_threads=1\nrun\nwrite rc.raw\n.endc\n.end\n")
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, check=True, capture_output=True)
    vectors = rawfile.read(tmp_path / "rc.raw")
    time = vectors["time"]
    out = rawfile.node(vectors, "out")
    # one time constant after the step: 1 - 1/e
    at = np.interp(2.001e-9, time, out)
    assert at == pytest.approx(1 - np.exp(-1), abs=0.01)


def test_time_reversed_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", {"time": time[::-1], "v(out)": time})
    with pytest.raises(rawfile.RawError, match="monotonic"):
        rawfile.read(tmp_path / "a.raw")
    # one step back in an otherwise rising time vector
    stepped = time.copy()
    stepped[5], stepped[6] = stepped[6], stepped[5]
    write_raw(tmp_path / "b.raw", {"time": stepped, "v(out)": time})
    with pytest.raises(rawfile.RawError, match="monotonic"):
        rawfile.read(tmp_path / "b.raw")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        rawfile.read(tmp_path / "none.raw")
