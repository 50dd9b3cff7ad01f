"""Crossing-corner runs"""

import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from doc.op_table import TableError, corner_rows, device_table, read_figures

CONFIGS = [Path("signoff/follower.toml"), Path("signoff/follower_schematic.toml")]
WORK = Path("build/crossings")
RECORD = Path("runs/crossings.txt")
COMMAND = "make crossings"

# Each corner takes its transistor models from process and its resistor and
# capacitor models from res and cap, as the corners of the locked file do.
CROSSINGS = [
    {"name": "ss_cold_rc_low", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_hot_rc_high", "process": "ff", "vdd": 1.98, "temp": 105, "res": "high", "cap": "high"},
    {"name": "ff_hot_low_supply", "process": "ff", "vdd": 1.62, "temp": 105, "res": "low", "cap": "low"},
]


class CrossingError(Exception):
    pass


def bench_names(config):
    """Benches of a configuration and of the files it includes, in order."""
    with open(config, "rb") as file:
        settings = tomllib.load(file)
    included = settings.get("include", [])
    if isinstance(included, str):
        included = [included]
    names = []
    for path in included:
        names += bench_names(Path(path))
    names += [bench["name"] for bench in settings.get("bench", [])]
    return names


def corner_table(corner):
    lines = ["[[corner]]"]
    for key, value in corner.items():
        lines.append(f'{key} = "{value}"' if isinstance(value, str) else f"{key} = {value}")
    return "\n".join(lines)


def write_config(config):
    """A configuration that includes the given one and adds the crossing corners."""
    target = WORK / f"{config.stem}_crossings.toml"
    text = [
        "# Crossing corners, written by tools/crossings.py",
        f'include = "{config}"',
        f'name = "{config.stem}_crossings"',
        "",
    ]
    text += [corner_table(corner) + "\n" for corner in CROSSINGS]
    target.write_text("\n".join(text))
    return target


def run_config(config, jobs, signoff):
    """Run every bench of one configuration once at each crossing, and return its output lines."""
    benches = bench_names(config)
    if not benches:
        raise CrossingError(f"{config} has no bench")
    generated = write_config(config)
    corners = ",".join(corner["name"] for corner in CROSSINGS)
    command = [
        signoff, "sim", str(generated), *benches,
        "--corner", corners, "--samples", "0", "-j", str(jobs),
        "--out", str(WORK / config.stem),
    ]
    print(f"crossings: {' '.join(command)}", flush=True)

    # A missed row makes signoff exit 1, so the status is not used here.
    # Each run is judged below from the figures that it printed.
    result = subprocess.run(command, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    for line in lines:
        print(f"  {line}")
    return benches, lines


def missing_runs(benches, lines):
    """Bench and corner pairs whose run printed no figure."""
    missing = []
    for bench in benches:
        for corner in CROSSINGS:
            pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner['name'])}( mismatch)?: [a-z0-9_]+=")
            if not any(pattern.match(line) for line in lines):
                missing.append(f"{bench} at {corner['name']}")
    return missing


def op_tables():
    """Operating-point tables at the crossings, which the printed op_table line cuts short."""
    lines = ["", "## Operating points at the crossings (Id in uA, |Vds| minus Vds,sat in mV)"]
    for corner in CROSSINGS:
        log = WORK / "follower_schematic" / "spec" / "op_table" / corner["name"] / "run.log"
        lines += ["", corner["name"]]
        lines += device_table(corner_rows(read_figures(log), corner["name"]))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools.crossings", description="Run every bench at the crossing corners.")
    parser.add_argument("-j", "--jobs", type=int, default=3, help="simulations side by side (default 3)")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    arguments = parser.parse_args(argv)

    WORK.mkdir(parents=True, exist_ok=True)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    record = [f"# {COMMAND}: every bench of {' and '.join(map(str, CONFIGS))} once at three crossing corners"]
    for corner in CROSSINGS:
        settings = ", ".join(f"{key} {value}" for key, value in corner.items() if key != "name")
        record.append(f"# {corner['name']}: {settings}")
    record.append("# Rows limited to tt elsewhere are judged here too. Mismatch rows are left out.")
    record.append("# 'Configured netlists' in signoff's last line means the netlists that the")
    record.append("# configuration names: the extracted layout where it gives one.")

    missing = []
    try:
        for config in CONFIGS:
            benches, lines = run_config(config, arguments.jobs, arguments.signoff)
            record += ["", f"## {config}"]
            # signoff names the netlists it simulated (extracted or schematic)
            # in its last line, after the runs' folder is cut off.
            record += [line.split("; runs in")[0] if line.startswith("Not a sign-off") else line for line in lines]
            missing += missing_runs(benches, lines)
        if not any(run.startswith("op_table ") for run in missing):
            record += op_tables()
    except (CrossingError, TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"crossings: error: {error}", file=sys.stderr)
        return 1

    if missing:
        record += ["", "## Runs that printed no figure"] + missing
    RECORD.write_text("\n".join(record) + "\n")
    print(f"crossings: wrote {RECORD}")

    if missing:
        print(f"crossings: {len(missing)} runs printed no figure: {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
