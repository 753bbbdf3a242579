import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

from seqflow import (FlowError, antenna_count, corner_slacks, figures, klayout_drc_count,  # noqa: E402
                     route_drc_count, by_corner, timing_violations)

CASES = Path(__file__).parent / "cases"
FIXTURES = Path(__file__).parent / "fixtures"  # reports written by the flow on this machine


def written(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# ROUTING DRC
def test_route_drc_counts_each_violation(tmp_path):
    assert route_drc_count(FIXTURES / "seqflow_route_drc.rpt") == 6
    assert route_drc_count(written(tmp_path, "clean.rpt", "")) == 0


@pytest.mark.parametrize("change", [
    lambda text: text.replace("violation type: Short", "violation: Short", 1),
    lambda text: text.rsplit("\tbbox", 1)[0],
])
def test_route_drc_garbled_or_cut_fails(tmp_path, change):
    text = change((FIXTURES / "seqflow_route_drc.rpt").read_text())
    with pytest.raises(FlowError):
        route_drc_count(written(tmp_path, "drc.rpt", text))


# ANTENNAS
def test_antenna_count_is_the_last_check():
    assert antenna_count(CASES / "seqflow_route.log") == 2


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Found 2 pin violations", "Found two pin violations"),
    lambda text: "".join(line for line in text.splitlines(True) if "ANT-0001" not in line),
])
def test_antenna_garbled_or_missing_fails(tmp_path, change):
    text = change((CASES / "seqflow_route.log").read_text())
    with pytest.raises(FlowError):
        antenna_count(written(tmp_path, "route.log", text))


def test_klayout_count_garbled_fails(tmp_path):
    assert klayout_drc_count(CASES / "seqflow_drc_count.rpt") == 1
    with pytest.raises(FlowError):
        klayout_drc_count(written(tmp_path, "count.rpt", "1 items\n"))


# SLACK
def test_setup_and_hold_at_each_corner():
    slacks = corner_slacks(CASES / "seqflow_corner_slack.rpt")
    setup = by_corner(slacks, "setup")
    hold = by_corner(slacks, "hold")
    assert setup["slow"] == pytest.approx(2.5)  # hold is lower, and not taken
    assert setup["fast"] == pytest.approx(-0.3)
    assert hold["slow"] == pytest.approx(0.8)
    assert hold["fast"] == pytest.approx(0.4)


@pytest.mark.parametrize("old, new", [
    ("slow hold 0.8000", "slow hold 0.8OOO"),
    ("slow hold 0.8000", "slow hold none"),
    ("slow hold 0.8000", ""),
    ("slow hold 0.8000", "slow setup 2.5000"),
    ("fast hold 0.4000", "typical hold 0.4000"),
])
def test_slack_garbled_or_missing_fails(tmp_path, old, new):
    text = (CASES / "seqflow_corner_slack.rpt").read_text().replace(old, new)
    with pytest.raises(FlowError):
        corner_slacks(written(tmp_path, "slack.rpt", text))


# WHOLE RUN
@pytest.fixture
def work(tmp_path):
    reports = tmp_path / "reports" / "sky130hd" / "visnel_seq" / "base"
    logs = tmp_path / "logs" / "sky130hd" / "visnel_seq" / "base"
    results = tmp_path / "results" / "sky130hd" / "visnel_seq" / "base"
    for folder in (reports, logs, results):
        folder.mkdir(parents=True)
    shutil.copy(FIXTURES / "seqflow_route_drc.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "seqflow_route_metrics.json", logs / "5_2_route.json")
    shutil.copy(CASES / "seqflow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "seqflow_drc_count.rpt", reports / "6_drc_count.rpt")
    final = json.loads((CASES / "seqflow_final_metrics.json").read_text())
    final |= {"finish__timing__drv__setup_violation_count": 1, "finish__timing__drv__hold_violation_count": 0}
    (logs / "6_report.json").write_text(json.dumps(final))
    shutil.copy(CASES / "seqflow_final.sdc", results / "6_1_fill.sdc")
    shutil.copy(CASES / "seqflow_corner_slack.rpt", reports / "6_corner_slack.rpt")
    (reports / "6_check_setup.rpt").write_text("")
    (logs / "6_report.log").write_text(f"read_sdc {results / '6_1_fill.sdc'}\n")
    return tmp_path


def test_figures_of_a_run(work):
    values, parts, _ = figures(work)
    assert parts["routing DRC"] == 6
    assert parts["antenna pins"] == 2
    assert parts["setup endpoints"] == 1
    assert parts["hold endpoints"] == 0
    assert values["violations"] == 6 + 2 + 1 + 1 + 1
    assert values["slack_slow_ns"] == pytest.approx(0.8)
    assert values["slack_fast_ns"] == pytest.approx(-0.3)
    assert values["setup_slack_slow_ns"] == pytest.approx(2.5)
    assert values["setup_slack_fast_ns"] == pytest.approx(-0.3)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.8)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.4)


@pytest.mark.parametrize("counts, worst, message", [
    ((0, 0), (-0.3, 0.4), "0 setup violations"),
    ((1, 3), (-0.3, 0.4), "3 hold violations"),
    ((1, 0), (0.2, 0.4), "1 setup violations"),
])
def test_timing_counts_against_slack_signs(tmp_path, counts, worst, message):
    final = {"finish__timing__drv__setup_violation_count": counts[0], "finish__timing__drv__hold_violation_count": counts[1],
             "finish__timing__setup__ws": worst[0], "finish__timing__hold__ws": worst[1]}
    with pytest.raises(FlowError, match=message):
        timing_violations(final, tmp_path / "6_report.json")


def test_timing_counts_add_up():
    final = {"finish__timing__drv__setup_violation_count": 2, "finish__timing__drv__hold_violation_count": 3,
             "finish__timing__setup__ws": -0.3, "finish__timing__hold__ws": -0.1}
    assert timing_violations(final, "6_report.json") == {"setup": 2, "hold": 3}


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


BASE = "sky130hd/visnel_seq/base"


@pytest.mark.parametrize("damage", [
    lambda work: (work / "reports" / BASE / "6_corner_slack.rpt").unlink(),
    lambda work: (work / "reports" / BASE / "5_route_drc.rpt").unlink(),
    lambda work: edit(work / "results" / BASE / "6_1_fill.sdc", "-late 1.0500", "-late 1.0000"),
    lambda work: edit(work / "results" / BASE / "6_1_fill.sdc", "-early 0.9500", "-cell_delay -early 0.9500"),
    lambda work: shutil.copy(FIXTURES / "seqflow_check_setup.rpt", work / "reports" / BASE / "6_check_setup.rpt"),
    lambda work: edit(work / "logs" / BASE / "6_report.json", '"finish__timing__hold__ws": 0.4', '"finish__timing__hold__ws": 0.5'),
    lambda work: edit(work / "logs" / BASE / "6_report.json", '"finish__timing__drv__max_cap": 0,', ""),
    lambda work: edit(work / "logs" / BASE / "6_report.json", '"finish__timing__drv__hold_violation_count": 0', '"x": 0'),
    lambda work: edit(work / "logs" / BASE / "5_2_route.json", '"detailedroute__route__drc_errors": 6', '"detailedroute__route__drc_errors": 5'),
    lambda work: (work / "logs" / BASE / "6_report.log").write_text("read_db 6_1_fill.odb\n"),
], ids=["no slack report", "no routing report", "late derate 1.0", "early derate on cells only",
        "unconstrained endpoint", "slack against metrics", "missing metric", "missing hold count", "router count",
        "no SDC read"])
def test_damaged_run_fails(work, damage):
    damage(work)
    with pytest.raises(FlowError):
        figures(work)


def test_metrics_not_json_fails(work):
    (work / "logs" / BASE / "6_report.json").write_text(json.dumps([1, 2])[:-1])
    with pytest.raises(FlowError):
        figures(work)
