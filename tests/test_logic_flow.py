import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_bench", "benches/logic.py")
flow = load("run_flow", "flow/run_flow.py")

RUN = "checked_cycles = 2000\nfailures = 3\nreset_unknowns = 1\nrun complete\n"


# logic bench

def test_testbench_log_gives_its_counts():
    assert logic.parse_run(RUN, "rtl") == {"checked_cycles": 2000, "failures": 3, "reset_unknowns": 1}


@pytest.mark.parametrize("text", [
    RUN.replace("run complete\n", ""),
    RUN.replace("failures = 3\n", ""),
    RUN.replace("failures = 3", "failures = x"),
    RUN + "failures = 0\n",
])
def test_broken_testbench_log_fails(text):
    with pytest.raises(SystemExit):
        logic.parse_run(text, "rtl")


def test_runs_combine_to_fewest_cycles_and_all_misses():
    short = {"checked_cycles": 1500, "failures": 0, "reset_unknowns": 2}
    long = {"checked_cycles": 2000, "failures": 4, "reset_unknowns": 0}
    for runs in ([short, long], [long, short]):
        assert logic.combine(runs) == {"checked_cycles": 1500, "failures": 4, "reset_unknowns": 2}


def test_no_run_fails():
    with pytest.raises(SystemExit):
        logic.combine([])


# flow

STA = "worst slack max 868.147\nworst slack min 0.246\nunrouted nets 0\n"


def test_sta_log_gives_both_slacks():
    assert flow.parse_slacks(STA, "fast") == (pytest.approx(868.147), pytest.approx(0.246))
    assert flow.parse_unrouted(STA, "fast") == 0


@pytest.mark.parametrize("text", [
    STA.replace("worst slack min 0.246\n", ""),
    STA.replace("0.246", "INF"),
    STA.replace("0.246", "n/a"),
    STA + "worst slack max 1.0\n",
])
def test_broken_sta_log_fails(text):
    with pytest.raises(SystemExit):
        flow.parse_slacks(text, "fast")


def test_worst_of_the_corners_in_both_orders():
    slow, fast = (868.1, 0.8, 0), (869.6, -0.2, 2)
    for timings in ([slow, fast], [fast, slow]):
        assert flow.worst(timings) == (868.1, -0.2, 2)


def test_route_log_gives_the_last_count():
    text = "[INFO DRT-0199]   Number of violations = 12.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.parse_route_violations(text) == 0
    with pytest.raises(SystemExit):
        flow.parse_route_violations("detailed routing done\n")
