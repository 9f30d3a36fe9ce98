# ------------------------------------------------------------------------------
# test_flow_bench.py  Report parsing of the flow bench
# ------------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

STA_LOG = """check_setup output
BUCINA setup_slack_ns 2.6975
BUCINA hold_slack_ns 0.1119
BUCINA cells 299
BUCINA cell_area_um2 4817.2
BUCINA die_area_um2 9758.5
"""


def test_router_report_counts_violations():
    assert flow.parse_router_report((CASES / "route_drc.rpt").read_text()) == 2


def test_empty_router_report_holds_none():
    assert flow.parse_router_report("") == 0


def test_router_report_with_unknown_line_raises():
    with pytest.raises(flow.BenchError):
        flow.parse_router_report("something else\n")


def test_router_log_takes_last_count():
    log = "[INFO DRT-0199]   Number of violations = 66.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.parse_router_log(log) == 0


def test_router_log_without_count_raises():
    with pytest.raises(flow.BenchError):
        flow.parse_router_log("no count here\n")


def test_sta_figures():
    found = flow.parse_sta(STA_LOG)
    assert found["setup_slack_ns"] == pytest.approx(2.6975)
    assert found["cells"] == 299


def test_sta_missing_figure_raises():
    with pytest.raises(flow.BenchError):
        flow.parse_sta(STA_LOG.replace("BUCINA hold_slack_ns 0.1119\n", ""))


def test_sta_untimed_raises():
    with pytest.raises(flow.BenchError):
        flow.parse_sta(STA_LOG.replace("2.6975", "1e+30"))
