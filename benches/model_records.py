#!/usr/bin/env python3
"""Records on the fitted model: frequency at every code, and the production trim over a population.

The model's parameters come from the model bench run at each corner at 1.8 V and
27 C (make model-records runs it first). The population's spreads come from the
osc bench's mismatch samples. This script writes doc/model_records.rst and
build/model/codes.csv.
"""

import argparse
import csv
import json
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import macro, model  # noqa: E402
from katro_trim import law, procedure  # noqa: E402
from model import fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/katro.toml"
CORNERS = ("tt", "ss", "ff")
TRIM_VDD = 1.8
TRIM_TEMP = 27.0
PARTS = {"tt": 1000, "ss": 300, "ff": 300}
SEED = 7
COUNTER_HZ = 100e6
COUNTED_PERIODS = 1000
TOLERANCE = 0.01
OUTLIER_MADS = 5.0


class RecordError(RuntimeError):
    """A record whose inputs or runs can't be used."""


def fitted(out, corner):
    found = sorted((out / corner / "spec" / "model").glob(f"{corner}*/{model.PARAMETERS_FILE}"))
    if len(found) != 1:
        raise RecordError(f"{out / corner}: {len(found)} sets of fitted parameters, not one")
    path = found[0]
    data = json.loads(path.read_text())
    if abs(data["vdd"] - TRIM_VDD) > 1e-9 or abs(data["temp"] - TRIM_TEMP) > 1e-9:
        raise RecordError(f"{path}: fitted at {data['vdd']} V, {data['temp']} C, not at the trim point")
    return data["parameters"]


def run_model_bench(out, corner):
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--samples", "0",
               "--at", f"vdd={TRIM_VDD:g}", "--at", f"temp={TRIM_TEMP:g}", "--out", str(out / corner)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (out / f"{corner}.log").write_text(result.stdout + result.stderr)
    return fitted(out, corner)


# model parts, one ngspice run each

RETRY_STEP = 0.1e-9
retried = []
stalled = []


def periods(folder, vdd, temp, osdi, parts):
    """Period of every part at its code; parts are (parameters, code) pairs, run side by side.

    Each run holds one part, since parts that switch at their own times would force
    one shared run onto the shortest time step of them all.
    """
    def one(numbered):
        index, (parameters, code) = numbered
        card = fit.model_card(model.MODEL_NAME, parameters)
        run_folder = folder / f"part{index}"
        try:
            log = macro.simulate(model.model_deck(vdd, temp, card, osdi, (code,)), run_folder, "model")
        except macro.SimulationError:
            # a few parts stall the solver at 0.5 ns steps
            retried.append(index)
            try:
                log = macro.simulate(model.model_deck(vdd, temp, card, osdi, (code,), RETRY_STEP),
                                     run_folder, "model_fine")
            except macro.SimulationError:
                stalled.append(str(run_folder))
                return None
        found = model.figures_of(log)
        if f"f_code{code}" not in found:
            raise RecordError(f"{run_folder}: the model gave no frequency")
        return 1 / found[f"f_code{code}"]

    return macro.side_by_side(one, list(enumerate(parts)))


# frequency against code

def code_sweep(folder, osdi, parameters):
    parts = [(parameters, code) for code in range(law.LAST_CODE + 1)]
    values = periods(folder, TRIM_VDD, TRIM_TEMP, osdi, parts)
    if None in values:
        raise RecordError(f"{folder}: the fitted model stalled at code {values.index(None)}")
    return [1 / value for value in values]


# population

def mismatch_spreads(samples):
    """Relative spread of A, spread of B and their correlation, from the osc bench's samples.

    Each sample's A and B come from its periods at codes 32 and 63 by the trim law.
    A sample whose mid-code frequency lies more than OUTLIER_MADS median absolute
    deviations from the median is left out and returned apart.
    """
    frequency = np.array([sample["f_mhz"] for sample in samples.values()])
    median = np.median(frequency)
    spread = np.median(np.abs(frequency - median)) * 1.4826
    kept, outliers = {}, {}
    for index, sample in samples.items():
        (outliers if abs(sample["f_mhz"] - median) > OUTLIER_MADS * spread else kept)[index] = sample
    if len(kept) < 10:
        raise RecordError(f"only {len(kept)} usable mismatch samples")
    laws = np.array([law.fit([(law.MID_CODE, 1e-6 / sample["f_mhz"]), (law.LAST_CODE, 1e-6 / sample["f_code63_mhz"])], 0.0)
                     for sample in kept.values()])
    a, b = laws[:, 0], laws[:, 1]
    return {"a_rel": float(np.std(a, ddof=1) / np.mean(a)), "b_abs": float(np.std(b, ddof=1)),
            "correlation": float(np.corrcoef(a, b)[0, 1]), "kept": len(kept), "outliers": outliers,
            "a_mean": float(np.mean(a)), "b_mean": float(np.mean(b))}


def read_samples(folder, corner="ss"):
    samples = {}
    for post in sorted(Path(folder).glob(f"{corner}_sample_*/post.log")):
        index = int(post.parent.name.rsplit("_", 1)[1])
        found = model.figures_of(post.read_text())
        try:
            samples[index] = {"f_mhz": found["f_mhz"], "f_code63_mhz": found["f_code63_mhz"]}
        except KeyError:
            raise RecordError(f"{post}: no f_mhz and f_code63_mhz") from None
    if not samples:
        raise RecordError(f"{folder}: no mismatch samples at {corner}")
    return samples


def population(parameters, spreads, count, seed=SEED):
    """Model parts whose ramp part and delay part spread as the mismatch samples' A and B do.

    A moves with C. B moves by the same shift of both edges' lag, which adds to the
    period as B does and can take either sign.
    """
    generator = np.random.default_rng(seed)
    covariance = [[1.0, spreads["correlation"]], [spreads["correlation"], 1.0]]
    draws = generator.multivariate_normal([0.0, 0.0], covariance, size=count)
    parts = []
    for a_draw, b_draw in draws:
        part = dict(parameters)
        part["c"] = parameters["c"] * (1 + spreads["a_rel"] * a_draw)
        shift = spreads["b_abs"] * b_draw / 4
        part["lag_top"] = parameters["lag_top"] + shift
        part["lag_bottom"] = parameters["lag_bottom"] + shift
        parts.append(part)
    return parts


def counted(true_period, generator):
    """A period read by counting the reference over COUNTED_PERIODS periods, to plus or minus one count."""
    gate = COUNTED_PERIODS * true_period
    counts = np.floor(gate * COUNTER_HZ + generator.uniform())
    return counts / COUNTER_HZ / COUNTED_PERIODS


FAILED = -1


def trim_population(folder, osdi, parts, seed=SEED):
    """The production trim on every part, each round of measurements run as one batch."""
    generator = np.random.default_rng(seed + 1)
    measured = [dict() for _ in parts]
    truth = [dict() for _ in parts]
    results = [None] * len(parts)
    for round_number in range(4):
        asks = []
        for index, part in enumerate(parts):
            if results[index] is not None:
                continue
            step = procedure.next_step(measured[index])
            if step.final:
                results[index] = step.code
            else:
                asks.append((index, step.code))
        if not asks:
            break
        values = periods(folder / f"round{round_number}", TRIM_VDD, TRIM_TEMP, osdi,
                         [(parts[index], code) for index, code in asks])
        for (index, code), value in zip(asks, values):
            if value is None:
                # the model could not be run for this part, which the record lists
                results[index] = FAILED
                continue
            truth[index][code] = value
            measured[index][code] = float(counted(value, generator))
    if any(result is None for result in results):
        raise RecordError("the trim did not end within four rounds of measurements")
    return results, truth


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--samples", default="build/signoff/katro/spec/osc",
                        help="folder of the osc bench's mismatch samples at ss")
    parser.add_argument("--samples-run", default="make signoff in this working tree",
                        help="the run that made the samples, for the record")
    parser.add_argument("--out", default="build/model_records")
    parser.add_argument("--parts", type=int, help="parts at every corner, in place of 1000 at tt and 300 at ss and ff")
    arguments = parser.parse_args(argv)
    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    spreads = mismatch_spreads(read_samples(ROOT / arguments.samples))
    osdi = model.compile_model(out / "osdi")
    fitted_parameters = dict(zip(CORNERS, macro.side_by_side(lambda corner: run_model_bench(out, corner), CORNERS)))

    sweeps, trims, failed = {}, {}, {}
    for corner in CORNERS:
        sweeps[corner] = code_sweep(out / f"codes_{corner}", osdi, fitted_parameters[corner])
        parts = population(fitted_parameters[corner], spreads, arguments.parts or PARTS[corner])
        codes, truth = trim_population(out / f"population_{corner}", osdi, parts)
        trims[corner] = [(code, 1 / truth[index][code]) for index, code in enumerate(codes) if code != FAILED]
        failed[corner] = sum(1 for code in codes if code == FAILED)

    codes_csv = ROOT / "build" / "model" / "codes.csv"
    codes_csv.parent.mkdir(parents=True, exist_ok=True)
    with codes_csv.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "code", "f_mhz"])
        for corner in CORNERS:
            for code, value in enumerate(sweeps[corner]):
                writer.writerow([corner, code, f"{value / 1e6:.6f}"])

    finished = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = report(started, finished, arguments, spreads, fitted_parameters, sweeps, trims, failed)
    (ROOT / "doc" / "model_records.rst").write_text(text)
    print(text)
    return 0


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join([*lines, rule])


def report(started, finished, arguments, spreads, fitted_parameters, sweeps, trims, failed):
    outliers = ", ".join(f"{index} ({sample['f_mhz']:.4g} MHz)" for index, sample in sorted(spreads["outliers"].items()))
    parameter_rows = []
    names = (("c", "C (pF)", 1e12), ("ichg_zero", "I_chg at code 0 (uA)", 1e6), ("ichg_code", "I_chg step (nA)", 1e9),
             ("r", "R (kohm)", 1e-3), ("isink", "I_sink (uA)", 1e6), ("v0", "V_0 at 1 uA (V)", 1),
             ("nut", "n*Ut (mV)", 1e3), ("ifold", "I_fold (uA)", 1e6), ("ilow", "I_low (uA)", 1e6),
             ("ihigh", "I_high (uA)", 1e6), ("lag_top", "lag, top (ns)", 1e9), ("lag_bottom", "lag, bottom (ns)", 1e9),
             ("tau_top", "tau, top (ns)", 1e9), ("tau_bottom", "tau, bottom (ns)", 1e9))
    for key, label, scale in names:
        parameter_rows.append([label, *(f"{fitted_parameters[corner][key] * scale:.4g}" for corner in CORNERS)])
    code_rows = [[code, *(f"{sweeps[corner][code] / 1e6:.4f}" for corner in CORNERS)] for code in range(law.LAST_CODE + 1)]

    trim_rows = []
    for corner in CORNERS:
        results = trims[corner]
        errors = np.array([(frequency / procedure.TARGET_HZ - 1) * 100 for _, frequency in results])
        codes = np.array([code for code, _ in results])
        within = int(np.sum(np.abs(errors) <= TOLERANCE * 100))
        trim_rows.append([corner, failed[corner], f"{within} of {len(results)}", f"{codes.min()} to {codes.max()}",
                          int(np.sum((codes == law.FIRST_CODE) | (codes == law.LAST_CODE))),
                          f"{errors[np.argmax(np.abs(errors))]:+.3f}"])

    return f"""Records on the fitted model
===========================

These records run the Verilog-A model (model/katro.va), fitted at each corner to the
block benches at 1.8 V and 27 C, with the bias, the DAC and the blocks as schematics
and the drawn core's wire loads. They are written by benches/model_records.py (``make
model-records``), which ran from {started} to {finished}. No figure was edited. Every
figure here comes from the model, none from the transistors.

Fitted parameters
-----------------

The model bench (``signoff sim {CONFIG} model --corner CORNER --samples 0 --at vdd=1.8
--at temp=27``) gave these parameters.

{table(["Parameter", *CORNERS], parameter_rows)}

Frequency against code
----------------------

Frequency in MHz at 1.8 V and 27 C, the mean of four periods from 20 us after the start
of the supply ramp.

{table(["Code", *(f"{corner} (MHz)" for corner in CORNERS)], code_rows)}

Production trim over a population
---------------------------------

{", ".join(f"{len(trims[corner]) + failed[corner]} at {corner}" for corner in CORNERS)} model parts were trimmed by katro_trim.procedure, with fixed seeds
({SEED} for the parts, {SEED + 1} for the counter's phase). Each part's capacitance and the lag of both
edges are drawn so that the trim law's A and B spread as in the osc bench's {spreads["kept"]} mismatch
samples at ss, 1.4 V and 0 C (from {arguments.samples_run}): A by {spreads["a_rel"] * 100:.2f}% (one
sigma), B by {spreads["b_abs"] * 1e9:.2f} ns, with a correlation of {spreads["correlation"]:+.2f}.
The same spreads are applied at every corner. Samples left out as more than
{OUTLIER_MADS:g} median absolute deviations from the median frequency: {outliers or "none"}.
{len(retried)} of the model runs stalled at steps of 0.5 ns and were run again at 0.1 ns, and
{len(stalled)} of those stalled again.
Every period is read as a tester does, by counting a {COUNTER_HZ / 1e6:g} MHz reference
over {COUNTED_PERIODS} periods, to plus or minus one count. A part is within when the
model's own frequency at its final code lies within 1.000 MHz plus or minus 1%.

{table(["Corner", "Model failed", "Within 1%", "Codes used", "Parts at an end code", "Worst residual (%)"], trim_rows)}

A part whose model stalled ngspice's solver at both step sizes is not trimmed and is
counted under Model failed. The runs that failed: {", ".join(stalled) or "none"}.
"""


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RecordError, model.ModelError, fit.FitError, macro.SimulationError, law.TrimError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
