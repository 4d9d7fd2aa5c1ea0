# ============================================================================
# test_flow_figures.py    Tests of the sinc3 flow's figure readers
# ============================================================================
import importlib.util
import json

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

VIOLATION = """  violation type: Short
    srcs: net:_0412_ net:_0413_
    bbox = ( 40.25, 61.2 ) - ( 40.39, 61.34 ) on Layer met1
"""


def write_route(folder, entries, metric):
    (folder / "5_route_drc.rpt").write_text(VIOLATION * entries)
    (folder / "5_2_route.json").write_text(
        json.dumps({"detailedroute__route__drc_errors": metric}))


# ----------------------------------------------------------------------------
# Slack file
# ----------------------------------------------------------------------------
def test_slacks_read(tmp_path):
    (tmp_path / "figures.txt").write_text(
        "slack_slow_ns = 0.7006\nslack_fast_ns = -0.0123\n")
    assert flow_run.read_slacks(tmp_path) == {"slack_slow_ns": 0.7006,
                                              "slack_fast_ns": -0.0123}


def test_slacks_missing_file(tmp_path):
    with pytest.raises(flow_run.FlowError, match="not written"):
        flow_run.read_slacks(tmp_path)


def test_slacks_garbled(tmp_path):
    (tmp_path / "figures.txt").write_text(
        "slack_slow_ns = 0.7006\nslack_fast_ns = inf\n")
    with pytest.raises(flow_run.FlowError, match="unreadable"):
        flow_run.read_slacks(tmp_path)


def test_slacks_one_corner_missing(tmp_path):
    (tmp_path / "figures.txt").write_text("slack_slow_ns = 0.7006\n")
    with pytest.raises(flow_run.FlowError, match="slack_fast_ns"):
        flow_run.read_slacks(tmp_path)


# ----------------------------------------------------------------------------
# Route violations
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("entries", [0, 3])
def test_violations_counted(tmp_path, entries):
    write_route(tmp_path, entries, entries)
    assert flow_run.read_route_violations(tmp_path, tmp_path) == entries


def test_violations_missing_report(tmp_path):
    write_route(tmp_path, 0, 0)
    (tmp_path / "5_route_drc.rpt").unlink()
    with pytest.raises(flow_run.FlowError, match="5_route_drc.rpt"):
        flow_run.read_route_violations(tmp_path, tmp_path)


def test_violations_missing_metric(tmp_path):
    write_route(tmp_path, 0, 0)
    (tmp_path / "5_2_route.json").write_text("{}")
    with pytest.raises(flow_run.FlowError, match="drc_errors"):
        flow_run.read_route_violations(tmp_path, tmp_path)


@pytest.mark.parametrize("entries, metric", [(0, 2), (2, 0)])
def test_violations_disagree(tmp_path, entries, metric):
    write_route(tmp_path, entries, metric)
    with pytest.raises(flow_run.FlowError, match="counted"):
        flow_run.read_route_violations(tmp_path, tmp_path)
