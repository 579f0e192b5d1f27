import numpy as np
import pytest

import logen_edges_post
import rawfile
from conftest import lo_line, write_raw

DECK = """* logen edges test deck
.param vdd=1.8 t_settle=65n
.end
"""


def make_run(tmp_path, rise=(0,) * 6, fall=(0,) * 6, stop=91e-9, lines=6, deck=DECK):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "run.sp").write_text(deck)
    time = np.arange(0, stop, 2e-12)
    write_raw(tmp_path / "logen_edges.raw", {
        "time": time,
        **{"v(lo%d)" % phase: lo_line(time, phase, rise[phase], fall[phase]) for phase in range(lines)},
    })
    return str(tmp_path)


def test_aligned_lines_read_zero(tmp_path):
    figures, _ = logen_edges_post.measure(make_run(tmp_path))
    assert figures["lo_offset_ps"] == pytest.approx(0, abs=0.05)
    assert figures["lo_duty_ps"] == pytest.approx(0, abs=0.05)


def test_late_rise_known_answer(tmp_path):
    # LO3 rises 6 ps late and falls on time: 6 ps offset, 6 ps short
    figures, notes = logen_edges_post.measure(make_run(tmp_path, rise=(0, 0, 0, 6e-12, 0, 0)))
    assert figures["lo_offset_ps"] == pytest.approx(6, abs=0.1)
    assert figures["lo_duty_ps"] == pytest.approx(6, abs=0.1)
    assert "+6.00" in notes[0]


def test_early_fall_reads_as_an_offset(tmp_path):
    figures, _ = logen_edges_post.measure(make_run(tmp_path, fall=(0, 0, 0, 0, -8e-12, 0)))
    assert figures["lo_offset_ps"] == pytest.approx(8, abs=0.1)
    assert figures["lo_duty_ps"] == pytest.approx(8, abs=0.1)


def test_offset_against_lo0(tmp_path):
    # every line but LO0 rises 5 ps late: the offset is against LO0, not against the mean
    figures, _ = logen_edges_post.measure(make_run(tmp_path, rise=(0, 5e-12, 5e-12, 5e-12, 5e-12, 5e-12),
                                                   fall=(0, 5e-12, 5e-12, 5e-12, 5e-12, 5e-12)))
    assert figures["lo_offset_ps"] == pytest.approx(5, abs=0.1)
    assert figures["lo_duty_ps"] == pytest.approx(0, abs=0.1)


@pytest.mark.parametrize("late", [(4e-12, 9e-12), (9e-12, 4e-12)])
def test_worst_line_either_order(tmp_path, late):
    figures, _ = logen_edges_post.measure(make_run(tmp_path, rise=(0, late[0], 0, 0, late[1], 0)))
    assert figures["lo_offset_ps"] == pytest.approx(9, abs=0.1)


@pytest.mark.parametrize("fall", [(0, -3e-12, 0, 0, 0, 12e-12), (0, 12e-12, 0, 0, 0, -3e-12)])
def test_worst_duty_either_order(tmp_path, fall):
    figures, _ = logen_edges_post.measure(make_run(tmp_path, fall=fall))
    assert figures["lo_duty_ps"] == pytest.approx(12, abs=0.1)


def test_missing_raw_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(FileNotFoundError):
        logen_edges_post.measure(str(tmp_path))


def test_missing_settle_param_fails(tmp_path):
    with pytest.raises(KeyError):
        logen_edges_post.measure(make_run(tmp_path, deck=DECK.replace(" t_settle=65n", "")))


def test_run_shorter_than_the_window_fails(tmp_path):
    with pytest.raises(ValueError, match="before its window"):
        logen_edges_post.measure(make_run(tmp_path, stop=80e-9))


def test_missing_line_fails(tmp_path):
    with pytest.raises(KeyError):
        logen_edges_post.measure(make_run(tmp_path, lines=5))


def test_cut_raw_fails(tmp_path):
    run = make_run(tmp_path)
    raw = tmp_path / "logen_edges.raw"
    raw.write_bytes(raw.read_bytes()[:-4000])
    with pytest.raises(rawfile.RawError):
        logen_edges_post.measure(run)


def test_flat_line_fails(tmp_path):
    run = make_run(tmp_path)
    vectors = rawfile.read(str(tmp_path / "logen_edges.raw"))
    vectors["v(lo2)"] = np.zeros_like(vectors["time"])
    write_raw(tmp_path / "logen_edges.raw", vectors)
    with pytest.raises(ValueError, match="LO2"):
        logen_edges_post.measure(run)
