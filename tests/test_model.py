import math
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "model"))

import fir_fit  # noqa: E402
import modulator  # noqa: E402

CASES = ROOT / "tests" / "cases"
CLOCK = 512e3
SAMPLES = 65536
CYCLES = 33
TONE_HZ = CYCLES * CLOCK / SAMPLES


@pytest.fixture(scope="module")
def ideal():
    return modulator.ideal_parameters(ROOT / "design" / "loop.toml", "tt")


@pytest.fixture(scope="module")
def ideal_records(ideal):
    records, frequency, _ = modulator.tone_records(ideal, noise=False, jitter=False)
    assert frequency == pytest.approx(TONE_HZ)
    return records


def in_band_bins():
    frequencies = np.fft.rfftfreq(SAMPLES, 1 / CLOCK)
    return np.nonzero((frequencies >= 10) & (frequencies <= 1000))[0]


# sndr measurement

def test_sndr_of_tone_with_known_noise():
    # every fifth bin, clear of the tone and the band edges, so no two Blackman lobes overlap and the
    # in-band noise is exactly the sum of its tones
    bins = [k for k in range(in_band_bins()[0] + 2, in_band_bins()[-1] - 1, 5) if abs(k - CYCLES) > 5]
    rng = np.random.default_rng(11)
    n = np.arange(SAMPLES)
    amplitude = 3e-4
    noise = sum(amplitude * np.cos(2 * np.pi * k * n / SAMPLES + rng.uniform(0, 2 * np.pi)) for k in bins)
    tone = fir_fit.tone(0.5, CYCLES, SAMPLES)
    expected = 10 * math.log10((0.5 ** 2 / 2) / (len(bins) * amplitude ** 2 / 2))
    assert modulator.sndr_db(tone + noise, TONE_HZ, CLOCK) == pytest.approx(expected, abs=0.01)
    assert modulator.sndr_db(tone + 2 * noise, TONE_HZ, CLOCK) == pytest.approx(expected - 6.02, abs=0.01)
    assert modulator.sndr_db(2 * tone + noise, TONE_HZ, CLOCK) == pytest.approx(expected + 6.02, abs=0.01)
    assert modulator.sndr_db([tone + noise, tone + 2 * noise], TONE_HZ, CLOCK) == pytest.approx(
        expected - 10 * math.log10(2.5), abs=0.01)


def test_window_leakage_far_below_loop(ideal_records):
    pure = modulator.sndr_db(fir_fit.tone(0.5, CYCLES, SAMPLES), TONE_HZ, CLOCK)
    loop = modulator.sndr_db(ideal_records, TONE_HZ, CLOCK)
    assert pure > loop + 20


def test_offset_does_not_leak_into_band():
    tone = fir_fit.tone(0.5, CYCLES, SAMPLES)
    assert modulator.sndr_db(tone + 0.02, TONE_HZ, CLOCK) == pytest.approx(modulator.sndr_db(tone, TONE_HZ, CLOCK), abs=1)


def test_incoherent_tone_is_refused():
    with pytest.raises(modulator.ModelError, match="not a whole number"):
        modulator.sndr_db(fir_fit.tone(0.5, CYCLES, SAMPLES), 250.3, CLOCK)


def test_coherent_tone_is_odd_and_nearest():
    assert modulator.coherent_tone_hz(250, CLOCK, SAMPLES) == pytest.approx(TONE_HZ)
    assert modulator.coherent_tone_hz(1000, CLOCK, SAMPLES) == pytest.approx(129 * CLOCK / SAMPLES)


# agreement with the fit script's linear loop

def test_substeps_compose_to_fit_transitions(ideal):
    design = fir_fit.load(ROOT / "design" / "loop.toml")
    loop = design["loop"]
    k1p, k2p, compensation, _, _ = fir_fit.fit(loop["k1"], loop["k2"], 4, loop["excess_delay_ts"])
    built, _ = fir_fit.built_taps(fir_fit.components(design, k1p, k2p, compensation), design["compensation"]["unit_counts"])
    reference = fir_fit.step_matrices(built, loop["excess_delay_ts"])
    _, _, _, slope = modulator.gm2_table(ideal)
    steps, _ = modulator.transitions(ideal, slope)
    for name, (rows, _, _) in zip(("early", "late"), steps):
        step = np.array(rows)
        transition = np.linalg.matrix_power(step[:, :3], modulator.SUBSTEPS)
        assert transition == pytest.approx(reference[name][0], rel=1e-9, abs=1e-12)


def test_ideal_sqnr_matches_fit_script(ideal_records):
    sines = [fir_fit.tone(0.05, CYCLES, SAMPLES, 2 * np.pi * k / modulator.TONE_PHASES) for k in range(modulator.TONE_PHASES)]
    design = fir_fit.load(ROOT / "design" / "loop.toml")
    loop = design["loop"]
    k1p, k2p, compensation, taps, _ = fir_fit.fit(loop["k1"], loop["k2"], 4, loop["excess_delay_ts"])
    built, _ = fir_fit.built_taps(fir_fit.components(design, k1p, k2p, compensation), design["compensation"]["unit_counts"])
    reference = [fir_fit.simulate(built, taps, loop["excess_delay_ts"], sine)[0] for sine in sines]
    expected = fir_fit.sqnr(reference, CYCLES, CLOCK, loop["band_hz"])
    assert modulator.sndr_db(ideal_records, TONE_HZ, CLOCK) == pytest.approx(expected, abs=2)
    assert fir_fit.sqnr(ideal_records, CYCLES, CLOCK, loop["band_hz"]) == pytest.approx(expected, abs=2)


@pytest.mark.parametrize("case, r, c", [("highest_rc", 9725 / 8317, 2.040 / 1.818), ("lowest_rc", 6932 / 8317, 1.608 / 1.818)])
def test_ideal_cases_scale_r_and_c(ideal, case, r, c):
    scaled = modulator.ideal_parameters(ROOT / "design" / "loop.toml", case)
    assert scaled.c1_f == pytest.approx(ideal.c1_f * c, rel=1e-9)
    assert scaled.ra_ohm == pytest.approx(ideal.ra_ohm * r, rel=1e-9)
    assert scaled.poly_a[1] == pytest.approx(ideal.poly_a[1] / r, rel=1e-9)
    assert scaled.main_diff_a[0] == pytest.approx(ideal.main_diff_a[0] / r, rel=1e-9)


# bitstream mean over the loop testbench's window

@pytest.mark.parametrize("vin, mean", [(0.05, 0.5), (-0.05, -0.5), (0.0, 0.0)])
def test_dc_mean_of_ideal_loop(ideal, vin, mean):
    assert modulator.dc_mean(ideal, vin) == pytest.approx(mean, abs=0.01)


def test_dc_mean_window_and_reset(ideal):
    bits, _ = modulator.run(ideal, np.full(324, 0.02), noise=False, jitter=False, reset_cycles=4, lead_in=True)
    assert modulator.dc_mean(ideal, 0.02) == pytest.approx(np.mean(bits[67:323]), abs=1e-12)
    assert modulator.dc_mean(ideal, 0.02, settle_cycles=40, measured_cycles=100) == pytest.approx(np.mean(bits[43:143]), abs=1e-12)


def test_reset_pattern_balances_main_taps(ideal):
    main, comp, _ = modulator.tap_tables(ideal)
    state = modulator.reset_state(ideal)
    assert state == 0b0101
    assert main[state] == pytest.approx(0, abs=1e-15)
    unit = ideal.comp_diff_a[0] / 4
    assert comp[state] == pytest.approx(ideal.y_source_ohm * unit * (4 - 8 + 5 - 2), rel=1e-9)


def test_taps_follow_bit_order(ideal):
    # bit k of the state is bit[n - k], so one newest +1 against three -1 differs from one oldest +1
    weighted = replace(ideal, main_diff_a=(1.0, 2.0, 3.0, 4.0), comp_diff_a=(0.0, 0.0, 0.0, 0.0))
    main, _, _ = modulator.tap_tables(weighted)
    assert main[0b0001] == pytest.approx(1 - 2 - 3 - 4)
    assert main[0b1000] == pytest.approx(-1 - 2 - 3 + 4)


# input noise

def noisy(parameters, white, flicker, band):
    return replace(parameters, white_v2_hz=white, flicker_v2=flicker, band_v=band)


def test_noise_band_power_exact(ideal):
    parameters = noisy(ideal, 1e-15, 1e-13, 2.64e-6)
    sequence = modulator.input_noise(parameters, SAMPLES, np.random.default_rng(5))
    assert modulator.band_power(sequence, CLOCK) == pytest.approx(2.64e-6 ** 2, rel=1e-9)


@pytest.mark.parametrize("white, flicker, ratio", [(1e-15, 0.0, 90 / 900), (0.0, 1e-13, 1.0)])
def test_noise_shape(ideal, white, flicker, ratio):
    # power from 10 Hz to 100 Hz over power from 100 Hz to 1 kHz, pooled over twenty records because
    # the lower decade holds only twelve bins
    parameters = noisy(ideal, white, flicker, 1e-6)
    low = high = 0.0
    for seed in range(20):
        sequence = modulator.input_noise(parameters, SAMPLES, np.random.default_rng(seed))
        low += modulator.band_power(sequence, CLOCK, (10, 100))
        high += modulator.band_power(sequence, CLOCK, (100, 1000))
    assert low / high == pytest.approx(ratio, rel=0.25)


def test_input_noise_sets_sndr(ideal):
    band = 50e-6
    records, frequency, _ = modulator.tone_records(noisy(ideal, 1e-15, 0.0, band), jitter=False)
    expected = 10 * math.log10((0.05 ** 2 / 2) / band ** 2)
    assert modulator.sndr_db(records, frequency, CLOCK) == pytest.approx(expected, abs=1)


# dac reference noise

def referenced(parameters, white, flicker, band):
    quiet = replace(parameters, white_v2_hz=0.0, flicker_v2=0.0, band_v=0.0)
    return replace(quiet, reference_white_hz=white, reference_flicker=flicker, reference_band=band)


def in_band_error(parameters, vin, seed=3):
    bits, _ = modulator.run(parameters, np.full(SAMPLES, vin), seed=seed, jitter=False)
    return modulator.band_power(bits - bits.mean(), CLOCK), bits


# the ideal loop makes idle tones near -70 dB at a dc input, so the reference noise is made large
# enough to stand well over them; the inputs are no simple fractions of full scale

@pytest.mark.parametrize("vin", [0.0437, -0.0437, 0.02185])
def test_reference_flicker_scales_with_the_signal(ideal, vin):
    # the taps balance the input with (1 + n) times their sum, so the mean of the bits moves by -m n
    band = 1e-2
    power, _ = in_band_error(referenced(ideal, 0.0, 1.0, band), vin)
    m = vin / ideal.full_scale_v
    assert power == pytest.approx((m * band) ** 2, rel=0.1)


@pytest.mark.parametrize("vin", [0.0137, -0.0311])
def test_reference_white_folds_with_the_tap_sum(ideal, vin):
    # white reference noise times the switching tap sum lands in the band with the mean square of
    # the tap sum over each period, whose halves hold the old and the new state
    band = 1e-2
    power, bits = in_band_error(referenced(ideal, 1.0, 0.0, band), vin)
    taps = np.convolve(bits, np.ones(4) / 4)[3:SAMPLES]
    period = (taps[1:] + taps[:-1]) / 2
    assert power == pytest.approx(band ** 2 * np.mean(period ** 2), rel=0.2)
    assert np.mean(period ** 2) > 2 * (vin / ideal.full_scale_v) ** 2


def test_reference_noise_goes_with_the_noise_switch(ideal):
    loud = referenced(ideal, 1.0, 1.0, 1e-2)
    tone = fir_fit.tone(0.05, CYCLES, 4096)
    quiet_bits = modulator.simulate(replace(loud, reference_band=0.0), tone, noise=True, jitter=False)
    assert np.array_equal(modulator.simulate(loud, tone, noise=False, jitter=False), quiet_bits)
    assert not np.array_equal(modulator.simulate(loud, tone, noise=True, jitter=False), quiet_bits)


# clock jitter

@pytest.fixture(scope="module")
def jitter_sndr(ideal):
    figures = {}
    for sigma in (10e-9, 20e-9):
        records, _, _ = modulator.tone_records(replace(ideal, jitter_s=sigma), noise=False, phases=2)
        figures[sigma] = modulator.sndr_db(records, TONE_HZ, CLOCK)
    return figures


def test_jitter_noise_doubles_with_sigma(ideal_records, jitter_sndr):
    # at 10 ns the jitter noise is about 19 dB over the quantisation noise, which is taken out; each
    # figure pools about 250 in-band bins (about 0.3 dB rms) and both runs share one edge sequence,
    # so 0.5 dB holds the scatter and still tells 6 dB from 3 dB or 12 dB
    quantisation = 10 ** (-modulator.sndr_db(ideal_records, TONE_HZ, CLOCK) / 10)
    single, double = (10 ** (-jitter_sndr[sigma] / 10) - quantisation for sigma in (10e-9, 20e-9))
    assert 10 * math.log10(double / single) == pytest.approx(6.02, abs=0.5)


def test_jitter_noise_level(ideal, ideal_records, jitter_sndr):
    # an edge late by delta puts (I_old - I_new) delta on C1, which is worth that charge over one
    # period of full-scale DAC current in bits, white over the Nyquist band
    main = np.array(ideal.main_diff_a)
    steps = np.mean([np.mean(np.diff(np.convolve(bits, main)[:SAMPLES]) ** 2) for bits in ideal_records])
    sigma = 10e-9
    power = steps * sigma ** 2 * CLOCK ** 2 / main.sum() ** 2 * (2 * 990 / CLOCK)
    quantisation = 10 ** (-modulator.sndr_db(ideal_records, TONE_HZ, CLOCK) / 10)
    expected = -10 * math.log10(power / 0.125 + quantisation)
    assert jitter_sndr[sigma] == pytest.approx(expected, abs=1)


# input gm distortion

@pytest.mark.parametrize("a3, amplitude", [(0.5, 0.05), (0.5, 0.1), (2.0, 0.05)])
def test_hd3_function_small_cubic(a3, amplitude):
    expected = 20 * math.log10(a3 * 1e-3 * amplitude ** 2 / 4)
    assert modulator.hd3_db([0.0, 1.0, 0.0, a3 * 1e-3], amplitude) == pytest.approx(expected, abs=0.01)


def test_hd3_function_fifth_order():
    # a5 A^5 cos^5 puts 5/16 a5 A^5 on the third harmonic and 10/16 a5 A^5 on the fundamental
    amplitude, a5 = 0.1, 3.0
    expected = 20 * math.log10((5 / 16 * a5 * amplitude ** 5) / (amplitude + 10 / 16 * a5 * amplitude ** 5))
    assert modulator.hd3_db([0.0, 1.0, 0.0, 0.0, 0.0, a5], amplitude) == pytest.approx(expected, abs=1e-6)


def test_cubic_gm_gives_hd3_in_bits(ideal):
    gm = ideal.poly_a[1]
    amplitude = 0.05
    a3 = 4 * gm * 1e-3 / amplitude ** 2
    parameters = replace(ideal, poly_a=(0.0, gm, 0.0, a3))
    records, frequency, _ = modulator.tone_records(parameters, noise=False, jitter=False, phases=2)
    assert modulator.harmonic_db(records, frequency, CLOCK, 3) == pytest.approx(-60.0, abs=0.5)
    assert modulator.hd3_db(parameters.poly_a, amplitude) == pytest.approx(-60.0, abs=0.1)


# parameters file

def test_parameters_file_loads():
    parameters = modulator.load_parameters(CASES / "model_tt.json")
    assert parameters.corner == "tt"
    assert parameters.c1_f == pytest.approx(60e-12)
    assert parameters.leak_hz == pytest.approx(0.02)
    assert parameters.ra_ohm == pytest.approx(3.0e6) and parameters.rb_ohm == pytest.approx(1.5e6)
    assert len(parameters.x1_v) == len(parameters.i2_diff_a) == 25
    assert parameters.jitter_s == pytest.approx(1e-9)
    assert modulator.parameters_json(parameters)["integrator2"]["c2_f"] == pytest.approx(76.4e-12)
    assert parameters.range_v == pytest.approx(0.14)
    assert (parameters.reference_white_hz, parameters.reference_flicker, parameters.reference_band) == (
        pytest.approx(4.5e-13), pytest.approx(1e-10), pytest.approx(3e-5))
    assert modulator.parameters_json(parameters)["dac_reference"]["band_rms"] == pytest.approx(3e-5)


def test_parameters_file_loop_runs():
    parameters = modulator.load_parameters(CASES / "model_tt.json")
    assert modulator.dc_mean(parameters, 0.05) == pytest.approx(0.5, abs=0.01)
    assert modulator.dc_mean(parameters, -0.05) == pytest.approx(-0.5, abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("model_absent.json", "no such parameters file"),
    ("model_garbled.json", "not valid JSON"),
    ("model_no_c1.json", r"integrator1\.c1_f is missing"),
    ("model_text_jitter.json", "jitter_s must be a finite number"),
    ("model_x1_not_rising.json", r"integrator2\.x1_v must rise strictly"),
    ("model_no_reference.json", "dac_reference is missing"),
    ("model_reference_negative.json", r"dac_reference\.flicker must not be negative"),
    ("model_reference_no_shape.json", "dac_reference.band_rms is set but"),
])
def test_bad_parameters_file_fails(name, message):
    with pytest.raises(modulator.ModelError, match=message) as error:
        modulator.load_parameters(CASES / name)
    assert name in str(error.value)


def test_sweep_reports_bad_parameters(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "model" / "sweep.py"), "--parameters", str(CASES / "model_garbled.json"),
                          "--out", str(tmp_path / "sweep.csv")], capture_output=True, text=True)
    assert run.returncode == 2
    assert "not valid JSON" in run.stderr
    assert not (tmp_path / "sweep.csv").exists()


def test_sweep_rows_and_limits(tmp_path):
    import sweep
    out = tmp_path / "sweep.csv"
    assert sweep.main(["--case", "tt", "--low", "-6", "--high", "-5", "--out", str(out)]) == 0
    lines = [line for line in out.read_text().splitlines() if not line.startswith("#")]
    assert lines[0].split(",") == sweep.FIELDS
    rows = [dict(zip(sweep.FIELDS, line.split(","))) for line in lines[1:]]
    assert [row["dbfs"] for row in rows] == ["-6", "-5"]
    for row in rows:
        # the ideal loop's SQNR carries no noise and jitter, so it lies over the SNDR; its HD3 is the loop's own
        assert float(row["sqnr_db"]) > float(row["sndr_db"])
        assert -130 < float(row["hd3_quiet_dbc"]) < -60
        assert row["status"] == "ok"


def sweep_rows(figures):
    return [dict(dbfs=str(dbfs), sndr_db=str(sndr), status=status) for dbfs, sndr, status in figures]


@pytest.mark.parametrize("figures, limit", [
    ([(-3, 80.0, "ok"), (-2, 81.0, "ok"), (-1, 50.0, "ok"), (0, 81.0, "ok")], -2),
    ([(-3, 81.0, "ok"), (-2, 80.0, "ok"), (-1, 79.0, "ok"), (0, 50.0, "x1 beyond its swing")], -1),
    ([(0, 50.0, "x1 beyond its swing"), (-3, 80.0, "ok"), (-2, 70.5, "ok")], -2),
])
def test_sweep_stable_limit(figures, limit):
    import sweep
    rows = sweep_rows(figures)
    sweep.mark_collapse(rows)
    assert sweep.stable_limit(rows) == limit


def test_sweep_collapse_only_above_the_best():
    import sweep
    rows = sweep_rows([(-20, 60.0, "ok"), (-6, 81.0, "ok"), (-1, 70.9, "ok"), (0, 71.1, "ok")])
    sweep.mark_collapse(rows)
    assert [row["status"] for row in rows] == ["ok", "ok", "SNDR collapsed", "ok"]
