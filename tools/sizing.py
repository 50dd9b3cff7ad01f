"""Recorded sizing sweeps"""

import argparse
import concurrent.futures
import hashlib
import itertools
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from doc.op_table import TableError, read_figures
from tools.crossings import corner_table
from tools.pvt import grid as pvt_grid
from tools.pvt import grid_names, without_rows

TABLE = Path("tools/sizing.toml")
WORK = Path("build/sizing")
RECORD = Path("runs/sizing.txt")
LEAVES = Path("xschem")

# Files that a point's copy of the project needs to netlist and simulate
COPIED = ["spice", "benches", "measure", "model", "signoff", "layout", "Makefile", "benches.mk"]

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
CROSSING = {"name": "ss_cold_rc_low", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"}

# Points of the PVT grid where the loop runs at every sizing point: the
# fast-pfet corners at -40 C, which the spread row of the cold end holds
COLD = ["fs_m40_1v62", "ff_m40_1v98"]

# Corner of the loop's mismatch samples, whose worst sample is kept
MISMATCH_CORNER = "fs_hot"

# Benches of a point: configuration, corners and sample count. Loop,
# follow and op_table run at every point, with the hand-over and the model
# at ss_cold, where their rows have the least margin, and the others when
# the point asks for every row.
BENCHES = {
    "loop": ("follower", CORNERS + [CROSSING["name"]], 0),
    "follow": ("follower", CORNERS, 0),
    "op_table": ("follower_schematic", CORNERS, 0),
    "handover": ("follower_schematic", ["ss_cold"], 0),
    "model": ("follower", ["ss_cold"], 0),
}
EVERY_ROW = {
    "supply": ("follower", CORNERS, 0),
    "offset": ("follower", ["tt"], 30),
    "step": ("follower", CORNERS, 0),
    "quiescent": ("follower", ["tt"], 0),
    "noise": ("follower", ["tt"], 0),
    "startup": ("follower", CORNERS, 0),
    "model": ("follower", CORNERS, 0),
    "handover": ("follower_schematic", CORNERS, 0),
    "output_zero": ("follower_schematic", CORNERS, 0),
}

# Short labels of the figures kept in the record, by bench. Loop and
# op_table keep only these, and the other benches keep every figure but
# the dropped ones, under its own name where it has no label.
LABELS = {
    "loop": {
        "gbw_min_mhz": "gbw", "gbw_spread": "spread", "pm_min_deg": "pm", "gain_margin_db": "gm",
        "gain_min_db": "gain", "gbw_min_at_mv": "min_at", "gbw_max_at_mv": "max_at",
        "peak_over_low_plateau": "peak_lo", "low_end_loss": "loss_lo",
        "peak_over_high_plateau": "peak_hi", "high_end_loss": "loss_hi",
        "low_end_loss_mid": "loss_lo_mid", "high_end_loss_mid": "loss_hi_mid",
        "gbw_spread_inner": "spread_inner", "plateau_ratio": "plateau", "gain_mid_db": "gain_mid",
    },
    "follow": {"error_mv": "follow", "error_at_mv": "follow_at"},
    "handover": {"overlap_mv": "overlap", "ring_gain": "ring"},
    "model": {"settle_error_pct": "model_error"},
    "offset": {"low_mv": "offset_lo", "mid_mv": "offset_mid", "high_mv": "offset_hi"},
    "op_table": {
        "mo1_mid_id_ua": "idle", "mo1_high_margin_mv": "o1_hi_m", "mo2_low_margin_mv": "o2_lo_m",
        "msrc2_mid_margin_mv": "src_m", "mcp2_mid_margin_mv": "casc_m", "mcp2_high_id_ua": "ab_hi",
    },
}
DROPPED = {"loop": "all others", "follow": {"error_max", "error_time", "error_in"}, "op_table": "all others",
           "offset": "all others"}

FIGURE_LINE = re.compile(r"^(\w+) (\w+)( mismatch)?: (.*)$")
MORE = re.compile(r" and \d+ more$")
SAMPLES = re.compile(r"([-+0-9.eE]+)\.\.([-+0-9.eE]+)\(sigma ([-+0-9.eE]+)\)")
SIZE_KEYS = {"transistor": ("W", "L", "nf"), "resistor": ("L",), "capacitor": ("W", "L")}


class SizingError(Exception):
    pass


@dataclass
class Point:
    name: str
    sizes: dict
    every_row: bool = False
    note: str = ""
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    loop_corners: list = field(default_factory=lambda: list(COLD))
    mismatch_samples: int = 0


# Size table

def load_table(path, names, error=None):
    """A TOML table that may hold only the named arrays of tables."""
    with open(path, "rb") as file:
        table = tomllib.load(file)
    unknown = set(table) - set(names)
    if unknown:
        raise (error or SizingError)(f"{path}: unknown tables {sorted(unknown)}")
    return table


def read_table(path):
    """Named points and sweeps of the table, expanded in order."""
    table = load_table(path, {"point", "sweep"})

    points = {}
    for entry in table.get("point", []):
        name = entry.get("name")
        if not name or name in points:
            raise SizingError(f"{path}: a point needs a name of its own ({name!r})")
        if "base" in entry and entry["base"] not in points:
            raise SizingError(f"{path}: point {name} has no base point {entry['base']!r}")
        base = points[entry["base"]].sizes if "base" in entry else {}
        sizes = dict(base)
        sizes.update(entry.get("sizes", {}))
        check_sizes(name, sizes)
        points[name] = Point(name, sizes, entry.get("every_row", False), entry.get("note", ""))

    for entry in table.get("sweep", []):
        name = entry.get("name")
        if not name:
            raise SizingError(f"{path}: a sweep needs a name")
        if entry.get("base") not in points:
            raise SizingError(f"{path}: sweep {name} has no base point {entry.get('base')!r}")
        base = points[entry["base"]]
        for index, change in enumerate(expand_sweep(entry), start=1):
            point_name = f"{name}.{index}"
            if point_name in points:
                raise SizingError(f"{path}: point {point_name} is defined twice")
            sizes = dict(base.sizes)
            sizes.update(change)
            check_sizes(point_name, sizes)
            points[point_name] = Point(point_name, sizes, entry.get("every_row", False), entry.get("note", ""))
    return points


def expand_sweep(entry):
    """Change sets of a sweep: a list under vary, or every combination under grid."""
    if "vary" in entry and "grid" in entry:
        raise SizingError(f"sweep {entry['name']} has both vary and grid")
    if "vary" in entry:
        return [dict(change) for change in entry["vary"]]
    if "grid" in entry:
        keys = list(entry["grid"])
        return [dict(zip(keys, values)) for values in itertools.product(*(entry["grid"][key] for key in keys))]
    raise SizingError(f"sweep {entry['name']} has neither vary nor grid")


def check_sizes(name, sizes):
    for key, values in sizes.items():
        if not isinstance(values, list) or not values or not all(
                isinstance(value, (int, float)) and not isinstance(value, bool) for value in values):
            raise SizingError(f"point {name}: {key} needs a list of numbers, not {values!r}")


def size_text(sizes):
    return " ".join(f"{key.replace(' ', ',')}={'/'.join(plain(value) for value in values)}"
                    for key, values in sizes.items())


def plain(value):
    return f"{value:g}" if isinstance(value, float) else str(value)


# Leaf editing

def instance_block(text, name):
    """Start and end of the attribute block of one instance in a schematic."""
    match = re.search(rf"^C \{{([^}}]*)\}} [-\d. ]+\{{name={re.escape(name)}(?=[\s}}])", text, re.M)
    if not match:
        return None
    start = match.start()
    end = text.index("}", match.end())
    return start, end + 1, match.group(1)


def kind_of(symbol):
    if "cap_mim" in symbol:
        return "capacitor"
    if "res_" in symbol:
        return "resistor"
    if "fet" in symbol:
        return "transistor"
    raise SizingError(f"symbol {symbol} is not a transistor, resistor or capacitor")


def set_size(leaves, name, values):
    """Write one instance's sizes into whichever leaf holds it."""
    found = [(leaf, instance_block(text, name)) for leaf, text in leaves.items()]
    found = [(leaf, block) for leaf, block in found if block]
    if len(found) != 1:
        raise SizingError(f"instance {name} is in {len(found)} leaves, one is needed")
    leaf, (start, end, symbol) = found[0]
    keys = SIZE_KEYS[kind_of(symbol)]
    if not isinstance(values, list) or len(values) != len(keys):
        raise SizingError(f"{name} takes a list of {'/'.join(keys)}, {values!r} was given")

    block = leaves[leaf][start:end]
    for key, value in zip(keys, values):
        block, count = re.subn(rf"(?<=[\s{{]){key}=[^\s}}]+", f"{key}={plain(value)}", block)
        if count != 1:
            raise SizingError(f"{name} has {count} {key}= attributes in {leaf}, one is needed")
    leaves[leaf] = leaves[leaf][:start] + block + leaves[leaf][end:]


def write_leaves(source, target, sizes):
    leaves = {path.name: path.read_text() for path in sorted(source.glob("*.sch"))}
    for key, values in sizes.items():
        for name in key.split():
            set_size(leaves, name, values)
    for leaf, text in leaves.items():
        (target / leaf).write_text(text)


def leaves_digest():
    digest = hashlib.sha256()
    for path in sorted(LEAVES.glob("*.sch")):
        digest.update(path.name.encode() + path.read_bytes())
    return digest.hexdigest()[:10]


# Runs

def prepare(point):
    """A copy of the project with the point's leaves, its netlists and configurations."""
    root = WORK / point.name
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)
    # Take the benches and measurement code as committed, so that work in
    # progress on them does not leak into a point. The leaves are read as
    # they stand, because a point's sizes are written over them.
    archive = subprocess.run(["git", "archive", "HEAD", *COPIED], stdin=subprocess.DEVNULL, capture_output=True)
    if archive.returncode != 0:
        raise SizingError(f"git archive failed: {archive.stderr.decode(errors='replace').strip()}")
    subprocess.run(["tar", "-x", "-C", str(root)], input=archive.stdout, check=True)
    shutil.copytree(LEAVES, root / LEAVES)
    write_leaves(LEAVES, root / LEAVES, point.sizes)

    # The follower's own rows repeat the loop at -40 C and under mismatch, so
    # its copy leaves them out and the point asks for those runs itself
    for config in ("follower", "follower_schematic"):
        source = f"signoff/{config}.toml"
        if config == "follower":
            corners = "\n\n".join(corner_table(corner) for corner in [CROSSING] + pvt_grid())
            text = f"{without_rows((root / source).read_text())}\n\n{corners}\n"
        else:
            text = f'include = "{source}"\n'
        (root / "signoff" / f"sizing_{config}.toml").write_text(
            f'# Written by tools/sizing.py\nname = "sizing_{config}"\n{text}')

    netlists = [f"build/netlist/{leaf.stem}.spice" for leaf in sorted(LEAVES.glob("*.sch"))]
    result = subprocess.run(["make", "-s", *netlists, "build/netlist/follower_amp.spice"], cwd=root,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise SizingError(f"netlists of {point.name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return root


def run_bench(root, bench, config, corners, samples, jobs, signoff, label=None):
    label = label or bench
    parallel = min(jobs, len(corners) * (samples + 1))
    command = [signoff, "sim", f"signoff/sizing_{config}.toml", bench, "--corner", ",".join(corners),
               "--samples", str(samples), "-j", str(parallel), "--out", f"runs_{label}"]
    if config == "follower":
        command.append("--schematic")

    # A missed row makes signoff exit 1, so each run is judged by its figure line
    result = subprocess.run(command, cwd=root, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    (root / f"{label}.log").write_text(result.stdout + result.stderr)
    figures, errors = {}, {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == bench:
            corner = match.group(2)
            try:
                # Read a line that signoff shortened from the corner's own log.
                # A mismatch run's line gives ranges, which no log holds.
                if MORE.search(match.group(4)):
                    if match.group(3):
                        raise SizingError("the mismatch line is cut short")
                    figures[corner] = log_figures(root / f"runs_{label}" / "spec" / bench / corner / "run.log")
                else:
                    figures[corner] = parse_figures(match.group(4))
            except (SizingError, OSError) as error:
                errors[corner] = str(error)
    return figures, errors


def log_figures(log):
    """Every 'name = number' line of one run log."""
    try:
        return read_figures(log)
    except TableError as error:
        raise SizingError(str(error)) from None


def parse_figures(text):
    """Figures of one line. A mismatch run gives each figure's sigma, and its range as NAME_low and NAME_high."""
    figures = {}
    for item in text.split(", "):
        name, _, value = item.partition("=")
        spread = SAMPLES.fullmatch(value)
        try:
            if spread:
                figures[name] = float(spread.group(3))
                figures[f"{name}_low"] = float(spread.group(1))
                figures[f"{name}_high"] = float(spread.group(2))
            else:
                figures[name] = float(value)
        except ValueError:
            raise SizingError(f"unreadable figure '{item}'") from None
    return figures


def kept(bench, figures):
    labels = LABELS.get(bench, {})
    dropped = DROPPED.get(bench, set())
    out = {}
    for name, value in figures.items():
        if name in labels:
            out[labels[name]] = value
        elif dropped != "all others" and name not in dropped:
            out[name] = value
    return out


def mismatch_kept(figures):
    """The worst sample's spread and GBW of a loop mismatch run, and the spread's sigma."""
    try:
        return {"spread_mc": figures["gbw_spread_high"], "gbw_mc": figures["gbw_min_mhz_low"],
                "spread_sigma": figures["gbw_spread"]}
    except KeyError as error:
        raise SizingError(f"the mismatch run gives no range of {error}") from None


def run_point(point, jobs, signoff, offset_samples=0):
    print(f"sizing: {point.name} {size_text(point.sizes)}", flush=True)
    try:
        root = prepare(point)
    except (SizingError, OSError) as error:
        point.failures.append(str(error))
        return point

    benches = dict(BENCHES)
    config, corners, samples = benches["loop"]
    benches["loop"] = (config, corners + [name for name in point.loop_corners if name not in corners], samples)
    if point.every_row:
        benches.update(EVERY_ROW)
    if offset_samples:
        benches["offset"] = ("follower", ["tt"], offset_samples)

    # Loop mismatch runs in a folder of its own, because its nominal run repeats
    runs = [(bench, bench, *setting) for bench, setting in benches.items()]
    if point.mismatch_samples:
        runs.append(("loop", "loop_mismatch", "follower", [MISMATCH_CORNER], point.mismatch_samples))
    for bench, label, config, corners, samples in runs:
        figures, errors = run_bench(root, bench, config, corners, samples, jobs, signoff, label)
        for corner in corners:
            if corner in errors:
                point.failures.append(f"{label} at {corner}: {errors[corner]}")
                continue
            if corner not in figures:
                point.failures.append(f"{label} at {corner} printed no figure line (see {root / (label + '.log')})")
                continue
            try:
                values = mismatch_kept(figures[corner]) if label == "loop_mismatch" else kept(bench, figures[corner])
            except SizingError as error:
                point.failures.append(f"{label} at {corner}: {error}")
                continue
            point.figures.setdefault(corner, {}).update(values)
    return point


# Record

def record_corners():
    """Corners in the order of a record line."""
    return CORNERS + [CROSSING["name"]] + COLD + [name for name in grid_names() if name not in COLD]


def record_line(point, digest):
    parts = [point.name, f"leaves={digest}", f"sizes{{{size_text(point.sizes)}}}"]
    for corner in record_corners():
        if corner in point.figures:
            values = " ".join(f"{name}={value:.4g}" for name, value in point.figures[corner].items())
            parts.append(f"{corner}{{{values}}}")
    if point.failures:
        # Keep a point to one line, whatever a tool printed
        reasons = [" / ".join(line.strip() for line in failure.splitlines() if line.strip())
                   for failure in point.failures]
        parts.append("failed{" + "; ".join(reasons) + "}")
    return " ".join(parts)


def summary(point):
    if point.failures and not point.figures:
        return f"{point.name}: FAILED, {point.failures[0]}"
    worst = []
    for label, pick in (("gbw", min), ("spread", max), ("pm", min), ("gm", min), ("follow", max)):
        values = [(figures[label], corner) for corner, figures in point.figures.items()
                  if label in figures and corner in CORNERS]
        if values:
            value, corner = pick(values)
            worst.append(f"{label} {value:.4g} {corner}")
    crossing = point.figures.get(CROSSING["name"], {})
    if "pm" in crossing:
        worst.append(f"rc_low pm {crossing['pm']:.3g} gm {crossing['gm']:.3g}")
    grid = [(figures["spread"], corner) for corner, figures in point.figures.items()
            if corner in grid_names() and "spread" in figures]
    if grid:
        value, corner = max(grid)
        worst.append(f"grid spread {value:.4g} {corner}")
    mismatch = point.figures.get(MISMATCH_CORNER, {})
    if "spread_mc" in mismatch:
        worst.append(f"mismatch spread {mismatch['spread_mc']:.4g} gbw {mismatch['gbw_mc']:.4g}")
    failed = f", {len(point.failures)} runs failed" if point.failures else ""
    return f"{point.name}: " + ", ".join(worst) + failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools.sizing", description="Run sizing points and record their figures.")
    parser.add_argument("names", nargs="*", help="points or sweeps to run (default every point of the table)")
    parser.add_argument("--table", type=Path, default=TABLE, help=f"size table (default {TABLE})")
    parser.add_argument("-j", "--jobs", type=int, default=6, help="simulations of one bench side by side (default 6)")
    parser.add_argument("-p", "--points", type=int, default=1, help="points run side by side (default 1)")
    parser.add_argument("--every-row", action="store_true", help="run the benches of every row at each point")
    parser.add_argument("--offset-samples", type=int, default=0,
                        help="add the offset bench at tt with this many mismatch samples")
    parser.add_argument("--grid", action="store_true", help="run the loop at every point of the PVT grid")
    parser.add_argument("--mismatch-samples", type=int, default=0,
                        help=f"add the loop at {MISMATCH_CORNER} with this many mismatch samples")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    arguments = parser.parse_args(argv)

    try:
        points = read_table(arguments.table)
    except (SizingError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 1
    chosen = [point for name, point in points.items()
              if not arguments.names or name in arguments.names or name.split(".")[0] in arguments.names]
    for point in chosen:
        point.every_row = point.every_row or arguments.every_row
        point.mismatch_samples = arguments.mismatch_samples
        if arguments.grid:
            point.loop_corners = grid_names()
    if not chosen:
        print(f"sizing: error: no point matches {' '.join(arguments.names)}", file=sys.stderr)
        return 1

    digest = leaves_digest()
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    if not RECORD.exists():
        RECORD.write_text(
            "# make sizing: one line a point, written by tools/sizing.py from tools/sizing.toml\n"
            "# leaves: digest of the xschem leaves that the sizes were written into\n"
            "# sizes: instance=W/L/nf, resistor=L, capacitor=W/L, as written into a copy of the leaves\n"
            "# loop (schematic, five corners, ss_cold_rc_low and PVT grid points): gbw MHz, spread, pm deg, gm dB,\n"
            "#   gain (smallest at 1 kHz) dB, min_at and max_at mV, peak_lo and peak_hi (peak over the\n"
            "#   plateau at 0.2 V and VDD-0.2 V), loss_lo and loss_hi (each plateau over its end),\n"
            "#   loss_lo_mid and loss_hi_mid (mid-rail over each end), spread_inner (0.2 V to VDD-0.2 V),\n"
            "#   plateau (GBW at VDD-0.2 V over GBW at 0.2 V), gain_mid (loop gain at 1 kHz at mid-rail) dB;\n"
            "#   PVT grid points are named as in runs/pvt.txt (make pvt)\n"
            "# loop mismatch at fs_hot: spread_mc and gbw_mc (worst sample), spread_sigma\n"
            "# handover at ss_cold: overlap mV, ring; model at ss_cold: model_error %\n"
            "# follow: largest ramp error mV and the input level in mV where it falls\n"
            "# op_table: idle (O1 at mid-rail) uA, o1_hi_m and o2_lo_m (O1 at VDD-0.1 V, O2 at 0.1 V)\n"
            "#   and src_m and casc_m (P summing source and cascode at mid-rail) as |Vds| less Vds,sat mV,\n"
            "#   ab_hi (P cascode current at VDD-0.1 V) uA\n")

    failed = 0
    WORK.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.points) as pool:
        runs = [pool.submit(run_point, point, arguments.jobs, arguments.signoff, arguments.offset_samples)
                for point in chosen]
        for run in runs:
            point = run.result()
            with RECORD.open("a") as file:
                file.write(record_line(point, digest) + "\n")
            print(f"sizing: {summary(point)}", flush=True)
            failed += bool(point.failures)

    print(f"sizing: {len(chosen)} points recorded in {RECORD}, {failed} with failed runs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
