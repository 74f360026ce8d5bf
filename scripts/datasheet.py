#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import cmath
import math
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from measure.linearity import read_sweep, transfer  # noqa: E402
from measure.psrr import CODES  # noqa: E402
from measure.stability import loop_gain, read_sweeps  # noqa: E402
from measure.waveform import WaveformError, read_columns, read_values  # noqa: E402
from scripts.crossings import table  # noqa: E402
from scripts.plot import transfer_plot  # noqa: E402

DPI = 80
LIMITS = ROOT / "signoff/kirtrim.limits.toml"


class PlotError(RuntimeError):
    pass


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"datasheet: wrote {output}")


def sample_folders(spec):
    """Folders of the linearity bench's mismatch samples, in seed order"""
    folders = sorted(spec.glob("linearity/tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"{spec}: no mismatch samples of the linearity bench")
    return folders


def mismatch_plot(spec, output, title):
    samples = [folder / "linearity.txt" for folder in sample_folders(spec)]
    figure, (curves, worst) = plt.subplots(2, 1, figsize=(6, 5))
    peaks = []
    for path in samples:
        data = read_sweep(path)
        _, dnl, _ = transfer(data["code"], data["vout"])
        curves.plot(data["code"][1:], dnl, lw=0.5)
        peaks.append(max(abs(value) for value in dnl))
    curves.set_xlabel("code")
    curves.set_ylabel("DNL (LSB)")
    curves.set_title(title, fontsize=9)
    curves.grid(alpha=0.3)
    worst.bar(range(1, len(peaks) + 1), peaks)
    worst.axhline(0.9, color="red", lw=0.8)
    worst.set_xlabel("mismatch sample")
    worst.set_ylabel("worst |DNL| (LSB)")
    worst.set_xticks(range(1, len(peaks) + 1))
    worst.grid(alpha=0.3, axis="y")
    save(figure, output)
    print(f"datasheet: {len(peaks)} samples, worst {max(peaks):.3f} LSB")


def noise_plot(path, output, title):
    rows = read_columns(path, 1)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.loglog([row[0] for row in rows], [row[1] * 1e9 for row in rows], lw=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT noise (nV/rtHz)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    save(figure, output)


def waveform_plot(path, output, title, labels, start=None, end=None, scale=1e6, unit="us"):
    rows = read_columns(path, len(labels))
    if start is not None:
        rows = [row for row in rows if start <= row[0] <= end]
    if not rows:
        raise PlotError(f"{path}: no samples in the window")
    figure, axis = plt.subplots(figsize=(6, 3))
    for column, label in enumerate(labels, start=1):
        axis.plot([row[0] * scale for row in rows], [row[column] for row in rows], lw=1, label=label)
    axis.set_xlabel(f"time ({unit})")
    axis.set_ylabel("V")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    if len(labels) > 1:
        axis.legend(fontsize=8)
    save(figure, output)


def loop_plot(path, code, output, title):
    sweeps = read_sweeps(path)
    if not 0 <= code < len(sweeps):
        raise PlotError(f"{path}: code {code} not among {len(sweeps)} sweeps")
    loop = [(frequency, value) for frequency, value in loop_gain(sweeps[code]) if cmath.isfinite(value)]
    frequency = [point[0] for point in loop]
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    gain.semilogx(frequency, [20 * math.log10(abs(point[1])) for point in loop], lw=1)
    gain.axhline(0, color="grey", lw=0.6)
    gain.set_ylabel("|L| (dB)")
    gain.set_title(title, fontsize=9)
    phase.semilogx(frequency, [math.degrees(cmath.phase(point[1])) for point in loop], lw=1)
    phase.axhline(-180 + 55, color="red", lw=0.6)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    save(figure, output)


def psrr_plot(spec, output, title, code=255):
    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner in ("tt", "slow", "fast", "rhigh"):
        sweeps = read_sweeps(spec / "psrr" / corner / "psrr_vdd.txt")
        if len(sweeps) != len(CODES):
            raise PlotError(f"psrr at {corner}: {len(sweeps)} sweeps, expected {len(CODES)}")
        sweep = sweeps[CODES.index(code)]
        axis.semilogx([point[0] for point in sweep],
                      [-20 * math.log10(abs(point[1])) for point in sweep], lw=1, label=corner)
    axis.axhline(30, color="red", lw=0.6)
    axis.axvline(100e3, color="grey", lw=0.6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("-20 log|V(OUT)/V(VDD)| (dB)")
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    save(figure, output)


def psrr_table(spec, output, label, run):
    """The rejection at DC, 10 kHz and 100 kHz for each code and corner, as reStructuredText"""
    lines = [f".. Generated by scripts/datasheet.py (make datasheet) from {run}. Do not edit it by hand.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Code",
             "     - DC (dB)", "     - 10 kHz (dB)", "     - 100 kHz (dB)"]
    for corner in ("tt", "slow", "fast", "rhigh"):
        figures = read_values(spec / "psrr" / corner / "post.log",
                              [f"psrr_code{code}_{point}_db" for code in CODES for point in ("dc", "10k", "100k")])
        for index, code in enumerate(CODES):
            lines += [f"   * - {corner}", f"     - {code}"]
            lines += [f"     - {value:.1f}" for value in figures[3 * index:3 * index + 3]]
    lines += ["", f"The figures come from {label}, with 1 V of AC on VDD.", ""]
    Path(output).write_text("\n".join(lines))
    print(f"datasheet: wrote {output}")


def limits(path):
    """Corner names, and the sample count of the linearity rows that have samples"""
    data = tomllib.loads(Path(path).read_text())
    counts = {row["samples"] for row in data["spec"]
              if row["figure"].startswith("linearity.") and row.get("samples")}
    if len(counts) != 1:
        raise PlotError(f"{path}: expected one sample count for the linearity rows, read {sorted(counts)}")
    return [corner["name"] for corner in data["corner"]], counts.pop()


def spread(values):
    """Mean and sample standard deviation"""
    return statistics.mean(values), statistics.stdev(values)


def farthest(values, centre):
    """The value farthest from a centre, and its index"""
    index = max(range(len(values)), key=lambda position: abs(values[position] - centre))
    return values[index], index


def spreads_table(spec, output, label, run, limits_path=None):
    """LSB and offset at each corner, and their spread over the mismatch samples, as reStructuredText"""
    corners, count = limits(limits_path or LIMITS)

    # every corner's own run
    at_corner = {}
    for corner in corners:
        at_corner[corner] = read_values(spec / "linearity" / corner / "post.log", ["lsb_mv", "offset_mv"])
        print(f"datasheet: {corner}, lsb_mv = {at_corner[corner][0]:.5g}, "
              f"offset_mv = {at_corner[corner][1]:.4g}")

    # the mismatch samples
    folders = sample_folders(spec)
    if len(folders) != count:
        raise PlotError(f"{spec}: {len(folders)} mismatch samples of the linearity bench, expected {count}")
    lsbs, offsets = [], []
    for folder in folders:
        lsb, offset = read_values(folder / "post.log", ["lsb_mv", "offset_mv"])
        lsbs.append(lsb)
        offsets.append(offset)
    numbers = [int(folder.name.rsplit("_", 1)[1]) for folder in folders]
    offset_mean, offset_sigma = spread(offsets)
    lsb_mean, lsb_sigma = spread(lsbs)
    offset_worst, offset_index = farthest(offsets, 0.0)
    lsb_worst, lsb_index = farthest(lsbs, lsb_mean)
    print(f"datasheet: {count} samples, offset_mv mean {offset_mean:.3f}, sigma {offset_sigma:.3f}, "
          f"worst {offset_worst:.3f}; lsb_mv mean {lsb_mean:.4f}, sigma {lsb_sigma:.4f} "
          f"({lsb_sigma / lsb_mean * 100:.3f} %), farthest {lsb_worst:.4f}")

    text = [f".. Generated by scripts/datasheet.py (make datasheet) from {run}. Do not edit it by hand.", ""]
    text += table(["Figure"] + corners,
                      [["LSB (mV)"] + [f"{at_corner[corner][0]:.4f}" for corner in corners],
                       ["offset at code 0 (mV)"] + [f"{at_corner[corner][1]:.3f}" for corner in corners]]).splitlines()
    text += ["", f"The corners' figures come from {label}, without mismatch.", ""]
    text += table(
        [f"Over {count} mismatch samples at tt", "Mean", "Sigma", "Worst", "Worst sample"],
        [["offset at code 0 (mV)", f"{offset_mean:.3f}", f"{offset_sigma:.3f}", f"{offset_worst:.3f}",
          numbers[offset_index]],
         ["LSB (mV)", f"{lsb_mean:.4f}", f"{lsb_sigma:.4f}", f"{lsb_worst:.4f}", numbers[lsb_index]],
         ["LSB less the mean LSB (%)", "", f"{lsb_sigma / lsb_mean * 100:.3f}",
          f"{(lsb_worst / lsb_mean - 1) * 100:+.3f}", numbers[lsb_index]]]).splitlines()
    text += ["", f"The samples come from {label}. Sigma is the sample standard deviation. The worst offset is the "
             "largest in magnitude, and the worst LSB the one farthest from the mean.", ""]
    Path(output).write_text("\n".join(text))
    print(f"datasheet: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff output folder, such as build/signoff/kirtrim")
    parser.add_argument("--label", required=True, help="the run, as the titles name it")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--only", choices=["plots", "spreads"], help="write only the plots or only the spreads table")
    arguments = parser.parse_args()
    spec = Path(arguments.run) / "spec"
    out = Path(arguments.out)
    label = arguments.label
    try:
        out.mkdir(parents=True, exist_ok=True)
        if arguments.only != "plots":
            spreads_table(spec, out / "datasheet_spreads.rst", label, arguments.run)
        if arguments.only == "spreads":
            return 0

        # transfer and mismatch at typical
        transfer_plot(spec / "linearity/tt/linearity.txt", out / "datasheet_transfer.png",
                      f"transfer, DNL, INL at tt, extracted DAC, {label}")
        mismatch_plot(spec, out / "datasheet_mismatch.png",
                      f"DNL of 20 mismatch samples at tt, extracted DAC, {label}")

        # noise, step and start-up
        noise_plot(spec / "noise/tt/noise_spectrum.txt", out / "datasheet_noise.png",
                   f"output noise at code 128, tt, {label}")
        (load,) = read_values(spec / "settling/tt/settling_reference.txt", ["t_load"])
        waveform_plot(spec / "settling/tt/settling.txt", out / "datasheet_step.png",
                      f"code 127 to 128 into 10 pF at tt, {label}", ["OUT"], load - 0.1e-6, load + 1e-6)
        waveform_plot(spec / "startup/tt/startup.txt", out / "datasheet_startup.png",
                      f"start-up at code 128, tt, {label}", ["OUT", "VG"])

        # OTA loop at its worst code
        (code,) = read_values(spec / "stability/tt/post.log", ["pm_ota_code"])
        code = int(code)
        loop_plot(spec / "stability/tt/stability_ota.txt", code, out / "datasheet_loop.png",
                  f"OTA loop gain at code {code}, tt, {label}")

        # supply rejection at full scale
        psrr_plot(spec, out / "datasheet_psrr.png", f"rejection from VDD at code 255, extracted DAC, {label}")
        psrr_table(spec, out / "datasheet_psrr.rst", label, arguments.run)
    except (OSError, ValueError, WaveformError, PlotError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
