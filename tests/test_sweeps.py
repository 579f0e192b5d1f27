import argparse
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import params  # noqa: E402
import run  # noqa: E402
import sweeps  # noqa: E402


def sample(gains, rises):
    return {"gain": gains, "rise": rises, "fall": [0.0] * 6, "delay": [0.0] * 6}


def test_spread_known_answer():
    sigma = sweeps.spread([sample([1.01, 0.99] * 3, [1e-12, -1e-12] * 3), sample([1.0] * 6, [0.0] * 6)])
    assert sigma["gain"] == pytest.approx(0.01 * (6 / 11) ** 0.5, rel=1e-6)
    assert sigma["rise"] == pytest.approx(1e-12 * (6 / 11) ** 0.5, rel=1e-6)
    assert sigma["fall"] == 0.0


def test_trim_codes_raise_the_weak_path_either_way():
    base = dict(params.LOAD, compression=[0.0] * 6, rise=[0.0] * 6, fall=[0.0] * 6, dac_step=0.01)
    assert sweeps.trim_codes(dict(base, gain=[0.97] + [1.0] * 5)) == [11, 8, 8, 8, 8, 8]
    assert sweeps.trim_codes(dict(base, gain=[1.0] * 5 + [0.97])) == [8, 8, 8, 8, 8, 11]


def test_record_needs_its_place(tmp_path, monkeypatch):
    document = tmp_path / "model.rst"
    document.write_text("Title\n\n.. begin spectra\nold\n.. end spectra\n")
    monkeypatch.setattr(sweeps, "DOCUMENT", str(document))
    sweeps.record("spectra", "make x", "new table")
    text = document.read_text()
    assert "old" not in text and "new table" in text and "``make x``" in text
    with pytest.raises(ValueError):
        sweeps.record("yield", "make y", "table")


# CORNER PARAMETERS
def corner_parameters():
    return dict(params.LOAD, gain=[0.05] * 6, compression=[3.0] * 6, rise=[1e-12] * 6, fall=[0.0] * 6,
                delay=[0.0] * 6, dac_step=0.01, output_cubic=-2e-11)


def test_install_parameters_copies_with_a_header(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "ROOT", str(tmp_path))
    (tmp_path / "model" / "params").mkdir(parents=True)
    folder = tmp_path / "runs" / "ss_temp_85"
    folder.mkdir(parents=True)
    run.write_parameters(str(folder / "model.par"), corner_parameters())
    sweeps.install_parameters(argparse.Namespace(runs=["ss_hot=%s" % folder]))
    target = tmp_path / "model" / "params" / "ss_hot.par"
    assert target.read_text().startswith("# ss_hot: ")
    assert run.read_parameters(str(target))["rise"] == [1e-12] * 6


def test_install_parameters_missing_or_garbled_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sweeps, "ROOT", str(tmp_path))
    (tmp_path / "model" / "params").mkdir(parents=True)
    with pytest.raises(SystemExit):
        sweeps.install_parameters(argparse.Namespace(runs=["ss_hot=%s" % tmp_path]))
    (tmp_path / "model.par").write_text("gain0 0.05 0.06\n")
    with pytest.raises(ValueError):
        sweeps.install_parameters(argparse.Namespace(runs=["ss_hot=%s" % tmp_path]))
    assert not (tmp_path / "model" / "params" / "ss_hot.par").exists()


def test_long_spectrum_needs_two_periods():
    with pytest.raises(ValueError, match="two baseband periods"):
        sweeps.long_spectrum(corner_parameters(), 1)
