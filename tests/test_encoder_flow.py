"""Encoder flow report reader"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from encoder_flow_report import ReportError, route_violations, sta_slacks  # noqa: E402

CASES = ROOT / "tests" / "cases"
STA = CASES / "encoder_flow_sta.rpt"
ROUTE = CASES / "encoder_flow_route.json"
DRC = CASES / "encoder_flow_drc.rpt"
READER = ROOT / "scripts" / "encoder_flow_report.py"

SLOW = {"setup": 0.3697, "hold": 0.6384}
FAST = {"setup": 0.5363, "hold": -0.0312}


def sections(text):
    """The case's corner sections, each with its own lines."""
    parts = re.split(r"(?m)^(?=Corner: )", text)
    return [part for part in parts if part]


def run_reader(tmp_path, sta_text, route=ROUTE, drc=DRC):
    report = tmp_path / "sta.rpt"
    report.write_text(sta_text)
    return subprocess.run([sys.executable, str(READER), "--route-metrics", str(route),
                           "--drc", str(drc), "--sta", str(report)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_each_corner_gives_its_own_worst(order):
    print(f"reading both corners, {order}")
    slow, fast = sections(STA.read_text())
    text = slow + fast if order == "slow first" else fast + slow
    slacks = sta_slacks(text)
    assert slacks["slow"] == pytest.approx(SLOW)
    assert slacks["fast"] == pytest.approx(FAST)


def test_route_violations_agree_with_the_drc_report():
    print("reading the route metrics and the DRC report")
    assert route_violations(ROUTE.read_text(), DRC.read_text()) == 2
    assert route_violations('{"detailedroute__route__drc_errors": 0}', "") == 0


@pytest.mark.parametrize("metrics, drc", [
    ('{"detailedroute__route__drc_errors": 2}', ""),
    ('{"detailedroute__route__wirelength": 3791}', ""),
    ('{"detailedroute__route__drc_errors": "none"}', ""),
    ('{"detailedroute__route__drc_errors": 0', ""),
])
def test_route_metrics_that_do_not_add_up_fail(metrics, drc):
    print(f"reading route metrics {metrics}")
    with pytest.raises(ReportError):
        route_violations(metrics, drc)


def garble(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("change", [
    "missing corner", "repeated corner", "truncated", "unreadable slack", "no hold path",
    "worst line disagrees", "unannotated net",
])
def test_garbled_timing_report_fails(change):
    print(f"reading a timing report with a {change}")
    text = STA.read_text()
    slow, fast = sections(text)
    if change == "missing corner":
        text = slow
    elif change == "repeated corner":
        text = slow + slow + fast
    elif change == "truncated":
        text = text[: text.rindex("worst slack max")]
    elif change == "unreadable slack":
        text = garble(text, "0.3697   slack", "nan   slack")
    elif change == "no hold path":
        paths, tail = fast.split("worst slack max")
        blocks = paths.split("Startpoint: ")
        kept = "Startpoint: ".join(block for block in blocks if "Path Type: min" not in block)
        text = slow + kept + "worst slack max" + tail
    elif change == "worst line disagrees":
        text = garble(text, "worst slack max 0.3697", "worst slack max 0.4697")
    elif change == "unannotated net":
        text = garble(text, " clkload1/Y", " _132_/Y")
    with pytest.raises(ReportError):
        sta_slacks(text)


def test_reader_prints_the_five_figures(tmp_path):
    print("running the reader on the cases")
    done = run_reader(tmp_path, STA.read_text())
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        "route_violations = 2",
        "setup_slack_slow_ns = 0.3697",
        "hold_slack_slow_ns = 0.6384",
        "setup_slack_fast_ns = 0.5363",
        "hold_slack_fast_ns = -0.0312",
    ]


@pytest.mark.parametrize("case", ["an empty timing report", "no DRC report"])
def test_reader_prints_no_figure_when_a_report_fails(tmp_path, case):
    print(f"running the reader on a case with {case}")
    if case == "an empty timing report":
        done = run_reader(tmp_path, "")
    else:
        done = run_reader(tmp_path, STA.read_text(), drc=tmp_path / "absent.rpt")
    assert done.returncode != 0
    assert " = " not in done.stdout
