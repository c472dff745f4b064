import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import blocks  # noqa: E402
import modulator  # noqa: E402
from blocks import BlockError  # noqa: E402


# log and table readers

def test_figures_of_a_log():
    figures = blocks.read_figures(CASES / "blocks_summer.log", ["ra_ohm", "rb_ohm"])
    assert figures == {"ra_ohm": pytest.approx(2.997729498535e6), "rb_ohm": pytest.approx(1.499346406441e6)}


@pytest.mark.parametrize("name, message", [
    ("blocks_summer_error.log", "ngspice reported 'Error: no such vector rb_ohm'"),
    ("blocks_summer_garbled.log", "no figure ra_ohm"),
    ("no_such.log", "no such log"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(BlockError, match=message):
        blocks.read_figures(CASES / name, ["ra_ohm", "rb_ohm"])


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "twice.log"
    log.write_text("ra_ohm = 1.0e6\nra_ohm = 2.0e6\n")
    with pytest.raises(BlockError, match="printed 2 times"):
        blocks.read_figures(log, ["ra_ohm"])


def test_table_with_complex_column():
    table = blocks.read_table(CASES / "blocks_summer_ac.txt", ["h_real", "h_imag"])
    assert table["scale"][0] == pytest.approx(1e4)
    assert table["h_real"][0] == pytest.approx(0.3333430142113)
    assert table["h_imag"][0] == pytest.approx(-3.917815531681e-3)


@pytest.mark.parametrize("name, message", [
    ("blocks_table_garbled.txt", "line 4 is not numbers"),
    ("blocks_table_short_row.txt", "line 4 has 2 columns, the header 3"),
    ("no_such.txt", "no such table"),
])
def test_bad_table_fails(name, message):
    with pytest.raises(BlockError, match=message):
        blocks.read_table(CASES / name, ["h_real", "h_imag"])


def test_table_without_the_column_fails():
    with pytest.raises(BlockError, match="no column i_diff"):
        blocks.read_table(CASES / "blocks_gm2_ac.txt", ["i_diff"], rows=1)


# parameters from the runs

def sweep_table(poly):
    vin = np.linspace(-blocks.GM_RANGE_V, blocks.GM_RANGE_V, 61)
    return {"scale": vin, "i_diff": np.polynomial.polynomial.polyval(vin, poly)}


@pytest.mark.parametrize("a3", [-0.01, 0.02])
def test_cubic_transfer_gives_its_hd3(a3):
    gm, amplitude = 70e-6, 0.05
    poly, hd3, residual = blocks.gm_parameters(sweep_table([0.0, gm, 0.0, a3 * gm]), amplitude)
    assert poly[1] == pytest.approx(gm, rel=1e-9)
    expected = 20 * math.log10(abs(a3) * amplitude ** 2 / 4 / (1 + 3 * a3 * amplitude ** 2 / 4))
    assert hd3 == pytest.approx(expected, abs=0.05)
    assert residual < 1e-9


def test_clipped_transfer_shows_in_the_residual():
    # a transfer that saturates at 100 mV cannot be a polynomial of the fit's order
    vin = np.linspace(-blocks.GM_RANGE_V, blocks.GM_RANGE_V, 71)
    table = {"scale": vin, "i_diff": 70e-6 * np.clip(vin, -0.1, 0.1)}
    _, _, residual = blocks.gm_parameters(table, 0.05)
    assert residual > 1e-3


def test_fit_holds_a_full_scale_input():
    # the fit's range reaches past 0 dBFS, so the model no longer holds a full-scale input at the edge
    gm, a3 = 70e-6, -0.05
    transfer = [0.0, gm, 0.0, a3 * gm]
    poly, _, _ = blocks.gm_parameters(sweep_table(transfer), 0.05)
    parameters = replace(modulator.ideal_parameters(ROOT / "design" / "loop.toml", "tt"),
                         poly_a=tuple(poly), range_v=blocks.GM_RANGE_V)
    for vin in (-0.1, 0.1, 0.1 * 10 ** (2 / 20)):
        exact = np.polynomial.polynomial.polyval(vin, transfer)
        assert modulator.gm_current(parameters, vin) == pytest.approx(exact, rel=1e-9)
        assert modulator.gm_current(parameters, vin) != pytest.approx(modulator.gm_current(parameters, 0.06 * np.sign(vin)))


def test_sweep_deck_spans_the_fit():
    values = dict(HEADER="h", NETLIST="n", ROOT=ROOT, VDD=1.8, GM_RANGE=blocks.GM_RANGE_V, DIR="/run")
    deck = blocks.render((blocks.DECKS / "gm_sweep.sp").read_text(), values)
    assert f"dc Vdiff_held -{blocks.GM_RANGE_V} {blocks.GM_RANGE_V} " in deck
    assert blocks.GM_RANGE_V >= 0.12


def test_falling_transfer_fails():
    with pytest.raises(BlockError, match="does not raise x1"):
        blocks.gm_parameters(sweep_table([0.0, -70e-6]), 0.05)


def test_short_sweep_fails():
    table = sweep_table([0.0, 70e-6])
    table = {key: value[10:-10] for key, value in table.items()}
    with pytest.raises(BlockError, match=f"not \\+-{blocks.GM_RANGE_V} V"):
        blocks.gm_parameters(table, 0.05)


@pytest.mark.parametrize("a3", [-0.01, 0.02])
def test_sweep_hd3_of_a_cubic(a3):
    # a not-a-knot spline holds a cubic exactly
    gm, amplitude = 70e-6, 0.05
    hd3 = blocks.sweep_hd3(sweep_table([0.0, gm, 0.0, a3 * gm]), amplitude)
    expected = 20 * math.log10(abs(a3) * amplitude ** 2 / 4 / (1 + 3 * a3 * amplitude ** 2 / 4))
    assert hd3 == pytest.approx(expected, abs=0.01)


def test_sweep_hd3_agrees_with_the_fit_on_a_quintic():
    gm, a3, a5, amplitude = 70e-6, 0.02, -40.0, 0.05
    third = a3 * amplitude ** 3 / 4 + 5 * a5 * amplitude ** 5 / 16
    fundamental = amplitude + 3 * a3 * amplitude ** 3 / 4 + 10 * a5 * amplitude ** 5 / 16
    expected = 20 * math.log10(abs(third) / fundamental)
    table = sweep_table([0.0, gm, 0.0, a3 * gm, 0.0, a5 * gm])
    _, fitted, _ = blocks.gm_parameters(table, amplitude)
    assert expected == pytest.approx(-83.6, abs=0.1)
    assert blocks.sweep_hd3(table, amplitude) == pytest.approx(expected, abs=0.02)
    assert fitted == pytest.approx(expected, abs=0.02)


def test_sweep_hd3_short_of_the_tone_fails():
    table = {key: value[25:-25] for key, value in sweep_table([0.0, 70e-6, 0.0, 1e-6]).items()}
    with pytest.raises(BlockError, match="short of the tone's 0.05 V"):
        blocks.sweep_hd3(table, 0.05)


def test_sweep_hd3_of_a_garbled_sweep_fails():
    table = sweep_table([0.0, 70e-6, 0.0, 1e-6])
    table["scale"] = table["scale"][::-1]
    with pytest.raises(BlockError, match="not monotonic"):
        blocks.sweep_hd3(table, 0.05)


def test_hd3_decks_run_the_bench_tone():
    # the hd3 bench drives 25 mV a side, and the model's figure is taken at the same amplitude
    bench_deck = (ROOT / "benches" / "hd3.sp").read_text()
    assert "sin(0.9 25m 1k)" in bench_deck and "sin(0.9 -25m 1k)" in bench_deck
    assert blocks.HD3_AMPLITUDE_V == pytest.approx(2 * 0.025)
    values = dict(HEADER="h", NETLIST="n", ROOT=ROOT, VDD=1.8, DIR="/run", VG_CM=0.97,
                  HD3_AMPLITUDE=blocks.HD3_AMPLITUDE_V)
    for name in ("gm_input", "gm_held"):
        deck = blocks.render((blocks.DECKS / f"{name}.sp").read_text(), values)
        assert "Vdiff vd 0 dc 0 sin(0 0.05 1k)" in deck
        assert "tran 0.25u 3m 1m 0.25u" in deck
    del values["HD3_AMPLITUDE"]
    with pytest.raises(BlockError, match="no value for HD3_AMPLITUDE"):
        blocks.render((blocks.DECKS / "gm_held.sp").read_text(), values)


def noise_table(white, flicker):
    frequency = np.logspace(1, 3, 41)
    return {"scale": frequency, "input_density": np.sqrt(white + flicker / frequency)}


def test_noise_fit_returns_white_and_flicker():
    white, flicker = (40e-9) ** 2, 1e-12
    band = math.sqrt(white * 990 + flicker * math.log(100))
    fitted_white, fitted_flicker, scale = blocks.noise_parameters(noise_table(white, flicker), band)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-6)
    assert scale == pytest.approx(1, rel=1e-6)


def test_noise_fit_scales_to_the_band_figure():
    white, flicker = (40e-9) ** 2, 1e-12
    band = 2 * math.sqrt(white * 990 + flicker * math.log(100))
    fitted_white, fitted_flicker, scale = blocks.noise_parameters(noise_table(white, flicker), band)
    assert scale == pytest.approx(4, rel=1e-6)
    assert fitted_white == pytest.approx(4 * white, rel=1e-6)


def test_flicker_only_noise_gives_no_negative_white():
    # a density that falls faster than 1/f drives an unbounded fit below zero in its white term
    frequency = np.logspace(1, 3, 41)
    table = {"scale": frequency, "input_density": 1e-5 / frequency}
    white, flicker, _ = blocks.noise_parameters(table, 1e-6)
    assert white == 0
    assert flicker > 0


# the dac reference's share, from the two dac states of the noise run

FREQUENCY = np.logspace(1, 3, 41)
GM, TAPS = 70e-6, 7e-6


def state_tables(quiet_v2, relative_white, relative_flicker, gm_signal=GM, taps=TAPS):
    """Input-referred densities of the two states, the signal state carrying a known relative tap noise."""
    quiet = np.full_like(FREQUENCY, quiet_v2)
    relative = relative_white + relative_flicker / FREQUENCY
    signal = (quiet * GM ** 2 + relative * taps ** 2) / gm_signal ** 2
    return ({"scale": FREQUENCY, "input_density": np.sqrt(quiet)},
            {"scale": FREQUENCY.copy(), "input_density": np.sqrt(signal)})


def test_reference_noise_from_two_states():
    white, flicker = 3e-13, 1e-10
    quiet, signal = state_tables((35e-9) ** 2, white, flicker)
    fitted_white, fitted_flicker, band = blocks.reference_parameters(quiet, signal, GM, GM, TAPS)
    assert fitted_white == pytest.approx(white, rel=0.01)
    assert fitted_flicker == pytest.approx(flicker, rel=0.01)
    assert band == pytest.approx(math.sqrt(white * 990 + flicker * math.log(100)), rel=0.01)


def test_reference_noise_uses_each_state_gm_and_the_tap_sum():
    white, flicker = 3e-13, 1e-10
    quiet, signal = state_tables((35e-9) ** 2, white, flicker, gm_signal=0.8 * GM, taps=2 * TAPS)
    fitted_white, fitted_flicker, _ = blocks.reference_parameters(quiet, signal, GM, 0.8 * GM, 2 * TAPS)
    assert fitted_white == pytest.approx(white, rel=0.01)
    assert fitted_flicker == pytest.approx(flicker, rel=0.01)
    halved = blocks.reference_parameters(quiet, signal, GM, 0.8 * GM, 4 * TAPS)
    assert halved[0] == pytest.approx(white / 4, rel=0.01)


def test_reference_noise_of_swapped_states_fails():
    quiet, signal = state_tables((35e-9) ** 2, 3e-13, 1e-10)
    with pytest.raises(BlockError, match="no more noise"):
        blocks.reference_parameters(signal, quiet, GM, GM, TAPS)


def test_reference_noise_on_other_frequencies_fails():
    quiet, signal = state_tables((35e-9) ** 2, 3e-13, 1e-10)
    signal = {"scale": signal["scale"] * 1.1, "input_density": signal["input_density"]}
    with pytest.raises(BlockError, match="same frequencies"):
        blocks.reference_parameters(quiet, signal, GM, GM, TAPS)


def test_summer_values_from_its_runs():
    figures = blocks.read_figures(CASES / "blocks_summer.log", ["ra_ohm", "rb_ohm"])
    ra, rb, node = blocks.summer_parameters(figures, blocks.read_table(CASES / "blocks_summer_ac.txt",
                                                                       ["h_real", "h_imag"]))
    assert (ra, rb) == (pytest.approx(2.9977e6, rel=1e-4), pytest.approx(1.4993e6, rel=1e-4))
    tau = math.atan(3.917815531681e-3 / 0.3333430142113) / (2 * math.pi * 1e4)
    assert node == pytest.approx(tau * (ra + rb) / (ra * rb), rel=1e-3)


def test_dac_tap_of_wrong_sign_fails():
    figures = {f"main{k}_a": 1.7e-6 for k in range(4)}
    figures.update({f"comp{k}_a": 2e-8 for k in range(4)})
    assert blocks.dac_parameters(figures)[0] == [1.7e-6] * 4
    figures["comp2_a"] = -2e-8
    with pytest.raises(BlockError, match="does not oppose"):
        blocks.dac_parameters(figures)


# transistor loop deck

def test_loop_deck_sets_the_input_once():
    site = {"header": "/run/header.spice", "netlist": "/run/cells.spice"}
    deck = bench.loop_deck(-0.05, site, "/kit/cells.spice")
    assert deck.splitlines()[0].endswith("-50 mV dc input")
    assert deck.count(".param vin=") == 1
    assert ".param vin=-0.05" in deck
    assert f".include {ROOT / 'benches' / 'loop_circuit.inc'}" in deck
    assert ".include /run/header.spice" in deck


def test_missing_corner_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BlockError, match="SIGNOFF_HEADER"):
        blocks.corner()
