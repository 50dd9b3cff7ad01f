"""Offset Monte Carlo"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

CONFIG = Path("signoff/follower.toml")
WORK = Path("build/offset_mc")
RECORD = Path("runs/offset_mc.txt")
COMMAND = "make offset-mc"
CORNER = "tt"
INPUTS = [("low_mv", "0.2 V"), ("mid_mv", "VDD/2"), ("high_mv", "VDD-0.2 V")]
FIGURE_LINE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(rf"^{CORNER}_sample_(\d+)$")


class OffsetError(Exception):
    pass


def run_samples(samples, jobs, signoff):
    """Run the offset bench for the mismatch samples, and return signoff's row lines."""
    command = [
        signoff, "sim", str(CONFIG), "offset", "--corner", CORNER,
        "--samples", str(samples), "-j", str(jobs), "--out", str(WORK),
    ]
    print(f"offset-mc: {' '.join(command)}", flush=True)
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    for line in lines:
        print(f"  {line}")

    # Judge the runs by their figures, read below, and not by the status:
    # signoff also exits 1 when a sigma row is missed.
    # signoff's last line names the netlists simulated (extracted or
    # schematic); the runs' folder is cut off it.
    return [line.split("; runs in")[0] if line.startswith("Not a sign-off") else line
            for line in lines if line.startswith(("row ", "Not a sign-off"))]


def read_samples(samples):
    """Offset figures of every sample, keyed by sample number."""
    folder = WORK / "spec" / "offset"
    if not folder.is_dir():
        raise OffsetError(f"{folder} is missing")
    values = {}
    for path in sorted(folder.iterdir()):
        match = SAMPLE_FOLDER.match(path.name)
        if not match:
            continue
        figures = {}
        log = path / "run.log"
        if not log.is_file():
            raise OffsetError(f"{log} is missing")
        for line in log.read_text(errors="replace").splitlines():
            figure = FIGURE_LINE.match(line)
            if figure:
                figures[figure.group(1)] = float(figure.group(2))
        for name, _ in INPUTS:
            if name not in figures:
                raise OffsetError(f"{log} has no {name}")
        values[int(match.group(1))] = figures
    if sorted(values) != list(range(1, samples + 1)):
        raise OffsetError(f"found {len(values)} sample runs in {folder}, {samples} were asked for")
    return values


def statistics(values, name):
    """Mean, sigma and the sample furthest from zero for one input."""
    offsets = [(sample, figures[name]) for sample, figures in sorted(values.items())]
    count = len(offsets)
    mean = sum(value for _, value in offsets) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for _, value in offsets) / (count - 1))
    worst_sample, worst = max(offsets, key=lambda item: abs(item[1]))
    return mean, sigma, worst_sample, worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools.offset_mc", description="Offset sigma over fixed-seed mismatch samples.")
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("-j", "--jobs", type=int, default=3, help="simulations side by side (default 3)")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    arguments = parser.parse_args(argv)
    if arguments.samples < 2:
        parser.error("at least 2 samples are needed for a sigma")

    try:
        rows = run_samples(arguments.samples, arguments.jobs, arguments.signoff)
        values = read_samples(arguments.samples)
    except (OffsetError, OSError, ValueError) as error:
        print(f"offset-mc: error: {error}", file=sys.stderr)
        return 1

    # summary table
    record = [
        f"# {COMMAND}: offset bench at {CORNER}, {arguments.samples} mismatch samples with the fixed seeds 1 to {arguments.samples}",
        "# Offset is output minus input. Sigma is the sample standard deviation.",
        "",
        f"{'input':<10} {'mean (mV)':>10} {'sigma (mV)':>11} {'worst (mV)':>11} {'sample':>7}",
    ]
    for name, title in INPUTS:
        mean, sigma, worst_sample, worst = statistics(values, name)
        record.append(f"{title:<10} {mean:>10.3f} {sigma:>11.3f} {worst:>11.3f} {worst_sample:>7}")
    record += ["", "# signoff's rows on the same samples"] + rows

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(record) + "\n")
    print("\n".join(record))
    print(f"offset-mc: wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
