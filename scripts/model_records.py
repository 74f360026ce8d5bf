"""Long model records: full-code staircase and output noise"""

import argparse
import math
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import linearity, model  # noqa: E402
from measure.waveform import read_columns, read_values  # noqa: E402

OSDI = ROOT / "build" / "model" / "kirtrim.osdi"
WRAPPER = ROOT / "model" / "kirtrim_model.spice"
DUT = ("xdut vdd 0 iref vref d7 d6 d5 d4 d3 d2 d1 d0 out kirtrim_model w0={model_w0} w1={model_w1}"
       " w2={model_w2} w3={model_w3} w4={model_w4} w5={model_w5} w6={model_w6} w7={model_w7}"
       " offset={model_offset} tau={model_tau} nwhite={model_nwhite} nflicker={model_nflicker}"
       " idd={model_idd}")
HOLD = 4e-6
EDGE = 0.2e-9
LIMIT_LSB = 0.2
NOISE_RATE = 250e3
NOISE_LENGTH = 2.0
NOISE_SEED = 20261224
NOISE_TOLERANCE = 0.10


def run(folder, lines):
    """Run a deck on the model in plain ngspice"""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n")
    print(f"records: simulating {folder}", flush=True)
    with open(folder / "deck.log", "w") as log:
        process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "deck.log").read_text().lower()
    if process.returncode or "error" in text or "aborted" in text:
        raise RuntimeError(f"ngspice failed in {folder}, see deck.log")


def common(bench):
    return [f".include {bench / 'header.spice'}", f".include {WRAPPER}",
            f".include {bench / 'parameters.spice'}", DUT,
            "vdd vdd 0 {vdd}", f".include {ROOT / 'benches/reference_current.spice'}",
            "xiref vdd iref iref_level reference_current", "viref_level iref_level 0 1", "cload out 0 {cload}"]


def bit_source(bit):
    """PWL of one code bit over the staircase, through 2 kOhm"""
    points = [(0.0, 0)]
    for code in range(1, linearity.CODES):
        level = code >> bit & 1
        if level != (code - 1) >> bit & 1:
            points += [(code * HOLD, 1 - level), (code * HOLD + EDGE, level)]
    pairs = " ".join(f"{time:.10g} {{vdd * {level}}}" for time, level in points)
    return [f"vd{bit} d{bit}s 0 pwl({pairs})", f"rd{bit} d{bit}s d{bit} 2k"]


def staircase(bench, out):
    lines = ["* kirtrim model staircase, all 256 codes", *common(bench),
             "vrefsrc vrefsrc 0 {vref}", "rref vrefsrc vref 1k"]
    for bit in range(linearity.BITS):
        lines += bit_source(bit)
    end = linearity.CODES * HOLD
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", "save out",
              f"tran 10n {end:.6g} 0 20n", "wrdata staircase.txt v(out)", ".endc", ".end"]
    run(out, lines)

    # sample the end of every hold
    rows = read_columns(out / "staircase.txt", 1)
    times = numpy.array([row[0] for row in rows])
    values = numpy.array([row[1] for row in rows])
    samples = numpy.interp([(code + 1) * HOLD - 50e-9 for code in range(linearity.CODES)], times, values)
    simulated = [float(value) for value in samples]
    measured = model.read_sweep(bench / "transistor" / "sweep.txt")

    codes = list(range(linearity.CODES))
    results = {}
    for name, volts in (("transistor", measured), ("model", simulated)):
        lsb, dnl, inl = linearity.transfer(codes, volts)
        results[name] = (lsb, linearity.worst(dnl), linearity.worst(inl))
    error, code, _ = model.agreement(measured, simulated)

    print("| Figure | Transistors, DC | Model, staircase |")
    print("|---|---|---|")
    print(f"| LSB (mV) | {results['transistor'][0] * 1e3:.5g} | {results['model'][0] * 1e3:.5g} |")
    for index, name in ((1, "DNL"), (2, "INL")):
        print(f"| worst {name} (LSB) | {results['transistor'][index][0]:.4g} at code {results['transistor'][index][1]}"
              f" | {results['model'][index][0]:.4g} at code {results['model'][index][1]} |")
    print(f"staircase against transistors: worst {error:.4g} LSB at code {code}, limit {LIMIT_LSB} LSB")
    return error <= LIMIT_LSB


def noise_samples(white, flicker, count, rate, seed):
    """Seeded Gaussian noise of density white + flicker / f inside 1 Hz to 100 kHz, periodic over the record"""
    generator = numpy.random.default_rng(seed)
    frequencies = numpy.fft.rfftfreq(count, 1 / rate)
    low, high = model.NOISE_BAND
    inside = (frequencies >= low) & (frequencies <= high)
    density = numpy.zeros_like(frequencies)
    density[inside] = white + flicker / frequencies[inside]

    # one-sided density to bins of a real series: power per bin is density x rate / count
    scale = numpy.sqrt(density * rate * count / 2)
    spectrum = scale * (generator.standard_normal(len(frequencies)) + 1j * generator.standard_normal(len(frequencies))) / math.sqrt(2)
    return numpy.fft.irfft(spectrum, count)


def band_rms(values, rate):
    count = len(values)
    spectrum = numpy.fft.rfft(values - numpy.mean(values))
    frequencies = numpy.fft.rfftfreq(count, 1 / rate)
    low, high = model.NOISE_BAND
    inside = (frequencies >= low) & (frequencies <= high)
    power = 2 * numpy.sum(numpy.abs(spectrum[inside]) ** 2) / count ** 2
    return math.sqrt(power)


def noise(bench, out):
    values = {}
    for line in (bench / "parameters.spice").read_text().splitlines():
        if line.startswith(".param "):
            name, _, value = line[len(".param "):].partition("=")
            values[name] = float(value)
    white, flicker = values["model_nwhite"], values["model_nflicker"]
    (transistor,) = read_values(bench / "points" / "noise_total.txt", ["noise_uvrms"])
    count = int(NOISE_RATE * NOISE_LENGTH)
    print(f"records: {count} noise samples at {NOISE_RATE / 1e3:g} kHz, seed {NOISE_SEED}, "
          f"{math.sqrt(white) * 1e9:.4g} nV/rtHz white, {math.sqrt(flicker) * 1e9:.4g} nV/rtHz at 1 Hz", flush=True)
    source = noise_samples(white, flicker, count, NOISE_RATE, NOISE_SEED)
    out.mkdir(parents=True, exist_ok=True)
    step = 1 / NOISE_RATE
    with open(out / "vref_noise.txt", "w") as handle:
        for index, value in enumerate(source):
            handle.write(f"{index * step:.10e} {value:.6e}\n")

    # noise enters at VREF, which the model passes to OUT with unit gain
    lines = ["* kirtrim model output noise record", *common(bench),
             "anoise %v([noise]) noisefile",
             ".model noisefile filesource (file=\"vref_noise.txt\" amploffset=[0] amplscale=[1]"
             " timeoffset=0 timescale=1 timerelative=false amplstep=true)",
             "vrefsrc vrefsrc noise {vref}", "rref vrefsrc vref 1k",
             "vd7 d7s 0 {vdd}", "rd7 d7s d7 2k"]
    lines += [f"vd{bit} d{bit}s 0 0\nrd{bit} d{bit}s d{bit} 2k" for bit in range(7)]
    end = (count - 1) * step
    lines += [".control", f"pre_osdi {OSDI}", "set num_threads=1", "save out",
              f"tran {step:.6g} {end + step:.10g} 0 {step / 4:.6g}", "wrdata record.txt v(out)",
              ".endc", ".end"]
    run(out, lines)

    # Every sample is held for one step, and the output is read in the middle of each hold,
    # where the pole has settled. A record resampled across the steps loses high frequencies.
    rows = read_columns(out / "record.txt", 1)
    times = numpy.array([row[0] for row in rows])
    if times[-1] < end + 0.5 * step:
        raise RuntimeError(f"record stops at {times[-1]:g} s, before {end + 0.5 * step:g} s")
    record = numpy.interp((numpy.arange(count) + 0.5) * step, times, numpy.array([row[1] for row in rows]))
    measured = band_rms(record, NOISE_RATE) * 1e6
    injected = band_rms(source, NOISE_RATE) * 1e6
    fitted = model.band_noise(white, flicker) * 1e6
    print("| Figure | uVrms, 1 Hz to 100 kHz |")
    print("|---|---|")
    print(f"| transistors, .noise at code 128 | {transistor:.4g} |")
    print(f"| model fit, white plus flicker | {fitted:.4g} |")
    print(f"| seeded source at VREF | {injected:.4g} |")
    print(f"| model output record | {measured:.4g} |")
    error = measured / transistor - 1
    print(f"record against transistors: {error * 100:+.2f} %, limit {NOISE_TOLERANCE * 100:g} %")
    return abs(error) <= NOISE_TOLERANCE


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=["staircase", "noise"])
    parser.add_argument("bench", type=Path, help="folder of a model bench run at tt")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    arguments.bench = arguments.bench.resolve()
    arguments.out = arguments.out.resolve()
    for name in ("header.spice", "parameters.spice"):
        if not (arguments.bench / name).is_file():
            print(f"records: no {name} in {arguments.bench}", file=sys.stderr)
            return 1
    try:
        passed = (staircase if arguments.record == "staircase" else noise)(arguments.bench, arguments.out)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"records: {arguments.record} {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
