"""Datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import ScalarFormatter

from measure.loop import LoopError, level_files, loop_figures
from measure.settle import SettleError, final_value, settling_time, step_instant
from measure.waveform import (
    WaveformError,
    read_loop_gain,
    read_model_step,
    read_noise_density,
    read_step,
    read_supply_gain,
)

RUNS = Path("build/signoff/follower/spec")
PVT_RECORD = Path("runs/pvt.txt")
DOC = Path("doc")
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
COLOURS = dict(zip(CORNERS, ["C0", "C1", "C2", "C3", "C4"]))

# Limits drawn on the plots
GBW_MIN_MHZ = 8
PHASE_MARGIN_MIN_DEG = 55
PSRR_MIN_DB = 20
PSRR_AT_HZ = 500e3
PSRR_STRETCH_DB = 50
PSRR_STRETCH_AT_HZ = 10e3
SETTLE_MAX_NS = 500
SPREAD_MAX = 1.3
BAND_V = 1e-3

# Sweeps the benches must cover
PSRR_SPAN_HZ = (1e3, 100e6)
NOISE_SPAN_HZ = (1e3, 10e6)

# Step windows in ns from the source's 50% point
STEP_WINDOW_NS = (-50, 600)
ERROR_RANGE_MV = 5

LIMIT = dict(color="black", linestyle="--", linewidth=0.8)
GRID = dict(linewidth=0.3)


class PlotError(Exception):
    pass


def run_folder(runs, bench, corner):
    folder = runs / bench / corner
    if not folder.is_dir():
        raise PlotError(f"run folder {folder} is missing")
    return folder


def check_span(path, frequency, span):
    low, high = span
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise PlotError(
            f"{path}: sweep spans {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz, "
            f"{low:.6g} Hz to {high:.6g} Hz is needed"
        )


def new_figure(rows=2):
    figure, axes = plt.subplots(rows, 1, figsize=(6, 5), sharex=True)
    return figure, axes


def save(figure, runs, target):
    """Name the runs under the plot and write it."""
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.01, 0.008, f"runs: {runs}", fontsize=6, color="grey")
    figure.savefig(target, dpi=90)
    plt.close(figure)
    print(f"plots: wrote {target} ({Path(target).stat().st_size // 1024} kB)")


# Loop gain against input level

def loop_curve(runs, corner):
    levels, ugf, margin = [], [], []
    for level, path in sorted(level_files(run_folder(runs, "loop", corner)).items()):
        try:
            figures = loop_figures(*read_loop_gain(path))
        except LoopError as error:
            raise PlotError(f"{path}: {error}") from None
        levels.append(level / 1000)
        ugf.append(figures.ugf_hz / 1e6)
        margin.append(figures.phase_margin_deg)
    return levels, ugf, margin


def plot_loop(runs, target):
    figure, (top, bottom) = new_figure()
    for corner in CORNERS:
        print(f"plots: loop gain at {corner}")
        levels, ugf, margin = loop_curve(runs, corner)
        top.plot(levels, ugf, color=COLOURS[corner], label=corner)
        bottom.plot(levels, margin, color=COLOURS[corner], label=corner)
    top.axhline(GBW_MIN_MHZ, label=f"limit {GBW_MIN_MHZ} MHz", **LIMIT)
    bottom.axhline(PHASE_MARGIN_MIN_DEG, label=f"limit {PHASE_MARGIN_MIN_DEG} deg", **LIMIT)

    # Leave room under the limits for the legends
    top.set_ylim(bottom=0)
    bottom.set_ylim(bottom=PHASE_MARGIN_MIN_DEG - 15)
    top.set_ylabel("unity-gain frequency (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("input level (V)")
    top.legend(fontsize=7, ncol=3, loc="lower center")
    bottom.legend(handles=bottom.get_lines()[-1:], fontsize=7, loc="lower center")
    top.grid(True, **GRID)
    bottom.grid(True, **GRID)
    save(figure, runs, target)


# Step response

def plot_step(runs, target):
    figure, (top, bottom) = new_figure()
    for corner in CORNERS:
        print(f"plots: step at {corner}")
        path = run_folder(runs, "step", corner) / "step.data"
        time, source, output = read_step(path)
        try:
            start = step_instant(time, source, BAND_V)
            settle = settling_time(time, source, output, BAND_V)
        except SettleError as error:
            raise PlotError(f"{path}: {error}") from None
        final = final_value(time, output)
        since = (time - start) * 1e9

        # Draw the source once, it is the same at every corner
        if corner == CORNERS[0]:
            top.plot(since, source, color="grey", linewidth=0.8, label="source")
        top.plot(since, output, color=COLOURS[corner], linewidth=1, label=corner)
        bottom.plot(since, (output - final) * 1000, color=COLOURS[corner], linewidth=1,
                    label=f"{corner}, {settle * 1e9:.0f} ns")

    bottom.axhspan(-BAND_V * 1000, BAND_V * 1000, color="grey", alpha=0.25, label="1 mV band")
    bottom.axvline(SETTLE_MAX_NS, label=f"limit {SETTLE_MAX_NS} ns", **LIMIT)
    bottom.set_xlim(*STEP_WINDOW_NS)
    bottom.set_ylim(-ERROR_RANGE_MV, ERROR_RANGE_MV)
    top.set_ylabel("voltage (V)")
    bottom.set_ylabel("out minus final (mV)")
    bottom.set_xlabel("time from the source's 50% point (ns)")
    top.legend(fontsize=7, ncol=2, loc="lower right")
    bottom.legend(fontsize=7, ncol=2, loc="upper right", title="settled to 1 mV", title_fontsize=7)
    top.grid(True, **GRID)
    bottom.grid(True, **GRID)
    save(figure, runs, target)


# Supply rejection

def plot_psrr(runs, target):
    figure, axis = plt.subplots(figsize=(6, 5))
    for corner in CORNERS:
        print(f"plots: supply rejection at {corner}")
        path = run_folder(runs, "supply", corner) / "psrr.data"
        frequency, gain = read_supply_gain(path)
        check_span(path, frequency, PSRR_SPAN_HZ)
        axis.semilogx(frequency, -20 * np.log10(gain), color=COLOURS[corner], label=corner)

    axis.plot([PSRR_AT_HZ], [PSRR_MIN_DB], marker="^", markersize=8, color="black", linestyle="none",
              label=f"limit {PSRR_MIN_DB} dB at {PSRR_AT_HZ / 1e3:.0f} kHz")
    axis.plot([PSRR_STRETCH_AT_HZ], [PSRR_STRETCH_DB], marker="^", markersize=8, color="black",
              markerfacecolor="none", linestyle="none",
              label=f"stretch goal {PSRR_STRETCH_DB} dB at {PSRR_STRETCH_AT_HZ / 1e3:.0f} kHz")
    axis.axvline(PSRR_AT_HZ, color="black", linestyle=":", linewidth=0.8)
    axis.set_xlim(*PSRR_SPAN_HZ)
    axis.set_xlabel("ripple frequency (Hz)")
    axis.set_ylabel("supply rejection (dB)")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", **GRID)
    save(figure, runs, target)


# Output noise

def plot_noise(runs, target):
    print("plots: output noise at tt")
    path = run_folder(runs, "noise", "tt") / "noise.data"
    frequency, density = read_noise_density(path)
    check_span(path, frequency, NOISE_SPAN_HZ)

    # Integrate the density over the sweep for the legend
    power = density ** 2
    total_uv = np.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)) * 1e6

    figure, axis = plt.subplots(figsize=(6, 5))
    axis.loglog(frequency, density * 1e9, color=COLOURS["tt"],
                label=f"tt, follower alone, {total_uv:.0f} uV rms from 1 kHz to 10 MHz")
    axis.set_xlim(*NOISE_SPAN_HZ)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise density (nV/rtHz)")
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(ScalarFormatter())
    axis.tick_params(axis="y", which="both", labelsize=8)
    axis.legend(fontsize=7)
    axis.grid(True, which="both", **GRID)
    save(figure, runs, target)


# Model against transistors

def plot_model_step(runs, target):
    figure, (top, bottom) = new_figure()
    for corner in CORNERS:
        print(f"plots: model step at {corner}")
        path = run_folder(runs, "model", corner) / "model_step.data"
        time, model, transistor = read_model_step(path)
        since = time * 1e9
        top.plot(since, transistor, color=COLOURS[corner], linewidth=1, label=corner)
        top.plot(since, model, color=COLOURS[corner], linewidth=1, linestyle="--")
        bottom.plot(since, (model - transistor) * 1000, color=COLOURS[corner], linewidth=1, label=corner)

    # Key the line styles once
    top.plot([], [], color="grey", label="transistors")
    top.plot([], [], color="grey", linestyle="--", label="model")
    bottom.set_xlim(*STEP_WINDOW_NS)
    top.set_ylabel("output (V)")
    bottom.set_ylabel("model minus transistors (mV)")
    bottom.set_xlabel("time from the source's 50% point (ns)")
    top.legend(fontsize=7, ncol=2, loc="lower right")
    bottom.legend(fontsize=7, ncol=3)
    top.grid(True, **GRID)
    bottom.grid(True, **GRID)
    save(figure, runs, target)


# Spread over the PVT grid

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
PVT_NETLISTS = {"schematic": "-", "extracted": "--"}
PVT_SUPPLIES = {1.62: "o", 1.98: "s"}


def read_pvt(record):
    """Spread by netlist, process and supply, as (temperature, spread) pairs from a make pvt record."""
    if not Path(record).is_file():
        raise PlotError(f"{record} is missing, run make pvt first")
    points = {}
    for number, line in enumerate(Path(record).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            netlist, process, vdd, temperature = fields[0], fields[2], float(fields[3]), float(fields[4])
            figures = dict(field.split("=", 1) for field in fields[6:])
            spread = float(figures["spread"])
        except (IndexError, ValueError, KeyError) as error:
            raise PlotError(f"{record} line {number}: unreadable ({error})") from None
        if netlist not in PVT_NETLISTS or process not in PROCESSES or vdd not in PVT_SUPPLIES:
            raise PlotError(f"{record} line {number}: unknown netlist, process or supply")
        points.setdefault((netlist, process, vdd), []).append((temperature, spread))
    if not points:
        raise PlotError(f"{record} holds no grid point")
    return points


def plot_pvt(record, target):
    print(f"plots: spread over the PVT grid from {record}")
    points = read_pvt(record)
    figure, axis = plt.subplots(figsize=(6, 4))
    colours = dict(zip(PROCESSES, ["C0", "C1", "C2", "C3", "C4"]))
    for (netlist, process, vdd), values in sorted(points.items()):
        temperatures, spreads = zip(*sorted(values))
        axis.plot(temperatures, spreads, PVT_NETLISTS[netlist], marker=PVT_SUPPLIES[vdd], color=colours[process],
                  linewidth=0.9, markersize=4)
    limit = axis.axhline(SPREAD_MAX, **LIMIT)

    # Name the colours, line styles and markers once each
    handles = [plt.Line2D([], [], color=colours[process], label=process) for process in PROCESSES]
    handles += [plt.Line2D([], [], color="grey", linestyle=style, label=netlist)
                for netlist, style in PVT_NETLISTS.items()]
    handles += [plt.Line2D([], [], color="grey", marker=marker, linestyle="", label=f"{vdd:.2f} V")
                for vdd, marker in PVT_SUPPLIES.items()]
    handles.append(plt.Line2D([], [], label=f"limit {SPREAD_MAX}", **LIMIT))
    axis.legend(handles=handles, fontsize=6, ncol=5, loc="lower center", bbox_to_anchor=(0.5, 1.0))
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("GBW spread over the input range")
    axis.grid(True, **GRID)
    save(figure, record, target)


PLOTS = [
    ("loop_vs_input.png", plot_loop),
    ("step.png", plot_step),
    ("psrr.png", plot_psrr),
    ("noise.png", plot_noise),
    ("model_step.png", plot_model_step),
]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc.plots", description="Datasheet plots from the sign-off runs.")
    parser.add_argument("--runs", type=Path, default=RUNS, metavar="FOLDER",
                        help=f"bench run folders, <bench>/<corner>/ (default {RUNS})")
    parser.add_argument("--out", type=Path, default=DOC, metavar="FOLDER", help=f"folder for the PNGs (default {DOC})")
    parser.add_argument("--pvt", type=Path, default=PVT_RECORD, metavar="FILE",
                        help=f"record of make pvt (default {PVT_RECORD})")
    arguments = parser.parse_args(argv)

    if not arguments.runs.is_dir():
        print(f"plots: error: runs folder {arguments.runs} is missing, run the sign-off first", file=sys.stderr)
        return 1
    if not arguments.out.is_dir():
        print(f"plots: error: output folder {arguments.out} is missing", file=sys.stderr)
        return 1

    # Draw every plot that can be drawn, then fail on the others
    failed = []
    for name, draw in PLOTS:
        try:
            draw(arguments.runs, arguments.out / name)
        except (PlotError, WaveformError, LoopError) as error:
            print(f"plots: error: {name} not drawn: {error}", file=sys.stderr)
            plt.close("all")
            failed.append(name)
    try:
        plot_pvt(arguments.pvt, arguments.out / "spread_pvt.png")
    except PlotError as error:
        print(f"plots: error: spread_pvt.png not drawn: {error}", file=sys.stderr)
        plt.close("all")
        failed.append("spread_pvt.png")

    if failed:
        print(f"plots: FAILED: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"plots: all written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
