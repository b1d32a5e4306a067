import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.py"
spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

DRC_REPORT = """violation type: Short
	srcs: net:_0215_ net:_0863_
	bbox = (27.3000, 121.1350) - (27.4400, 121.6200) on Layer met1
violation type: Metal Spacing
	srcs: net:_0334_ net:_0367_
	bbox = (26.0600, 142.5600) - (26.1500, 143.0400) on Layer met1
"""

ROUTE_LOG = """[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO DRT-0180] Post processing.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

STA_OUTPUT = "[INFO ODB-0227] LEF file: x.lef\nworst slack max 690.9095\nworst slack min 0.8460\n"


def route_metrics(drc=2, nets=0):
    return {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": nets}


# routing
def test_drc_report_count():
    assert flow.drc_report_count(DRC_REPORT) == 2
    assert flow.drc_report_count("") == 0


def test_antenna_takes_last_check():
    assert flow.antenna_counts(ROUTE_LOG) == (0, 0)
    reversed_log = ROUTE_LOG.replace("Found 3 net", "Found 9 net").replace("Found 0 net", "Found 3 net")
    assert flow.antenna_counts(reversed_log.replace("Found 0 pin", "Found 5 pin")) == (3, 5)


def test_antenna_missing_raises():
    with pytest.raises(flow.FlowError):
        flow.antenna_counts("[INFO DRT-0180] Post processing.\n")
    with pytest.raises(flow.FlowError):
        flow.antenna_counts("[INFO ANT-0002] Found 0 net violations.\n")


def test_route_violations_known():
    assert flow.route_violations(route_metrics(), DRC_REPORT, ROUTE_LOG) == (2, 0, 0)


def test_route_report_disagreement_raises():
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_metrics(drc=0), DRC_REPORT, ROUTE_LOG)
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_metrics(nets=3), DRC_REPORT, ROUTE_LOG)


@pytest.mark.parametrize("value", [None, "0", True, 1.5, -1, float("nan")])
def test_garbled_drc_metric_raises(value):
    with pytest.raises(flow.FlowError):
        flow.route_violations(route_metrics(drc=value), "", ROUTE_LOG)


def test_missing_drc_metric_raises():
    with pytest.raises(flow.FlowError):
        flow.route_violations({"detailedroute__antenna__violating__nets": 0}, "", ROUTE_LOG)


def test_metrics_file(tmp_path):
    good = tmp_path / "good.json"
    good.write_text('{"finish__design__core__area": 27101}')
    assert flow.number(flow.read_metrics(good), "finish__design__core__area") == 27101
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"finish__design__core__area": 27')
    with pytest.raises(flow.FlowError):
        flow.read_metrics(garbled)
    with pytest.raises(flow.FlowError):
        flow.read_metrics(tmp_path / "missing.json")


# slack
def test_worst_slacks_known():
    assert flow.worst_slacks(STA_OUTPUT) == (pytest.approx(690.9095), pytest.approx(0.846))


def test_negative_slack_keeps_sign():
    assert flow.worst_slacks("worst slack max -1.2500\nworst slack min -0.0310\n") == (-1.25, -0.031)


@pytest.mark.parametrize("text", [
    "worst slack max 690.9095\n",
    "worst slack min 0.8460\n",
    "worst slack max 690.9095\nworst slack min 0.84.60\n",
    "worst slack max INF\nworst slack min 0.8460\n",
    "worst slack max 690.9095\nworst slack min 0.8460\nworst slack min 0.5000\n",
    "",
])
def test_garbled_slack_raises(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_worst_corner_both_orders():
    assert flow.worst_corner({"slow": -0.2, "fast": 0.3}) == ("slow", -0.2)
    assert flow.worst_corner({"fast": 0.3, "slow": -0.2}) == ("slow", -0.2)
    assert flow.worst_corner({"slow": 0.85, "fast": 0.18}) == ("fast", 0.18)
    assert flow.worst_corner({"fast": 0.18, "slow": 0.85}) == ("fast", 0.18)


def test_no_corner_raises():
    with pytest.raises(flow.FlowError):
        flow.worst_corner({})


def test_unset_flow_home_fails():
    environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment,
                            timeout=60)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert "violations =" not in result.stdout
