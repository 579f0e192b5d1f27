import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import characteristics  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


def test_least_typical_greatest():
    rows = characteristics.read_values([os.path.join(CASES, "values.csv")])
    assert characteristics.summary(rows["wakeup"]) == ("84 (ff)", "107", "160 (ss)")
    # two typical samples give a range, and the order of the records does not matter
    assert characteristics.summary(rows["rejection"]) == ("-44.3 (tt sample 2)", "-44.3 to -43.5", "-38.4 (ss sample 1)")
    assert characteristics.summary(rows["rejection"][::-1]) == ("-44.3 (tt sample 2)", "-44.3 to -43.5",
                                                                "-38.4 (ss sample 1)")
    assert characteristics.summary(rows["power"]) == ("", "46.9", "")


def test_table_names_limit_and_source():
    rows = characteristics.read_values([os.path.join(CASES, "values.csv")])
    limits = characteristics.read_limits([os.path.join(ROOT, "signoff", "wethex.limits.toml")])
    text = characteristics.table(rows, limits)
    assert "     - at most 200" in text
    assert "     - extracted core" in text
    assert "(``wakeup``)" in text


def test_garbled_values_fail(tmp_path):
    bad = tmp_path / "bad.csv"
    bad.write_text("row,where,value,unit\nwakeup,tt,fast,ns\n")
    with pytest.raises(ValueError):
        characteristics.read_values([str(bad)])
    other = tmp_path / "other.csv"
    other.write_text("name,value\nwakeup,1\n")
    with pytest.raises(ValueError):
        characteristics.read_values([str(other)])
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError):
        characteristics.read_values([str(empty)])
    with pytest.raises(FileNotFoundError):
        characteristics.read_values([str(tmp_path / "missing.csv")])
