import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow/run_flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

STA = """worst slack max 868.147
worst slack min 0.806
unrouted nets 0
arrival max bs 2.280
arrival min bs 0.780
arrival max strobe 2.056
arrival min strobe 0.740
"""
POWER = "total power 2.9366e-05 W\ncell area 8518.2 um2\n"


# arrivals of bs and strobe

def test_sta_log_gives_each_ports_arrivals():
    assert flow.parse_arrival(STA, "bs", "slow") == (pytest.approx(2.28), pytest.approx(0.78))
    assert flow.parse_arrival(STA, "strobe", "slow") == (pytest.approx(2.056), pytest.approx(0.74))


@pytest.mark.parametrize("text", [
    STA.replace("arrival min bs 0.780\n", ""),
    STA.replace("arrival max bs 2.280", "arrival max bs n/a"),
    STA.replace("arrival max bs 2.280", "arrival max bs INF"),
    STA + "arrival max bs 1.0\n",
    STA.replace("arrival min bs 0.780", "arrival min bs -0.780"),
    STA.replace("2.280", "0.500"),
    STA.replace("2.280", "977.0"),
])
def test_broken_or_impossible_arrival_fails(text):
    with pytest.raises(SystemExit):
        flow.parse_arrival(text, "bs", "slow")


def test_arrivals_bound_over_the_corners_in_both_orders():
    slow, fast = (2.28, 0.95), (1.02, 0.78)
    for arrivals in ([slow, fast], [fast, slow]):
        assert flow.bounds(arrivals) == (2.28, 0.78)
    early, late = (2.0, 0.5), (3.0, 0.9)
    for arrivals in ([early, late], [late, early]):
        assert flow.bounds(arrivals) == (3.0, 0.5)
    with pytest.raises(SystemExit):
        flow.bounds([])


def test_decimator_takes_latest_as_max_and_earliest_as_min():
    assert flow.input_delays((2.28, 0.78), (2.056, 0.74)) == {
        "BS_DELAY_MAX_NS": 2.28, "BS_DELAY_MIN_NS": 0.78,
        "STROBE_DELAY_MAX_NS": 2.056, "STROBE_DELAY_MIN_NS": 0.74}


# power and area

def test_power_log_gives_microwatts_and_area():
    assert flow.parse_power(POWER, "typical") == pytest.approx(29.366)
    assert flow.parse_area(POWER, "typical") == pytest.approx(8518.2)


@pytest.mark.parametrize("text", [
    "cell area 8518.2 um2\n",
    POWER.replace("2.9366e-05", "-nan"),
    POWER.replace(" W\n", " mW\n"),
    POWER + "total power 1e-06 W\n",
])
def test_broken_power_line_fails(text):
    with pytest.raises(SystemExit):
        flow.parse_power(text, "typical")


@pytest.mark.parametrize("text", [
    "total power 2.9366e-05 W\n",
    POWER.replace("8518.2", "x"),
    POWER + "cell area 1.0 um2\n",
])
def test_broken_area_line_fails(text):
    with pytest.raises(SystemExit):
        flow.parse_area(text, "typical")


# printed figures

def test_each_design_prints_its_figures_once_under_its_name():
    lines = flow.figure_lines("decimator", 481.6224, 0.2851, 0, 8518.24, 29.3664)
    assert lines == ["design decimator", "setup_slack_ns = 481.622", "hold_slack_ns = 0.285", "violations = 0",
                     "cell_area_um2 = 8518.2", "power_uw = 29.366"]
