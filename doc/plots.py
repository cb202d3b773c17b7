#!/usr/bin/env python3
"""Datasheet plots from the records of the last sign-off run."""

import argparse
import csv
import io
import math
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import numpy as np
from PIL import Image, PngImagePlugin

matplotlib.use("Agg")

ROOT = Path(__file__).resolve().parent.parent
SWEEP_COLUMNS = ["corner", "sweep", "leak_ua", "leak_phase_deg", "ref_vppd", "cancel_db", "settle_us"]
SWEEPS = {
    "level": ("leak_ua", "leakage current per side (uA)", "leakage level"),
    "phase": ("leak_phase_deg", "leakage phase from I (deg)", "leakage phase"),
    "amplitude": ("ref_vppd", "reference amplitude (Vppd)", "reference amplitude"),
}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class DataError(Exception):
    pass


def run_folder(spec, bench):
    """The bench's run at tt without mismatch, or its first sample where the run has none."""
    plain = spec / bench / "tt"
    if plain.is_dir():
        return plain, "tt without mismatch"
    samples = sorted(spec.glob(f"{bench}/tt_sample_*"), key=lambda path: int(path.name.rpartition("_")[2]))
    if samples:
        return samples[0], "tt " + samples[0].name[3:].replace("_", " ")
    raise DataError(f"no run of bench {bench} at tt under {spec}")


def netlist(folder):
    """Which drawn blocks the run simulated from their extraction, in words."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise DataError(f"cannot read {path}")
    extracted = []
    for line in path.read_text().splitlines():
        match = re.match(r"\* kilnull_(\w+), extracted by ", line)
        if match:
            block = re.sub(r"^integrator_\w+$", "integrator", match[1])
            if block not in extracted:
                extracted.append(block)
    if not extracted:
        return "schematic"
    return "extracted " + " and ".join(extracted)


def spice_number(text):
    text = text.strip().strip("{}").lower()
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text)
    if not match:
        raise DataError(f"cannot read '{text}' as a number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def deck_params(folder):
    """Release, end of the fast range, stop time and reference frequency of a run deck."""
    path = folder / "run.sp"
    if not path.is_file():
        raise DataError(f"cannot read {path}")
    params = {}
    for line in path.read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line[6:]):
                params[name.lower()] = value
        elif match := re.match(r"\s*set\s+stop\s*=\s*(\S+)", line):
            params["stop"] = match[1]
    numbers = {}
    for name in ("release", "fast_end", "stop"):
        if name not in params:
            raise DataError(f"{path} sets no {name}")
        numbers[name] = spice_number(params[name])

    # reference frequency from the I tone's source
    match = re.search(r"(?im)^vrip\s.*\bsin\s*\(\s*\S+\s+\S+\s+(\S+)", path.read_text())
    if not match:
        raise DataError(f"{path} has no sine source vrip")
    numbers["tone"] = spice_number(match[1])
    return numbers


def read_table(path, names, header=True):
    if not path.is_file():
        raise DataError(f"cannot read {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if header:
        found = lines[0].split() if lines else []
        if found != names:
            raise DataError(f"{path} has columns {' '.join(found) or 'none'}, expected {' '.join(names)}")
        lines = lines[1:]
    rows = []
    for number, line in enumerate(lines, 2 if header else 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != len(names) or not all(map(math.isfinite, values)):
            raise DataError(f"{path} line {number} is not {len(names)} finite numbers: {line.strip()}")
        rows.append(values)
    if len(rows) < 3:
        raise DataError(f"{path} holds no data")
    return {name: column for name, column in zip(names, np.array(rows).T)}


def uniform_step(times, path):
    steps = np.diff(times)
    if steps.min() <= 0 or steps.max() > 1.001 * steps.min():
        raise DataError(f"{path} is not on a uniform time grid")
    return steps.mean()


def running_integral(times, values):
    return np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])


def cycle_amplitude(times, values, tone, ends):
    """One-cycle DFT amplitude at the tone over the period before each end, by the trapezoid rule."""
    omega = 2 * math.pi * tone
    period = 1 / tone
    parts = []
    for phasor in (np.cos, np.sin):
        integral = running_integral(times, values * phasor(omega * times))
        parts.append(np.interp(ends, times, integral) - np.interp(ends - period, times, integral))
    return 2 / period * np.hypot(*parts)


def shown(path):
    path = path.resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def save(figure, path, source, title):
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()

    # A palette of 128 colours keeps each picture well under 80 kB.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    text = PngImagePlugin.PngInfo()
    text.add_text("Description", f"Generated by doc/plots.py from {shown(source)}: {title.replace(chr(10), ', ')}")
    image.save(path, optimize=True, pnginfo=text)
    print(f"plots: {shown(path)}")


def acquisition(spec):
    folder, where = run_folder(spec, "slice")
    if where != "tt without mismatch":
        raise DataError(f"the slice bench has no run without mismatch at tt under {spec}")
    path = folder / "slice.dat"
    table = read_table(path, ["time", "outd", "wi", "wq", "vcore", "vwcm", "power", "gate", "outcm"])
    events = deck_params(folder)
    times = table["time"]
    uniform_step(times, path)

    tone = events["tone"]
    ends = np.arange(times[0] + 1 / tone, times[-1] + 1e-12, 10e-9)
    residual = cycle_amplitude(times, table["outd"], tone, ends)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    top.semilogy(ends * 1e6, residual * 1e3, color="tab:red")
    top.set_ylabel("residual (mV)")
    bottom.plot(times * 1e6, table["wi"] * 1e3, label="wi")
    bottom.plot(times * 1e6, table["wq"] * 1e3, label="wq")
    bottom.set_ylabel("weight (mV)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="lower right")
    for axis in (top, bottom):
        axis.grid(True, which="both", alpha=0.3)
        for name in ("release", "fast_end"):
            axis.axvline(events[name] * 1e6, color="grey", linestyle="--", linewidth=0.8)
    for name, label in (("release", "clear released"), ("fast_end", "tracking range")):
        top.annotate(label, (events[name] * 1e6, 0), xycoords=("data", "axes fraction"),
                     xytext=(3, 4), textcoords="offset points", fontsize=8, color="grey")
    bottom.set_xlim(0, events["stop"] * 1e6)
    title = f"Acquisition and range change\nslice bench, {where}, {netlist(folder)}"
    return [(figure, "kilnull_acquisition.png", path, title)]


def vga_spectrum(spec):
    folder, where = run_folder(spec, "vga")
    path = folder / "vga.dat"
    table = read_table(path, ["time", "plus", "minus"])
    times = table["time"]
    step = uniform_step(times, path)

    # The last sample closes the window and would count twice in the DFT.
    count = len(times) - 1
    frequencies = np.fft.rfftfreq(count, step)
    figure, axes = plt.subplots(1, 2, figsize=(8, 5), sharey=True)
    for axis, name, label in zip(axes, ("plus", "minus"), ("weight at plus full scale", "weight at minus full scale")):
        spectrum = np.abs(np.fft.rfft(table[name][:count])) * 2 / count
        peaks = np.sort(frequencies[np.argsort(spectrum[1:])[-2:] + 1])
        spacing = peaks[1] - peaks[0]
        level = 20 * np.log10(np.maximum(spectrum, 1e-30) / spectrum.max())
        shown = (frequencies > peaks[0] - 4 * spacing) & (frequencies < peaks[1] + 4 * spacing)
        axis.vlines(frequencies[shown] / 1e6, -160, level[shown], color="tab:blue", linewidth=1.2)
        axis.plot(frequencies[shown] / 1e6, level[shown], "o", color="tab:blue", markersize=3)
        axis.set_ylim(-160, 10)
        axis.set_title(label, fontsize=9)
        axis.set_xlabel("frequency (MHz)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("level (dBc)")
    title = f"VGA two-tone spectrum at the TIA output\nvga bench, {where}, {netlist(folder)}"
    return [(figure, "kilnull_vga_spectrum.png", path, title)]


def noise_spectrum(spec):
    folder, where = run_folder(spec, "noise_spectrum")
    path = folder / "noise_spectrum.dat"
    table = read_table(path, ["frequency", "in_pa"], header=False)
    if (table["frequency"] <= 0).any() or (table["in_pa"] <= 0).any():
        raise DataError(f"{path} holds a frequency or a noise density that is not positive")
    figure, axis = plt.subplots(figsize=(8, 5))
    axis.loglog(table["frequency"], table["in_pa"], color="tab:blue")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise current (pA/rtHz)")
    axis.grid(True, which="both", alpha=0.3)
    title = f"Input-referred differential noise current at the TIA node, an estimate from .noise\nnoise_spectrum bench, {where}, {netlist(folder)}"
    return [(figure, "kilnull_noise.png", path, title)]


def read_sweeps(path):
    if not path.is_file():
        raise DataError(f"cannot read {path}")
    with open(path, newline="") as stream:
        reader = csv.reader(line for line in stream if not line.startswith("#"))
        header = next(reader, [])
        if header != SWEEP_COLUMNS:
            raise DataError(f"{path} has columns {','.join(header) or 'none'}, expected {','.join(SWEEP_COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, 2):
            if len(fields) != len(SWEEP_COLUMNS) or fields[1] not in SWEEPS:
                raise DataError(f"{path} line {number} cannot be read: {','.join(fields)}")
            # a settling time of "none": the residual did not settle within the record
            try:
                values = [float(field) for field in fields[2:6]]
                values.append(math.nan if fields[6] == "none" else float(fields[6]))
            except ValueError:
                raise DataError(f"{path} line {number} has a field that is not a number: {','.join(fields)}") from None
            if not all(map(math.isfinite, values[:4])) or not (fields[6] == "none" or math.isfinite(values[4])):
                raise DataError(f"{path} line {number} has a value that is not finite")
            rows.append(dict(zip(SWEEP_COLUMNS, fields[:2] + values)))
    missing = [sweep for sweep in SWEEPS if not any(row["sweep"] == sweep for row in rows)]
    if missing:
        raise DataError(f"{path} has no {' or '.join(missing)} sweep")
    return rows


def sweeps(path):
    rows = read_sweeps(path)
    drawn = []
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    for sweep, (column, label, words) in SWEEPS.items():
        figure, (left, right) = plt.subplots(1, 2, figsize=(8, 5))
        for corner in corners:
            chosen = sorted((row for row in rows if row["sweep"] == sweep and row["corner"] == corner), key=lambda row: row[column])
            if not chosen:
                raise DataError(f"{path} has no {sweep} sweep at {corner}")
            x = [row[column] for row in chosen]
            left.plot(x, [row["cancel_db"] for row in chosen], "o-", markersize=3, label=corner)
            right.plot(x, [row["settle_us"] for row in chosen], "o-", markersize=3, label=corner)
            unsettled = [row[column] for row in chosen if math.isnan(row["settle_us"])]
            if unsettled:
                right.plot(unsettled, [0.0] * len(unsettled), "x", color=right.lines[-1].get_color())
        left.set_ylabel("fast-range cancellation (dB)")
        right.set_ylabel("fast-range settling (us), x: not settled")
        for axis in (left, right):
            axis.set_xlabel(label)
            axis.grid(True, alpha=0.3)
        left.legend()
        title = f"Fast-range cancellation and settling against the {words}\nreal-number model at {', '.join(corners)}"
        drawn.append((figure, f"kilnull_sweep_{sweep}.png", path, title))
    return drawn


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", type=Path, default=ROOT / "build/signoff/kilnull/spec", help="spec folder of the run")
    parser.add_argument("--noise-spec", type=Path, default=ROOT / "build/datasheet/spec", help="spec folder of the noise_spectrum run")
    parser.add_argument("--sweeps", type=Path, default=ROOT / "doc/sweeps.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args()
    if not args.spec.is_dir():
        print(f"plots: cannot read {args.spec}; run signoff first", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)

    # Every input is read before any picture is written, so a failed run leaves doc/ as it was.
    try:
        drawn = acquisition(args.spec) + vga_spectrum(args.spec) + noise_spectrum(args.noise_spec) + sweeps(args.sweeps)
    except DataError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for figure, name, source, title in drawn:
        save(figure, args.out / name, source, title)
    return 0


if __name__ == "__main__":
    sys.exit(main())
