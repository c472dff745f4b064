"""Model bench: block runs at the corner, the model's SNDR, and the model against the transistor loop."""

import argparse
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import blocks  # noqa: E402
from blocks import BlockError  # noqa: E402

INPUTS = [("m50mv", -0.05), ("p10mv", 0.01), ("p50mv", 0.05)]
LOOP_BENCH = blocks.ROOT / "benches" / "loop.sp"
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
RESET_CYCLES, SETTLE_CYCLES, MEASURED_CYCLES = 4, 64, 256

PRINTED = ["gm_in_us", "gm_range_mv", "gm_fit_residual_ppm", "c1_pf", "leak_hz", "ota1_dc_gain_db", "ota1_pole_hz",
           "ota1_gain_at_swing_db", "gm2_us", "c2_pf", "gm2_output_ns", "ra_mohm", "rb_mohm", "node_ff", "main_diff_ua",
           "comp_unit_na", "tap_mismatch_max_pct", "noise_band_uv", "noise_white_nv_rthz", "noise_flicker_nv_rthz_1hz",
           "noise_fit_scale", "noise_signal_band_uv", "reference_band_ppm", "reference_white_ppm_rthz",
           "reference_flicker_ppm_rthz_1hz", "vg_cm_v", "hd3_transistor_dbc", "hd3_model_dbc", "hd3_sweep_dbc",
           "hd3_held_dbc", "hd3_x1_dbc"]


def loop_deck(vin, site, cells):
    """benches/loop.sp with its input set to VIN and the models, cells and kit gates included."""
    text = LOOP_BENCH.read_text()
    body = text.split("\n", 1)[1]
    body, count = re.subn(r"^\.param vin=.*$", f".param vin={vin}", body, flags=re.MULTILINE)
    if count != 1:
        raise BlockError(f"{LOOP_BENCH}: expected one '.param vin=' line, found {count}")
    circuit = LOOP_BENCH.parent / "loop_circuit.inc"
    body, count = re.subn(r"^\.include loop_circuit\.inc\s*$", f".include {circuit}", body, flags=re.MULTILINE)
    if count != 1:
        raise BlockError(f"{LOOP_BENCH}: expected one '.include loop_circuit.inc' line, found {count}")
    includes = f".include {site['header']}\n.include {site['netlist']}\n.include {cells}\n"
    return f"sabrereadout loop for the model agreement, {vin * 1000:+.0f} mV dc input\n{includes}{body}"


def start_loops(site, ngspice):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BlockError("PDK_ROOT not set, so the kit's standard cells for the delay chain cannot be found")
    cells = Path(pdk) / CELL_LIBRARY
    if not cells.is_file():
        raise BlockError(f"{cells}: no such cell library")
    directory = site["directory"] / "loops"
    directory.mkdir(parents=True, exist_ok=True)
    jobs = []
    for label, vin in INPUTS:
        deck = directory / f"loop_{label}.sp"
        deck.write_text(loop_deck(vin, site, cells))
        jobs.append((label, deck, directory / f"loop_{label}.log"))
    chain = LoopChain(jobs, ngspice)
    chain.start()
    return chain


class LoopChain(threading.Thread):
    """The loop decks one after another, beside the block runs.

    The sign-off runs a command bench in one of its slots, and three loops at once in each of
    the model benches overload the machine.
    """

    def __init__(self, jobs, ngspice):
        super().__init__(daemon=True)
        self.jobs, self.ngspice = jobs, ngspice
        self.codes, self.current, self.stopped = {}, None, False
        self.lock = threading.Lock()

    def run(self):
        for label, deck, path in self.jobs:
            with open(path, "w") as log:
                # checked and started under the lock, so that a kill never misses a deck just started
                with self.lock:
                    if self.stopped:
                        break
                    self.current = subprocess.Popen([self.ngspice, "-b", deck.name], cwd=deck.parent, stdout=log,
                                                    stderr=subprocess.STDOUT)
                self.codes[label] = self.current.wait()

    def kill(self):
        with self.lock:
            self.stopped = True
            if self.current is not None and self.current.poll() is None:
                self.current.kill()
        self.join()


def finish_loops(chain):
    chain.join()
    figures_of = {}
    for label, _, path in chain.jobs:
        code = chain.codes.get(label)
        if code != 0:
            raise BlockError(f"{path}: ngspice exited with {code}")
        figures = blocks.read_figures(path, ["mean", "chain_slip_bits", "x1_peak_v", "x2_peak_v"])
        if abs(figures["chain_slip_bits"]) > 0.5:
            raise BlockError(f"{path}: the delay chain slipped {figures['chain_slip_bits']:.1f} bits")
        figures_of[label] = figures
    return figures_of


def stop(chain):
    if chain is not None:
        chain.kill()


def say(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-loops", action="store_true", help="block runs and SNDR only, no transistor loops")
    parser.add_argument("--ngspice", default="ngspice")
    arguments = parser.parse_args(argv)

    runs = None
    try:
        import decimator
        import modulator

        site = blocks.corner()
        started = time.time()
        if not arguments.no_loops:
            runs = start_loops(site, arguments.ngspice)

        nominal, drawn, figures = blocks.run_blocks(site, arguments.ngspice)
        nominal_path = site["directory"] / "parameters.json"
        drawn_path = site["directory"] / "parameters_mismatch.json"
        blocks.write_parameters(nominal, nominal_path)
        blocks.write_parameters(drawn, drawn_path)
        for name in PRINTED:
            say(name, figures[name])
        say("hd3_model_gap_db", abs(figures["hd3_model_dbc"] - figures["hd3_transistor_dbc"]))
        say("hd3_held_gap_db", abs(figures["hd3_model_dbc"] - figures["hd3_held_dbc"]))
        say("block_runs_s", time.time() - started)

        # a model that refuses its parameters still leaves the transistor loops worth printing
        modelled = time.time()
        model_means, failure = {}, None
        try:
            drawn_parameters = modulator.load_parameters(drawn_path)
            records, frequency, _ = modulator.tone_records(drawn_parameters)
            sndr = modulator.sndr_db(records, frequency, drawn_parameters.clock_hz)
            say("sndr_db", sndr)
            say("sndr_hd3_dbc", modulator.harmonic_db(records, frequency, drawn_parameters.clock_hz, 3))
            quiet, _, _ = modulator.tone_records(drawn_parameters, noise=False, jitter=False)
            say("sqnr_db", modulator.sndr_db(quiet, frequency, drawn_parameters.clock_hz))
            bins, window_db = modulator.record_checks(drawn_parameters)
            say("band_bins", bins)
            say("window_margin_db", window_db - sndr)
            words = decimator.record_words(records)
            sndr_decimated = decimator.words_sndr_db(words, frequency, drawn_parameters.clock_hz)
            say("sndr_decimated_db", sndr_decimated)
            say("sndr_decimated_gap_db", abs(sndr_decimated - sndr))
            if runs is not None:
                parameters = modulator.load_parameters(nominal_path)
                for label, vin in INPUTS:
                    model_means[label] = modulator.dc_mean(parameters, vin, reset_cycles=RESET_CYCLES,
                                                           settle_cycles=SETTLE_CYCLES, measured_cycles=MEASURED_CYCLES)
        except (modulator.ModelError, decimator.BitstreamError) as error:
            failure = f"model: {error}"
        say("model_s", time.time() - modelled)

        if runs is not None:
            loops = finish_loops(runs)
            for label, _ in INPUTS:
                say(f"loop_mean_{label}", loops[label]["mean"])
                say(f"loop_x1_peak_{label}_v", loops[label]["x1_peak_v"])
                say(f"loop_x2_peak_{label}_v", loops[label]["x2_peak_v"])
                if label in model_means:
                    say(f"model_mean_{label}", model_means[label])
            for label, _ in INPUTS:
                if label in model_means:
                    say("mean_diff", abs(loops[label]["mean"] - model_means[label]))
            say("loops_s", time.time() - started)
        if failure:
            raise BlockError(failure)
    except BlockError as error:
        stop(runs)
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    except Exception:
        stop(runs)
        raise
    return 0


if __name__ == "__main__":
    sys.exit(main())
