"""Datasheet plots"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from measure.loop import level_files, loop_figures
from measure.settle import settling_time
from measure.waveform import read_loop_gain, read_step

RUN = Path("build/signoff/follower/spec")
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]


def loop_curve(corner):
    levels, ugf, margin = [], [], []
    for level, path in sorted(level_files(RUN / "loop" / corner).items()):
        figures = loop_figures(*read_loop_gain(path))
        levels.append(level / 1000)
        ugf.append(figures.ugf_hz / 1e6)
        margin.append(figures.phase_margin_deg)
    return levels, ugf, margin


def plot_loop(target):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for corner in CORNERS:
        print(f"plots: loop gain at {corner}")
        levels, ugf, margin = loop_curve(corner)
        top.plot(levels, ugf, label=corner)
        bottom.plot(levels, margin, label=corner)
    top.axhline(8, color="grey", linestyle="--", linewidth=0.8)
    bottom.axhline(55, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("unity-gain frequency (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("input level (V)")
    top.legend(fontsize=7, ncol=3)
    top.grid(True, linewidth=0.3)
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def plot_step(target):
    print("plots: step at tt")
    time, source, output = read_step(RUN / "step" / "tt" / "step.data")
    settle = settling_time(time, source, output)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot(time * 1e9, source, label="source", linewidth=0.8)
    top.plot(time * 1e9, output, label="out")
    top.set_ylabel("voltage (V)")
    top.legend(fontsize=7)
    error = (output - output[-1]) * 1000
    bottom.plot(time * 1e9, error)
    bottom.axhspan(-1, 1, color="grey", alpha=0.2)
    bottom.set_ylim(-5, 5)
    bottom.set_ylabel("out minus final (mV)")
    bottom.set_xlabel(f"time (ns), settled to 1 mV in {settle * 1e9:.0f} ns")
    top.grid(True, linewidth=0.3)
    bottom.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    plt.close(figure)


def main():
    if not RUN.is_dir():
        print(f"plots: error: {RUN} is missing, run the sign-off first", file=sys.stderr)
        return 1
    plot_loop("doc/loop_vs_input.png")
    plot_step("doc/step_tt.png")
    print("plots: written to doc/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
