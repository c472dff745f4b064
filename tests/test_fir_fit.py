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
def printed():
    run = subprocess.run([sys.executable, str(ROOT / "design" / "fir_fit.py"), str(DESIGN)], capture_output=True, text=True, check=True)
    return run.stdout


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
    a1 = 2 * value(printed, "i_fs") * 1e-6 * period / c1
    source = 0.75e6
    for i in range(4):
        expected = a1 * 0.5 / value(printed, "fir k1") * value(printed, f"fir c{i}") / (2 * source)
        assert value(printed, f"comp tap {i}") * 1e-9 == pytest.approx(expected, rel=2e-3)


# loop behaviour over R x C

def test_ntf_peak_within_limit(result, design):
    assert result["ntf_peak"] <= design["loop"]["ntf_peak_max"]
    assert result["ntf_peak"] > 1.5


SWING_MISS = pytest.mark.xfail(reason="listed miss: at R x C of 0.78 the behavioural loop swings x1 to about 0.9 V a side", strict=True)


@pytest.mark.parametrize("spread", [pytest.param(0.78, marks=SWING_MISS), 1.0, 1.23])
def test_integrator_swing(result, design, spread):
    limit = design["checks"]["swing_max_v"]
    found = {round(s, 2): (x1, x2) for s, _, x1, x2 in result["spreads"]}
    x1, x2 = found[spread]
    assert x1 <= limit and x2 <= limit


def test_sqnr_nominal(result):
    nominal = [sqnr for spread, sqnr, _, _ in result["spreads"] if spread == 1.0][0]
    assert nominal > 85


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


def test_text_value_fails():
    with pytest.raises(fir_fit.DesignError, match="k1 must be a finite number"):
        fir_fit.load(CASES / "loop_text_k1.toml")


def test_command_reports_bad_input():
    run = subprocess.run([sys.executable, str(ROOT / "design" / "fir_fit.py"), str(CASES / "loop_garbled.toml")], capture_output=True, text=True)
    assert run.returncode == 2
    assert "not valid TOML" in run.stderr
    assert run.stdout == ""
