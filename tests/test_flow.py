# ==============================================================================
# test_flow.py  figures read from the flow's final reports
# ==============================================================================
import re
import shutil
from pathlib import Path

import pytest

from bidfront import flow

CASE = Path(__file__).parent / "cases" / "flow"


def run(folder, capsys):
    code = flow.main(["--reports", str(folder)])
    out, err = capsys.readouterr()
    return code, out, err


def figures(out):
    return dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))


def copy_case(tmp_path):
    folder = tmp_path / "reports"
    shutil.copytree(CASE, folder)
    return folder


def section(corner, check, *values):
    rows = [f"  {value:9.4f}   slack ({'VIOLATED' if value < 0 else 'MET'})" for value in values]
    return "\n".join([f"==== {corner} {check}", *rows, ""])


def report(tmp_path, sections):
    path = tmp_path / "slack.rpt"
    path.write_text("".join(sections))
    return path


# ------------------------------------------------------------------------------
# Known reports
# ------------------------------------------------------------------------------

def test_known_report_gives_each_corner_and_the_worst(capsys):
    assert flow.slacks(CASE / flow.SLACK) == {
        ("slow", "setup"): 74.0705, ("slow", "hold"): 0.2452,
        ("fast", "setup"): 77.6860, ("fast", "hold"): 0.1031}
    code, out, _ = run(CASE, capsys)
    assert code == 0
    # three DRC violations and two antenna nets
    assert figures(out) == {"worst_slack_ns": "0.1031", "route_violations": "5"}


def test_clean_final_design_has_no_violations(tmp_path, capsys):
    folder = copy_case(tmp_path)
    (folder / flow.DRC).write_text("")
    (folder / flow.ANTENNAS).write_text("antenna_violations 0\n")
    code, out, _ = run(folder, capsys)
    assert code == 0
    assert figures(out)["route_violations"] == "0"


# ------------------------------------------------------------------------------
# Worst of unequal values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("paths", [(1.5, -0.25), (-0.25, 1.5)])
def test_worst_path_in_a_section_in_either_order(tmp_path, paths):
    path = report(tmp_path, [section("slow", "setup", *paths), section("slow", "hold", 0.3),
                             section("fast", "setup", 2.0), section("fast", "hold", 0.2)])
    worst = flow.slacks(path)
    assert worst["slow", "setup"] == -0.25
    assert min(worst.values()) == -0.25


@pytest.mark.parametrize("slow, fast", [(0.4, 0.1), (0.1, 0.4)])
def test_worst_corner_in_either_order(tmp_path, capsys, slow, fast):
    folder = copy_case(tmp_path)
    sections = [section("slow", "setup", 50.0), section("slow", "hold", slow),
                section("fast", "setup", 60.0), section("fast", "hold", fast)]
    (folder / flow.SLACK).write_text("".join(sections))
    code, out, _ = run(folder, capsys)
    assert code == 0
    assert figures(out)["worst_slack_ns"] == "0.1000"


# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [flow.SLACK, flow.DRC, flow.ANTENNAS])
def test_missing_report_fails(tmp_path, capsys, name):
    folder = copy_case(tmp_path)
    (folder / name).unlink()
    code, out, err = run(folder, capsys)
    assert code == 1
    assert figures(out) == {}
    assert name in err


def test_missing_corner_fails(tmp_path):
    path = report(tmp_path, [section("slow", "setup", 1.0), section("slow", "hold", 0.3),
                             section("fast", "setup", 2.0)])
    with pytest.raises(flow.FlowError, match="fast hold"):
        flow.slacks(path)


def test_section_without_paths_fails(tmp_path):
    path = report(tmp_path, [section("slow", "setup", 1.0), section("slow", "hold", 0.3),
                             section("fast", "setup", 2.0), "==== fast hold\nNo paths found.\n"])
    with pytest.raises(flow.FlowError, match="fast hold"):
        flow.slacks(path)


@pytest.mark.parametrize("name, text", [
    (flow.SLACK, "==== slow setup\n    slack (MET)\n"),
    (flow.SLACK, "  0.5000   slack (MET)\n==== slow setup\n"),
    (flow.SLACK, "==== typical setup\n  0.5000   slack (MET)\n"),
    (flow.DRC, "[ERROR DRT-0613] -output_file is required\n"),
    (flow.DRC, "violation type: Short\nbbox = (1.0, 1.0) - (2.0, 2.0) on Layer Metal2\n"),
    (flow.ANTENNAS, "antenna_violations\n"),
    (flow.ANTENNAS, "antenna_violations 0\nantenna_violations 1\n"),
])
def test_garbled_report_fails(tmp_path, capsys, name, text):
    folder = copy_case(tmp_path)
    (folder / name).write_text(text)
    code, out, err = run(folder, capsys)
    assert code == 1
    assert figures(out) == {}
    assert name in err
