"""kirtrim model bench"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import model, oplog  # noqa: E402
from measure.waveform import WaveformError, read_columns, read_values  # noqa: E402

FAILURES = ("error", "simulation(s) aborted", "doanalyses:", "timestep too small",
            "no simulations run", "singular matrix")
DUT_PORTS = "vdd 0 iref vref d7 d6 d5 d4 d3 d2 d1 d0 out"
# the step markers of model_points.sp: ten operating points, the noise and the step transient
POINT_STEPS = 12


class BenchError(RuntimeError):
    pass


def body(name):
    """A bench deck of the project without its title line, with $ROOT filled in"""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    return [line.replace("$ROOT", str(ROOT)) for line in lines[1:]]


def simulate(folder, title, lines, steps):
    """Run one ngspice deck in its own folder and fail on any error in its log, or on an operating
    point that only ngspice's transient fallback found, or on other than steps step markers"""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    deck.write_text("\n".join([title] + lines) + "\n")
    print(f"model: simulating {folder.name}", flush=True)
    began = time.monotonic()
    with open(folder / "deck.log", "w") as log:
        # Line-buffered, so that ngspice's notes on stderr stay behind the step markers before them
        # ROOT serves the includes inside the project's included files
        process = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                 stderr=subprocess.STDOUT, env={**os.environ, "ROOT": str(ROOT)})
    text = (folder / "deck.log").read_text()
    bad = [line for line in text.splitlines() if line.strip().lower().startswith(FAILURES)
           or "simulation(s) aborted" in line.lower()]
    if process.returncode or bad:
        first = bad[0].strip() if bad else f"exit status {process.returncode}"
        raise BenchError(f"{folder.name}: ngspice failed: {first}")
    try:
        oplog.check(folder / "deck.log", f"model {folder.name}", steps)
    except oplog.OpLogError as error:
        raise BenchError(str(error)) from None
    print(f"model: {folder.name} took {time.monotonic() - began:.0f} s", flush=True)
    return folder


def header(environment, transistors):
    lines = [f".include {environment['SIGNOFF_HEADER']}"]
    if transistors:
        lines.append(f".include {environment['SIGNOFF_NETLIST']}")
    return lines


def flat_nodes(lines, netlist):
    """The guesses' nodes as the netlist names them: xdut.xbias.cz is xdut.xbias_cz once the whole
    DAC is one extracted subcircuit, which signoff renames only in its own decks"""
    if re.search(r"(?im)^\.subckt\s+core\b", Path(netlist).read_text()):
        return lines
    return [re.sub(r"(?i)(?<![\w.])(xdut\.)((?:x\w*\.)+)", lambda match: match[1] + match[2].replace(".", "_"), line)
            for line in lines]


def fit(folder, vref, iref):
    """Model parameters from the fit deck's points, noise spectrum and step"""
    points = model.read_points(folder / "points.txt")
    offset, weights = model.fit_levels(points, vref)

    spectrum = read_columns(folder / "noise.txt", 1)
    white, flicker = model.fit_noise([row[0] for row in spectrum], [row[1] for row in spectrum])
    (transistor_noise,) = read_values(folder / "noise_total.txt", ["noise_uvrms"])

    step = read_columns(folder / "step.txt", 1)
    tau = model.time_constant([row[0] for row in step], [row[1] for row in step],
                              points[127]["vout"], points[128]["vout"], 1e-6)

    # supply current of the DAC alone at code 128, without the reference source
    supply = points[128]["isupply"] - iref
    return {
        "weights": weights,
        "offset": offset,
        "tau": tau,
        "white": white,
        "flicker": flicker,
        "idd": max(supply, 0.0),
        "transistor_noise_uvrms": transistor_noise,
    }


def instance_values(parameters):
    values = {f"w{bit}": weight for bit, weight in enumerate(parameters["weights"])}
    values.update({name: parameters[name] for name in ("offset", "tau", "idd")})
    values["nwhite"] = parameters["white"]
    values["nflicker"] = parameters["flicker"]
    return values


def instance(parameters):
    values = instance_values(parameters)
    return f"xdut {DUT_PORTS} kirtrim_model " + " ".join(f"{name}={value:.9e}" for name, value in values.items())


def write_parameters(path, parameters):
    """The fit as .param lines named model_NAME, for decks outside the bench"""
    lines = ["* kirtrim model fit, written by benches/model.py"]
    lines += [f".param model_{name}={value:.9e}" for name, value in instance_values(parameters).items()]
    path.write_text("\n".join(lines) + "\n")


def main():
    environment = os.environ
    try:
        folder = Path(environment["SIGNOFF_DIR"])
        environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
        vref = float(environment["SIGNOFF_VREF"])
        iref = float(environment["SIGNOFF_IREF"])
    except (KeyError, ValueError) as error:
        print(f"model: bench environment incomplete: {error}", file=sys.stderr)
        return 1

    try:
        # fit at the transistor level
        points = simulate(folder / "points", "* kirtrim model fit points",
                          header(environment, True) + body("model_points.sp"), POINT_STEPS)
        parameters = fit(points, vref, iref)
        write_parameters(folder / "parameters.spice", parameters)

        # sweep every code on transistors
        # The model has no inner nets, so only the transistor sweep takes the nodeset guesses, whose
        # first operating point adds a step marker.
        transistors = simulate(folder / "transistor", "* kirtrim transistor sweep for the model",
                               header(environment, True) + [f"xdut {DUT_PORTS} kirtrim"]
                               + flat_nodes(body("guesses.spice"), environment["SIGNOFF_NETLIST"])
                               + body("model_sweep.sp"), model.CODES + 1)
        measured = model.read_sweep(transistors / "sweep.txt")

        # sweep every code on the model
        lines = header(environment, False) + [f".include {ROOT / 'model' / 'kirtrim_model.spice'}",
                                              instance(parameters)] + body("model_sweep.sp")
        behavioural = simulate(folder / "model", "* kirtrim model sweep", lines, model.CODES)
        simulated = model.read_sweep(behavioural / "sweep.txt")

        error, code, lsb = model.agreement(measured, simulated)
    except (OSError, BenchError, model.ModelError, WaveformError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    # superposition check on the fit itself
    predicted = model.model_levels(parameters["offset"], parameters["weights"], vref)
    fit_error, _, _ = model.agreement(measured, predicted)

    for bit, weight in enumerate(parameters["weights"]):
        print(f"w{bit}_mv = {weight * 1e3:.6g}")
    print(f"offset_mv = {parameters['offset'] * 1e3:.6g}")
    print(f"tau_ns = {parameters['tau'] * 1e9:.5g}")
    print(f"noise_white_nv = {parameters['white'] ** 0.5 * 1e9:.5g}")
    print(f"noise_flicker_1hz_nv = {parameters['flicker'] ** 0.5 * 1e9:.5g}")
    print(f"fit_noise_uvrms = {model.band_noise(parameters['white'], parameters['flicker']) * 1e6:.5g}")
    print(f"transistor_noise_uvrms = {parameters['transistor_noise_uvrms']:.5g}")
    print(f"idd_ua = {parameters['idd'] * 1e6:.5g}")
    print(f"lsb_mv = {lsb * 1e3:.6g}")
    print(f"superposition_lsb = {fit_error:.4g}")
    print(f"error_code = {code}")
    print(f"error_lsb = {error:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
