"""Loop bench over the PVT grid"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from tools.crossings import corner_table

CONFIG = Path("signoff/follower.toml")
WORK = Path("build/pvt")
RECORD = Path("runs/pvt.txt")
COMMAND = "make pvt"

PROCESSES = ["tt", "ss", "ff", "sf", "fs"]
TEMPERATURES = [-40, 27, 105]

# Low supply goes with res and cap high and high supply with them low, as
# at the corners of the locked file
SUPPLIES = [(1.62, "high"), (1.98, "low")]

# Figures of a grid point, with their labels in the record
FIGURES = {
    "gbw_spread": "spread", "gbw_min_mhz": "gbw", "plateau_ratio": "plateau",
    "pm_min_deg": "pm", "gain_margin_db": "gm", "gain_mid_db": "gain_mid",
    "gbw_min_at_mv": "min_at", "gbw_max_at_mv": "max_at",
}
FIGURE_LINE = re.compile(r"^loop (\w+): (.*)$")


class PvtError(Exception):
    pass


def point_name(process, temperature, vdd):
    """Grid point name such as fs_m40_1v62."""
    sign = "m" if temperature < 0 else ""
    return f"{process}_{sign}{abs(temperature)}_{str(vdd).replace('.', 'v')}"


def grid():
    """Every point of the grid as a corner of the configuration, processes outermost."""
    points = []
    for process in PROCESSES:
        for temperature in TEMPERATURES:
            for vdd, passives in SUPPLIES:
                points.append({"name": point_name(process, temperature, vdd), "process": process,
                               "vdd": vdd, "temp": temperature, "res": passives, "cap": passives})
    return points


def grid_names():
    return [point["name"] for point in grid()]


def corners_text(points):
    return "\n".join(corner_table(point) + "\n" for point in points)


def without_rows(text):
    """A configuration's text without its own rows and faults.

    signoff sim runs every row of a bench at each corner it is given, so a
    row with an at table or samples would repeat the bench there. The
    locked rows, which the configuration includes, stay.
    """
    kept, keep = [], True
    for line in text.splitlines():
        if line.startswith("["):
            keep = line.strip() not in ("[[spec]]", "[[fault]]")
        if keep:
            kept.append(line)
    return "\n".join(kept)


def write_config(target, config=CONFIG, points=None):
    """A copy of the configuration without its own rows, with the grid points added as corners."""
    name = target.stem
    text = [f"# PVT grid points, written by tools/pvt.py from {config} without its own rows",
            f'name = "{name}"', without_rows(Path(config).read_text()), ""]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(text) + "\n" + corners_text(points or grid()))
    return target


def parse_line(text):
    """Figures of one loop line that signoff printed."""
    figures = {}
    for item in text.split(", "):
        name, _, value = item.partition("=")
        if name in FIGURES:
            try:
                figures[name] = float(value)
            except ValueError:
                raise PvtError(f"unreadable figure '{item}'") from None
    return figures


def read_figures(output, names, folder):
    """Figures of every grid point from signoff's output, the long lines from each run's post log."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name = match.group(1)
        if re.search(r" and \d+ more$", match.group(2)):
            log = folder / "spec" / "loop" / name / "post.log"
            text = ", ".join(item.replace(" = ", "=") for item in log.read_text().splitlines() if " = " in item)
            figures[name] = parse_line(text)
        else:
            figures[name] = parse_line(match.group(2))
    return figures


def run_grid(netlist, jobs, signoff):
    """Loop bench at every grid point on one netlist, schematic or extracted."""
    config = write_config(WORK / f"follower_pvt_{netlist}.toml")
    folder = WORK / netlist
    command = [signoff, "sim", str(config), "loop", "--corner", ",".join(grid_names()),
               "--samples", "0", "-j", str(jobs), "--out", str(folder)]
    if netlist == "schematic":
        command.append("--schematic")
    print(f"pvt: {' '.join(command)}", flush=True)

    # A missed row makes signoff exit 1, so each point is judged by its figures
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (WORK / f"{netlist}.log").write_text(result.stdout + result.stderr)
    figures = read_figures(result.stdout, grid_names(), folder)
    missing = [name for name in grid_names() if set(FIGURES) - set(figures.get(name, {}))]
    return figures, missing


def record_lines(netlist, figures):
    lines = []
    for point in grid():
        values = figures[point["name"]]
        settings = f"{point['process']} {point['vdd']:.2f} {point['temp']:>4} {point['res']:<4}"
        text = " ".join(f"{label}={values[name]:.4g}" for name, label in FIGURES.items())
        lines.append(f"{netlist:<10} {point['name']:<12} {settings} {text}")
    return lines


def worst_lines(netlist, figures):
    """The worst grid point of each figure that a limit bounds."""
    lines = []
    for name, pick in (("gbw_spread", max), ("gbw_min_mhz", min), ("pm_min_deg", min), ("gain_margin_db", min),
                       ("gain_mid_db", min)):
        value, point = pick((values[name], point) for point, values in figures.items())
        lines.append(f"# {netlist}: {FIGURES[name]} worst {value:.4g} at {point}")
    return lines


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    return result.stdout.strip() or "unknown"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools.pvt", description="Run the loop bench over the PVT grid.")
    parser.add_argument("netlists", nargs="*", metavar="NETLIST",
                        help="schematic or extracted, or both (default both)")
    parser.add_argument("-j", "--jobs", type=int, default=6, help="simulations side by side (default 6)")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    arguments = parser.parse_args(argv)
    netlists = arguments.netlists or ["schematic", "extracted"]
    unknown = set(netlists) - {"schematic", "extracted"}
    if unknown:
        parser.error(f"unknown netlists {sorted(unknown)}, schematic or extracted is needed")

    WORK.mkdir(parents=True, exist_ok=True)
    header = [
        f"# {COMMAND}: loop bench at every point of the PVT grid, revision {revision()}",
        "# grid: processes tt ss ff sf fs, -40, 27 and 105 C, 1.62 V with res and cap high and",
        "#   1.98 V with res and cap low; a point is named process_temperature_supply",
        "# columns: netlist, point, process, vdd, temp, res and cap, then spread, gbw (smallest, MHz),",
        "#   plateau (GBW at VDD-0.2 V over GBW at 0.2 V), pm (deg), gm (dB), gain_mid (loop gain",
        "#   at 1 kHz at mid-rail, dB), min_at and max_at (input levels of the smallest and largest GBW, mV)",
    ]
    body, summary, failed = [], [], []
    for netlist in netlists:
        try:
            figures, missing = run_grid(netlist, arguments.jobs, arguments.signoff)
        except (PvtError, OSError) as error:
            print(f"pvt: error: {error}", file=sys.stderr)
            return 1
        if missing:
            failed += [f"{netlist} {name}" for name in missing]
            continue
        body += record_lines(netlist, figures)
        summary += worst_lines(netlist, figures)
        for line in worst_lines(netlist, figures):
            print(f"pvt: {line[2:]}", flush=True)

    if failed:
        print(f"pvt: error: {len(failed)} points printed no full figure line: {', '.join(failed)} "
              f"(logs in {WORK})", file=sys.stderr)
        return 1
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text("\n".join(header + summary + body) + "\n")
    print(f"pvt: wrote {RECORD}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
