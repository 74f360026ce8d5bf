#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import cmath
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure.linearity import read_sweep, transfer  # noqa: E402
from measure.psrr import CODES  # noqa: E402
from measure.stability import loop_gain, read_sweeps  # noqa: E402
from measure.waveform import WaveformError, read_columns, read_values  # noqa: E402
from scripts.plot import transfer_plot  # noqa: E402

DPI = 80


class PlotError(RuntimeError):
    pass


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    print(f"datasheet: wrote {output}")


def mismatch_plot(spec, output, title):
    samples = sorted(spec.glob("linearity/tt_sample_*/linearity.txt"),
                     key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if not samples:
        raise PlotError(f"{spec}: no mismatch samples of the linearity bench")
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


def psrr_table(spec):
    """The rejection at DC, 10 kHz and 100 kHz for each code and corner, as a list-table for the datasheet"""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Code",
             "     - DC (dB)", "     - 10 kHz (dB)", "     - 100 kHz (dB)"]
    for corner in ("tt", "slow", "fast", "rhigh"):
        figures = read_values(spec / "psrr" / corner / "post.log",
                              [f"psrr_code{code}_{point}_db" for code in CODES for point in ("dc", "10k", "100k")])
        for index, code in enumerate(CODES):
            lines += [f"   * - {corner}", f"     - {code}"]
            lines += [f"     - {value:.1f}" for value in figures[3 * index:3 * index + 3]]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff output folder, such as build/signoff/kirtrim")
    parser.add_argument("--label", required=True, help="the run, as the titles name it")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    spec = Path(arguments.run) / "spec"
    out = Path(arguments.out)
    label = arguments.label
    try:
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
        print(f"datasheet: supply rejection of {label}, for the datasheet's table")
        print(psrr_table(spec))
    except (OSError, ValueError, WaveformError, PlotError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
