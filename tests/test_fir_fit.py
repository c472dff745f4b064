import contextlib
import io
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import fir_fit  # noqa: E402

DESIGN = ROOT / "design" / "loop.toml"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="module")
def design():
    return fir_fit.load(DESIGN)


@pytest.fixture(scope="module")
def result(design):
    return fir_fit.report(design)


@pytest.fixture(scope="module")
def printed(result):
    # the command's own printing, fed the report that the result fixture has already made
    real_report, output = fir_fit.report, io.StringIO()
    fir_fit.report = lambda design: result
    try:
        with contextlib.redirect_stdout(output):
            assert not fir_fit.main([str(DESIGN)])
    finally:
        fir_fit.report = real_report
    return output.getvalue()


def value(text, name):
    match = re.search(rf"(?m)^{re.escape(name)} = (\S+)", text)
    assert match, f"no line '{name} = ...' in the output"
    return float(match[1])


# pulse responses

def test_pulse_responses_known_values():
    assert fir_fit.ramp(1.0, 0.5, 1.5) == pytest.approx(0.5)
    assert fir_fit.ramp(3.0, 0.5, 1.5) == pytest.approx(1.0)
    assert fir_fit.parabola(1.0, 0.5, 1.5) == pytest.approx(0.125)
    assert fir_fit.parabola(3.0, 0.5, 1.5) == pytest.approx(2.0)


def test_nrz_response_closed_form():
    response = fir_fit.nrz_response(0.75, 0.175, 0.5, 8)
    assert response[0] == 0
    assert response[1] == pytest.approx(0.5 * 0.75 + 0.125 * 0.175)
    for n in range(2, 8):
        assert response[n] == pytest.approx(0.75 + 0.175 * (n - 1))


# fit

def test_one_tap_returns_nrz_design():
    k1p, k2p, compensation, taps, residual = fir_fit.fit(0.75, 0.175, 1, 0.5)
    assert taps == [1.0]
    assert k1p == pytest.approx(0.75, abs=1e-12)
    assert k2p == pytest.approx(0.175, abs=1e-12)
    assert compensation == pytest.approx([0.0], abs=1e-12)
    assert residual < 1e-12


def test_four_taps_match_nrz_response():
    k1p, k2p, compensation, taps, residual = fir_fit.fit(0.75, 0.175, 4, 0.5)
    fir = fir_fit.impulse_response(k1p, k2p, taps, compensation, 0.5, 64)
    nrz = fir_fit.nrz_response(0.75, 0.175, 0.5, 64)
    assert np.max(np.abs(fir - nrz)) < 1e-9
    assert k2p == pytest.approx(0.175, abs=1e-12)
    assert k1p == pytest.approx(0.75 + 1.5 * 0.175, abs=1e-12)
    assert compensation == pytest.approx([0.2648, 0.4961, 0.3305, 0.1211], abs=1e-3)


def test_uncompensated_fir_differs():
    k1p, k2p, compensation, taps, _ = fir_fit.fit(0.75, 0.175, 4, 0.5)
    bare = fir_fit.impulse_response(k1p, k2p, taps, [0, 0, 0, 0], 0.5, 64)
    nrz = fir_fit.nrz_response(0.75, 0.175, 0.5, 64)
    assert np.max(np.abs(bare - nrz)) > 0.1


# component values, recomputed from the printed figures

def test_ratio_from_printed_components(printed):
    period = 1 / 512e3
    gm2 = value(printed, "gm2") * 1e-6
    c2 = value(printed, "c2") * 1e-12
    ra = value(printed, "ra") * 1e6
    rb = value(printed, "rb") * 1e6
    ratio = (gm2 + 1 / (2 * (ra + rb))) * period / c2 * ra / rb
    assert ratio == pytest.approx(value(printed, "fir k2") / value(printed, "fir k1"), rel=2e-3)


def test_leak_pole_below_plan_limit(design):
    summer, c2 = design["summer"], design["second_integrator"]["c2_f"]
    assert c2 * (summer["ra_ohm"] + summer["rb_ohm"]) >= 265e-6


def test_full_scale_current(printed):
    i_fs = value(printed, "i_fs") * 1e-6
    gm_in = value(printed, "gm_in") * 1e-6
    assert 2 * i_fs == pytest.approx(gm_in * 0.1, rel=1e-3)
    assert value(printed, "main unit") == pytest.approx(value(printed, "i_fs") / 4, rel=1e-3)


def test_compensation_currents_round_trip(printed):
    period, c1 = 1 / 512e3, value(printed, "c1") * 1e-12
    ra, rb = value(printed, "ra") * 1e6, value(printed, "rb") * 1e6
    a1 = 2 * value(printed, "i_fs") * 1e-6 * period / c1
    source = ra * rb / (ra + rb)
    for i in range(4):
        expected = a1 * rb / (ra + rb) / value(printed, "fir k1") * value(printed, f"fir c{i}") / (2 * source)
        assert value(printed, f"comp tap {i}") * 1e-9 == pytest.approx(expected, rel=2e-3)


def test_array_ratio_within_half_percent(printed):
    match = re.search(r"(?m)^main full scale over iref = (\S+) \(array (\S+),", printed)
    assert match
    assert float(match[2]) == pytest.approx(float(match[1]), rel=5e-3)


def test_built_taps_known_unit(result):
    parts = result["parts"]
    exact = fir_fit.replace(parts, comp_a=[3e-9, 6e-9, 4e-9, 1e-9])
    built, unit = fir_fit.built_taps(exact, [3, 6, 4, 1])
    assert unit == pytest.approx(1e-9, rel=1e-12)
    assert built.comp_a == pytest.approx([3e-9, 6e-9, 4e-9, 1e-9], rel=1e-12)


def test_built_taps_need_one_count_a_tap(result):
    with pytest.raises(fir_fit.DesignError, match="unit_counts"):
        fir_fit.built_taps(result["parts"], [4, 8, 5])


# R and C scaled apart

@pytest.mark.parametrize("r, c", [(1.2, 0.8), (0.8, 1.2), (0.833, 0.884), (1.169, 1.122)])
def test_scaled_steps_go_as_one_over_rc(result, r, c):
    nominal = result["parts"]
    scaled = nominal.scaled(r, c)
    assert fir_fit.dac_step(scaled, 0.5) == pytest.approx(fir_fit.dac_step(nominal, 0.5) / (r * c), rel=1e-9)
    assert scaled.g2 == pytest.approx(nominal.g2 / (r * c), rel=1e-12)
    leak = lambda parts: 1 / ((parts.ra_ohm + parts.rb_ohm) * parts.c2_f)
    assert leak(scaled) == pytest.approx(leak(nominal) / (r * c), rel=1e-12)


def test_compensation_voltage_does_not_scale(result):
    nominal = result["parts"]
    scaled = nominal.scaled(1.2, 0.8)
    for before, after in zip(nominal.comp_a, scaled.comp_a):
        assert after * scaled.y_source_ohm == pytest.approx(before * nominal.y_source_ohm, rel=1e-12)


def test_cases_take_the_kit_values(result):
    found = {case["name"]: case["r"] * case["c"] for case in result["cases"]}
    assert found["tt"] == pytest.approx(1.0)
    assert found["lowest_rc"] == pytest.approx(0.737, abs=1e-3)
    assert found["highest_rc"] == pytest.approx(1.312, abs=1e-3)


# loop behaviour over R x C

def test_ntf_peak_within_limit(result, design):
    assert result["ntf_peak"] <= design["loop"]["ntf_peak_max"]
    assert result["ntf_peak"] > 1.5


CASE_NAMES = ["tt", "fast_hot", "lowest_rc", "slow_cold", "highest_rc"]


def case(result, name):
    return next(row for row in result["cases"] if row["name"] == name)


@pytest.mark.parametrize("name", CASE_NAMES)
def test_integrator_swing(result, design, name):
    limit = design["checks"]["swing_max_v"]
    row = case(result, name)
    for peaks in (row, row["positive"], row["negative"]):
        assert peaks["x1"] <= limit and peaks["x2"] <= limit


@pytest.mark.parametrize("name", CASE_NAMES)
def test_dc_means(result, name):
    row = case(result, name)
    assert row["positive"]["mean"] == pytest.approx(0.5, abs=0.01)
    assert row["negative"]["mean"] == pytest.approx(-0.5, abs=0.01)


def test_sqnr_nominal(result):
    assert case(result, "tt")["sqnr"] > 85


@pytest.mark.parametrize("name", CASE_NAMES)
def test_sqnr_every_case(result, name):
    assert case(result, name)["sqnr"] > 82


# sqnr measurement

def test_sqnr_of_known_signal():
    rng = np.random.default_rng(7)
    samples, clock, cycles = 65536, 512e3, 33
    tone = 0.5 * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)
    noise = rng.normal(0, 1e-3, samples)
    in_band_share = (1000 - 10) / (clock / 2)
    expected = 10 * math.log10(0.125 / (1e-6 * in_band_share))
    measured = fir_fit.sqnr(tone + noise, cycles, clock, [10, 1000])
    assert measured == pytest.approx(expected, abs=1.5)
    assert fir_fit.sqnr(tone + 2 * noise, cycles, clock, [10, 1000]) == pytest.approx(measured - 6.02, abs=0.01)
    assert fir_fit.sqnr(2 * tone + noise, cycles, clock, [10, 1000]) == pytest.approx(measured + 6.02, abs=0.01)
    assert fir_fit.sqnr([tone + noise, tone + noise], cycles, clock, [10, 1000]) == pytest.approx(measured, abs=1e-9)


# bad inputs

def test_missing_file_fails():
    with pytest.raises(fir_fit.DesignError, match="no such design file"):
        fir_fit.load(CASES / "absent.toml")


def test_garbled_file_fails():
    with pytest.raises(fir_fit.DesignError, match="not valid TOML"):
        fir_fit.load(CASES / "loop_garbled.toml")


def test_missing_key_fails():
    with pytest.raises(fir_fit.DesignError, match=r"\[front_end\] c1_f is missing"):
        fir_fit.load(CASES / "loop_no_c1.toml")


def test_missing_cases_fail():
    with pytest.raises(fir_fit.DesignError, match=r"no \[\[case\]\]"):
        fir_fit.load(CASES / "loop_no_cases.toml")


def test_text_value_fails():
    with pytest.raises(fir_fit.DesignError, match="k1 must be a finite number"):
        fir_fit.load(CASES / "loop_text_k1.toml")


def test_command_reports_bad_input():
    run = subprocess.run([sys.executable, str(ROOT / "design" / "fir_fit.py"), str(CASES / "loop_garbled.toml")], capture_output=True, text=True)
    assert run.returncode == 2
    assert "not valid TOML" in run.stderr
    assert run.stdout == ""
