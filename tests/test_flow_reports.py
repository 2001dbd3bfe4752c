# ----------------------------------------------------------------------------
# test_flow_reports.py : tests of the routed figures of the flow
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "flow", "run.sh")
CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")
GOOD_SLACK = "good/6_corner_slack.rpt"
GOOD_ROUTE = "good/5_2_route.json"


def run(folder):
    # Without the option, run.sh starts the whole flow and empties build/flow.
    with open(SCRIPT) as script:
        if "--parse-only" not in script.read():
            pytest.fail("flow/run.sh has no --parse-only option")
    return subprocess.run(["bash", SCRIPT, "--parse-only", str(folder)],
                          capture_output=True, text=True, timeout=60)


def parse(folder, slack=GOOD_SLACK, route=GOOD_ROUTE):
    for case, name in ((slack, "6_corner_slack.rpt"), (route, "5_2_route.json")):
        if case is not None:
            shutil.copy(os.path.join(CASES, case), os.path.join(folder, name))
    return run(folder)


def figures(result):
    assert result.returncode == 0, result.stderr
    pairs = [line.split(" = ") for line in result.stdout.splitlines()]
    return {name: value for name, value in pairs}


def assert_fails(result, words):
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert words in result.stderr


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_each_corner_and_check(tmp_path):
    # four distinct slacks in another order than printed, one negative
    assert figures(parse(tmp_path)) == {
        "setup_slack_slow_ns": "147.4328",
        "hold_slack_slow_ns":  "0.4073",
        "setup_slack_fast_ns": "149.0568",
        "hold_slack_fast_ns":  "-0.0213",
        "route_violations":    "3",
    }


def test_printed_order(tmp_path):
    names = [line.split(" = ")[0] for line in parse(tmp_path).stdout.splitlines()]
    assert names == ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                     "hold_slack_fast_ns", "route_violations"]


def test_clean_route(tmp_path):
    (tmp_path / "5_2_route.json").write_text(
        '{"detailedroute__route__drc_errors__iter:0": 43, "detailedroute__route__drc_errors": 0,'
        ' "detailedroute__antenna__violating__nets": 0, "detailedroute__antenna__violating__pins": 2}')
    assert figures(parse(tmp_path, route=None))["route_violations"] == "0"


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

def test_missing_slack_report(tmp_path):
    assert_fails(parse(tmp_path, slack=None), "no corner slack report")


def test_empty_slack_report(tmp_path):
    (tmp_path / "6_corner_slack.rpt").write_text("")
    assert_fails(parse(tmp_path, slack=None), "no corner slack report")


def test_truncated_slack_report(tmp_path):
    assert_fails(parse(tmp_path, slack="slack_truncated.rpt"), "fast hold slack unreadable")


def test_duplicate_corner_line(tmp_path):
    assert_fails(parse(tmp_path, slack="slack_duplicate.rpt"), "no single slow setup line")


def test_missing_corner(tmp_path):
    assert_fails(parse(tmp_path, slack="slack_one_corner.rpt"), "no single fast setup line")


def test_unconstrained_slack(tmp_path):
    assert_fails(parse(tmp_path, slack="slack_unconstrained.rpt"), "slow setup slack out of range")


def test_missing_route_metrics(tmp_path):
    assert_fails(parse(tmp_path, route=None), "no route metrics")


def test_truncated_route_metrics(tmp_path):
    assert_fails(parse(tmp_path, route="route_truncated.json"), "JSONDecodeError")


def test_route_metrics_without_antenna(tmp_path):
    assert_fails(parse(tmp_path, route="route_no_antenna.json"),
                 "lack detailedroute__antenna__violating__nets")


def test_negative_route_count(tmp_path):
    assert_fails(parse(tmp_path, route="route_negative.json"),
                 "lack detailedroute__route__drc_errors")


def test_folder_must_exist(tmp_path):
    assert_fails(run(tmp_path / "absent"), "--parse-only needs one folder of reports")
