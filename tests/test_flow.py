import os
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))

import figures  # noqa: E402

CASE = Path(__file__).parent / "cases" / "flow" / "routed"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path, dirs_exist_ok=True)
    return tmp_path


def swap(folder, first, second):
    spare = folder / "spare"
    (folder / first).rename(spare)
    (folder / second).rename(folder / first)
    spare.rename(folder / second)


# KNOWN ANSWER
def test_known_answer():
    values = figures.figures(CASE, CASE)
    assert values["setup_slack_ns"] == pytest.approx(5.524)
    assert values["hold_slack_ns"] == pytest.approx(-0.210)
    assert values["violations"] == 3


def test_printed_lines(capsys):
    assert figures.main(["figures.py", str(CASE), str(CASE)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 5.524",
        "hold_slack_ns = -0.210",
        "violations = 3",
    ]


# WORST OF TWO CORNERS
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_corners_in_both_orders(case, check):
    before = figures.figures(case, case)
    swap(case, f"7_{check}_slow.rpt", f"7_{check}_fast.rpt")
    assert figures.figures(case, case) == before


def test_groups_in_both_orders():
    table = "Group Slack\n-----\nasynchronous 9.573\nSCLK 5.524\n"
    reversed_table = "Group Slack\n-----\nSCLK 5.524\nasynchronous 9.573\n"
    assert figures.table_slack(table) == pytest.approx(5.524)
    assert figures.table_slack(reversed_table) == pytest.approx(5.524)


def test_negative_slack_is_worst():
    assert figures.table_slack("Group Slack\n---\nSCLK 0.300\nasynchronous -0.300\n") == pytest.approx(-0.3)


def test_last_route_iteration_counts(case):
    log = case / "5_2_route.log"
    log.write_text(log.read_text().replace("Number of violations = 2.", "Number of violations = 9."))
    with pytest.raises(figures.ReportError, match="log counts 9"):
        figures.figures(case, case)


# MISSING OR GARBLED
@pytest.mark.parametrize("name", [
    "7_setup_slow.rpt", "7_hold_fast.rpt", "7_check_setup.rpt",
    "7_antenna.rpt", "5_route_drc.rpt", "5_2_route.log",
])
def test_missing_report_fails(case, name, capsys):
    (case / name).unlink()
    assert figures.main(["figures.py", str(case), str(case)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name, text", [
    ("7_setup_fast.rpt", "Group                                   Slack\n----------\n"),
    ("7_setup_fast.rpt", "Group Slack\n----------\nSCLK 5.5.24\n"),
    ("7_hold_slow.rpt", "Group Slack\n----------\nSCLK INF\n"),
    ("7_hold_slow.rpt", "No paths found.\n"),
    ("7_hold_slow.rpt", ""),
    ("7_antenna.rpt", "antenna net violations: \n"),
    ("7_check_setup.rpt", "Warning: There are 2 unconstrained endpoints.\n"),
    ("5_2_route.log", "[INFO DRT-0198] Complete detail routing.\n"),
    ("5_route_drc.rpt", "violation type: Short\n"),
])
def test_garbled_report_fails(case, name, text):
    (case / name).write_text(text)
    with pytest.raises(figures.ReportError):
        figures.figures(case, case)


def test_wrong_arguments():
    assert figures.main(["figures.py", str(CASE)]) == 2
