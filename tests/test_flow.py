import json
import os
import re
import subprocess
import sys

import pytest

from conftest import PYTHON, ROOT
from flow_bench import corner_figures, count_route_violations, route_metric

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


# detailed route's DRC report

def test_route_violations_counted():
    assert count_route_violations(case("route_drc_four.rpt")) == 4


def test_clean_route_has_empty_report():
    assert count_route_violations("") == 0


@pytest.mark.parametrize("cut", [
    lambda text: "\n".join(text.splitlines()[1:]),
    lambda text: text.replace("violation type: Short", "type: Short"),
    lambda text: text.replace("bbox = ", "box "),
])
def test_garbled_route_report(cut):
    with pytest.raises(ValueError, match="DRC report"):
        count_route_violations(cut(case("route_drc_four.rpt")))


def test_route_metric():
    assert route_metric(json.dumps({"detailedroute__route__drc_errors": 3})) == 3


@pytest.mark.parametrize("text", [
    json.dumps({"detailedroute__route__drc_errors__iter:0": 4}),
    json.dumps({"detailedroute__route__drc_errors": "none"}),
    "{\"detailedroute__route__drc_errors\": ",
])
def test_bad_route_metric(text):
    with pytest.raises(ValueError):
        route_metric(text)


# one corner's timing session

def test_corner_figures():
    found = corner_figures(case("slack_slow.log"))
    assert found["setup"] == pytest.approx(-0.1692)
    assert found["hold"] == pytest.approx(0.3110)
    assert found["pulse"] == pytest.approx(0.2615)
    assert found["worst"] == pytest.approx(-0.1692)
    assert found["cells"] == 36
    assert found["area"] == pytest.approx(703.99)


@pytest.mark.parametrize("setup, hold, pulse, worst", [
    ("0.2000", "0.0500", "0.1000", 0.05),
    ("0.0500", "0.2000", "0.1000", 0.05),
    ("0.2000", "0.1000", "-0.0500", -0.05),
    ("0.1000", "0.2000", "0.0500", 0.05),
])
def test_worst_of_the_three(setup, hold, pulse, worst):
    text = (case("slack_slow.log")
            .replace("worst slack max -0.1692", f"worst slack max {setup}")
            .replace("worst slack min 0.3110", f"worst slack min {hold}")
            .replace("0.2305    0.4920    0.2615 (MET)", f"0.2305    0.4920    {pulse} (MET)"))
    assert corner_figures(text)["worst"] == pytest.approx(worst)


def test_worst_pulse_width_of_several_pins():
    line = "code[5]$_SDFF_PP1_/CLK (low)            0.2305    0.4920    0.2615 (MET)"
    text = case("slack_slow.log").replace(line, line.replace("0.2615", "0.3000") + "\n" + line)
    assert corner_figures(text)["pulse"] == pytest.approx(0.2615)


@pytest.mark.parametrize("old, new, words", [
    ("worst slack max -0.1692", "worst slack max INF", "no setup"),
    ("worst slack min 0.3110\n", "", "no hold"),
    ("0.2615 (MET)", "0.2615", "no pulse"),
    ("cell count 36", "cell count 0", "no cells"),
    ("cell area 703.99", "", "no area"),
    ("worst slack max -0.1692", "worst slack max -0.1692\nworst slack max 0.1", "2 setup"),
])
def test_bad_corner_session(old, new, words):
    text = case("slack_slow.log")
    assert old in text
    with pytest.raises(ValueError, match=words):
        corner_figures(text.replace(old, new))


def test_missing_flow(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(PYTHON, "flow_bench.py"), "--dir", str(tmp_path)],
                            env=dict(os.environ, FLOW_HOME=str(tmp_path / "no_flow")), capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no OpenROAD flow" in result.stderr


# the constraints themselves

def test_sdc_keeps_the_data_window():
    with open(os.path.join(ROOT, "flow", "piadac_frontend.sdc")) as stream:
        text = stream.read()
    number = r"(-?\d+(?:\.\d+)?)"

    def value(pattern):
        found = re.findall(pattern, text, re.MULTILINE)
        assert len(found) == 1, pattern
        return float(found[0])

    assert value(rf"^set clk_period {number}$") == 1.0
    assert value(rf"^set_timing_derate -early {number}$") <= 0.95
    assert value(rf"^set_timing_derate -late {number}$") >= 1.05
    # the macro's limit for a D pin is 10 fF, and D must settle 550 ps after the edge
    assert value(rf"^set_load {number} \[all_outputs\]$") >= 0.010
    assert re.search(r"^set outside \[at_mean_arrival clk\]$", text, re.MULTILINE)
    assert value(rf"^set_output_delay \{{\*\}}\$outside -max \[expr \{{\$clk_period - {number}\}}\] "
                 rf"\[all_outputs\]$") <= 0.55
    assert value(rf"^set_output_delay \{{\*\}}\$outside -min {number} \[all_outputs\]$") <= 0.0
