"""The flow bench's parser (benches/flow.py) on made-up ORFS metrics."""
import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def metrics():
    return json.loads((CASES / "flow_6_report.json").read_text())


def write(tmp_path, data, name="6_report.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def swapped(data):
    """The same metrics with the slow and fast corners' values exchanged."""
    out = dict(data)
    for kind in ("setup", "hold"):
        slow, fast = f"finish__timing__{kind}__ws__corner:slow", f"finish__timing__{kind}__ws__corner:fast"
        out[slow], out[fast] = data[fast], data[slow]
    return out


def test_worst_of_both_corners():
    figures = flow.parse(CASES / "flow_6_report.json", CASES / "flow_5_2_route.json")
    assert figures["setup_slack_ns"] == pytest.approx(9990.5)  # slow is worse for setup
    assert figures["hold_slack_ns"] == pytest.approx(0.0812)  # fast is worse for hold
    assert figures["route_violations"] == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_in_either_order(tmp_path, reverse):
    data = swapped(metrics())
    if reverse:
        data = dict(reversed(list(data.items())))
    figures = flow.parse(write(tmp_path, data), CASES / "flow_5_2_route.json")
    assert figures["setup_slack_ns"] == pytest.approx(9990.5)
    assert figures["hold_slack_ns"] == pytest.approx(0.0812)
    assert figures["setup_by_corner"] == {"slow": pytest.approx(9996.25), "fast": pytest.approx(9990.5)}


def test_negative_slack_passes_through(tmp_path):
    data = metrics()
    data["finish__timing__hold__ws__corner:slow"] = -0.02
    data["finish__timing__hold__ws"] = -0.02
    assert flow.parse(write(tmp_path, data), CASES / "flow_5_2_route.json")["hold_slack_ns"] == pytest.approx(-0.02)


@pytest.mark.parametrize("key", [
    "finish__timing__setup__ws__corner:slow",
    "finish__timing__setup__ws__corner:fast",
    "finish__timing__hold__ws__corner:slow",
    "finish__timing__hold__ws__corner:fast",
    "finish__timing__setup__ws",
    "finish__timing__hold__ws",
])
def test_missing_key_fails(tmp_path, key):
    data = metrics()
    del data[key]
    with pytest.raises(flow.FlowReportError, match=key):
        flow.parse(write(tmp_path, data), CASES / "flow_5_2_route.json")


def test_missing_route_count_fails(tmp_path):
    route = json.loads((CASES / "flow_5_2_route.json").read_text())
    del route["detailedroute__route__drc_errors"]
    with pytest.raises(flow.FlowReportError, match="drc_errors"):
        flow.parse(CASES / "flow_6_report.json", write(tmp_path, route, "5_2_route.json"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(flow.FlowReportError, match="missing"):
        flow.parse(tmp_path / "6_report.json", CASES / "flow_5_2_route.json")


def test_non_number_fails(tmp_path):
    data = metrics()
    data["finish__timing__hold__ws__corner:fast"] = "N/A"
    with pytest.raises(flow.FlowReportError, match="not a finite number"):
        flow.parse(write(tmp_path, data), CASES / "flow_5_2_route.json")


def test_overall_below_both_corners_fails(tmp_path):
    data = metrics()
    data["finish__timing__setup__ws"] = 100.0
    with pytest.raises(flow.FlowReportError, match="below both corners"):
        flow.parse(write(tmp_path, data), CASES / "flow_5_2_route.json")


def test_bench_exits_non_zero_on_missing_report(tmp_path, capsys):
    assert flow.main(["--reuse", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out
