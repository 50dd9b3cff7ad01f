"""Local sizing search"""

import argparse
import concurrent.futures
import math
import random
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tools import sizing

TABLE = Path("tools/sizing_search.toml")

# Size entries that a factor scales, by kind
SCALED = {"W": 0, "L": 1, "area": None}


class SearchError(Exception):
    pass


@dataclass
class Knob:
    key: str
    size: str
    low: float
    high: float


@dataclass
class Search:
    name: str
    base: str
    seed: int
    rounds: int
    children: int
    moves: int
    step: float
    knobs: list
    targets: list
    note: str = ""
    shrink: float = 0.85
    step_min: float = 0.02
    method: str = "random"
    trust: float = 0.15


# Search table

def read_searches(path):
    table = sizing.load_table(path, {"search"}, SearchError)
    searches = {}
    for entry in table.get("search", []):
        name = entry.get("name")
        if not name or name in searches:
            raise SearchError(f"{path}: a search needs a name of its own ({name!r})")
        knobs = []
        for knob in entry.get("knob", []):
            if knob.get("size") not in SCALED:
                raise SearchError(f"search {name}: knob {knob.get('key')} scales {knob.get('size')!r}, "
                                  f"not one of {sorted(SCALED)}")
            if not 0 < knob["low"] <= 1 <= knob["high"]:
                raise SearchError(f"search {name}: knob {knob['key']} needs low <= 1 <= high")
            knobs.append(Knob(knob["key"], knob["size"], knob["low"], knob["high"]))
        if not knobs:
            raise SearchError(f"search {name} has no knob")
        targets = entry.get("target", [])
        for target in targets:
            if set(target) - {"figure", "min", "max", "corners", "samples", "weight"} or "figure" not in target \
                    or not ({"min", "max"} & set(target)):
                raise SearchError(f"search {name}: target {target} needs a figure and a min or max")
            target["corners"] = target_corners(name, target)
        if not targets:
            raise SearchError(f"search {name} has no target")
        method = entry.get("method", "random")
        if method not in ("random", "linear"):
            raise SearchError(f"search {name}: method {method!r} is not random or linear")
        searches[name] = Search(name, entry.get("base", "leaves"), entry.get("seed", 1), entry["rounds"],
                                entry.get("children", 0), entry.get("moves", 3), entry.get("step", 0.15), knobs,
                                targets, entry.get("note", ""), entry.get("shrink", 0.85),
                                entry.get("step_min", 0.02), method, entry.get("trust", 0.15))
    return searches


def target_corners(name, target):
    """Corners of a target, with "grid" standing for every point of the PVT grid."""
    corners = []
    for corner in target.get("corners", sizing.CORNERS):
        corners += sizing.grid_names() if corner == "grid" else [corner]
    known = sizing.CORNERS + [sizing.CROSSING["name"]] + sizing.grid_names()
    unknown = [corner for corner in corners if corner not in known]
    if unknown:
        raise SearchError(f"search {name}: target {target['figure']} names unknown corners {unknown}")
    if "samples" in target and corners != [sizing.MISMATCH_CORNER]:
        raise SearchError(f"search {name}: mismatch samples run at {sizing.MISMATCH_CORNER} alone")
    return corners


def loop_corners(search):
    """Grid points that the targets read, with the cold points that every sizing point runs."""
    named = [corner for target in search.targets for corner in target.get("corners", [])
             if corner in sizing.grid_names()]
    return list(dict.fromkeys(sizing.COLD + named))


def mismatch_samples(search):
    return max((target.get("samples", 0) for target in search.targets), default=0)


# Sizes from factors

def base_sizes(search, points):
    """Sizes of every knob's instances at the base point, read from the leaves where the point is silent."""
    if search.base not in points:
        raise SearchError(f"search {search.name} has no base point {search.base!r}")
    point = points[search.base]
    leaves = {path.name: path.read_text() for path in sorted(sizing.LEAVES.glob("*.sch"))}
    sizes = {}
    for knob in search.knobs:
        for name in knob.key.split():
            sizes[name] = point_size(point.sizes, name) or leaf_size(leaves, name)
    return sizes


def point_size(sizes, name):
    for key, values in sizes.items():
        if name in key.split():
            return list(values)
    return None


def leaf_size(leaves, name):
    for text in leaves.values():
        block = sizing.instance_block(text, name)
        if block:
            start, end, symbol = block
            keys = sizing.SIZE_KEYS[sizing.kind_of(symbol)]
            values = [float(re.search(rf"(?<=[\s{{]){key}=([^\s}}]+)", text[start:end]).group(1))
                      for key in keys]
            return [int(value) if key == "nf" else value for key, value in zip(keys, values)]
    raise SearchError(f"instance {name} is in no leaf")


def scaled(values, size, factor):
    """One instance's sizes with a factor on its width, length or area."""
    out = list(values)
    if len(out) == 1:
        # A resistor has its length only
        if size != "L":
            raise SearchError(f"a resistor scales its L, not {size}")
        out[0] = round(out[0] * factor, 2)
    elif size == "area":
        out[0] = round(out[0] * math.sqrt(factor), 2)
        out[1] = round(out[1] * math.sqrt(factor), 2)
    else:
        out[SCALED[size]] = round(out[SCALED[size]] * factor, 2)
    return out


def sizes_of(search, base, factors):
    """Point sizes for one set of knob factors."""
    sizes = {}
    for knob, factor in zip(search.knobs, factors):
        for name in knob.key.split():
            sizes[name] = scaled(sizes.get(name, base[name]), knob.size, factor)
    return sizes


def point_sizes(start, base, sizes):
    """The base point's sizes with the moved instances taken out of its keys and named once."""
    moved = {name: values for name, values in sizes.items() if values != base[name]}
    out = {}
    for key, values in start.items():
        kept = [name for name in key.split() if name not in moved]
        if kept:
            out[" ".join(kept)] = values
    out.update(moved)
    return out


# Cost

def misses(search, figures):
    """Relative miss of every target at each of its corners, times its weight, with None for a missing figure."""
    out = []
    for target in search.targets:
        weight = target.get("weight", 1)
        for corner in target.get("corners", sizing.CORNERS):
            value = figures.get(corner, {}).get(target["figure"])
            if "max" in target:
                out.append(None if value is None else weight * (value / target["max"] - 1))
            if "min" in target:
                out.append(None if value is None else weight * (1 - value / target["min"]))
    return out


def cost(search, figures, failures):
    """Largest relative miss over the targets, negative when every target has margin."""
    if failures:
        return math.inf
    values = misses(search, figures)
    if any(value is None for value in values):
        return math.inf
    return max(values)


def children(search, parent, step, generator):
    """Factor sets near the parent, each moving a few knobs in log steps."""
    out = []
    for _ in range(search.children):
        factors = list(parent)
        for index in generator.sample(range(len(search.knobs)), min(search.moves, len(search.knobs))):
            knob = search.knobs[index]
            moved = factors[index] * math.exp(generator.gauss(0, step))
            factors[index] = min(knob.high, max(knob.low, moved))
        out.append(factors)
    return out


# Run

def evaluator(search, points, jobs, signoff):
    """A function that runs one set of knob factors as a sizing point, records it and returns its cost."""
    base = base_sizes(search, points)
    digest = sizing.leaves_digest()
    start = points[search.base].sizes

    def evaluate(name, factors):
        sizes = point_sizes(start, base, sizes_of(search, base, factors))
        point = sizing.Point(name, sizes, loop_corners=loop_corners(search),
                             mismatch_samples=mismatch_samples(search))
        point = sizing.run_point(point, jobs, signoff)
        with sizing.RECORD.open("a") as file:
            file.write(sizing.record_line(point, digest) + "\n")
        value = cost(search, point.figures, point.failures)
        print(f"search: {sizing.summary(point)}, cost {value:.4f}", flush=True)
        return value, point

    return evaluate


def run_search(search, points, jobs, parallel, signoff):
    generator = random.Random(search.seed)
    evaluate = evaluator(search, points, jobs, signoff)

    best_factors = [1.0] * len(search.knobs)
    best_cost, best = evaluate(f"{search.name}.r0", best_factors)
    step = search.step
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        for round_index in range(1, search.rounds + 1):
            sets = children(search, best_factors, step, generator)
            runs = [pool.submit(evaluate, f"{search.name}.r{round_index}c{index}", factors)
                    for index, factors in enumerate(sets, start=1)]
            results = [run.result() for run in runs]
            better = [(value, index) for index, (value, _) in enumerate(results) if value < best_cost]
            if better:
                value, index = min(better)
                best_cost, best, best_factors = value, results[index][1], sets[index]
                print(f"search: round {round_index}, best {best.name} at cost {best_cost:.4f}", flush=True)
            else:
                # Narrow the steps after a round that found nothing better
                step = max(search.step_min, step * search.shrink)
                print(f"search: round {round_index}, none better, step {step:.3f}", flush=True)
    print(f"search: {search.name} ends at {best.name}, cost {best_cost:.4f}: {sizing.size_text(best.sizes)}")
    return best, best_cost


# Linear steps

def linear_step(miss, gradient, lower, upper, radius, temperature=0.005, iterations=3000):
    """Log-factor move that minimises the largest predicted miss within the bounds and the trust radius.

    The largest miss is smoothed to a log-sum-exp, which projected gradient
    descent with a halving step minimises; the move of the best largest
    miss seen is kept.
    """
    miss = np.asarray(miss, dtype=float)
    gradient = np.asarray(gradient, dtype=float)
    low = np.maximum(np.asarray(lower, dtype=float), -radius)
    high = np.minimum(np.asarray(upper, dtype=float), radius)

    def smooth(move):
        predicted = miss + gradient @ move
        top = predicted.max()
        weights = np.exp((predicted - top) / temperature)
        return top + temperature * math.log(weights.sum()), gradient.T @ (weights / weights.sum())

    move = np.zeros(len(low))
    best, best_worst = move, miss.max()
    value, slope = smooth(move)
    rate = radius
    for _ in range(iterations):
        trial = np.clip(move - rate * slope, low, high)
        trial_value, trial_slope = smooth(trial)
        if trial_value < value:
            move, value, slope = trial, trial_value, trial_slope
            worst = (miss + gradient @ move).max()
            if worst < best_worst:
                best, best_worst = move, worst
            rate *= 1.2
        else:
            rate *= 0.5
            if rate < 1e-9:
                break
    return best, best_worst


def run_linear(search, points, jobs, parallel, signoff):
    """Steps from a linear model of every target's miss against the log of each knob's factor."""
    evaluate = evaluator(search, points, jobs, signoff)

    factors = np.ones(len(search.knobs))
    best_cost, best = evaluate(f"{search.name}.r0", list(factors))
    if not math.isfinite(best_cost):
        raise SearchError(f"the base point of search {search.name} has no cost")
    radius, gradient, stale = search.trust, None, True
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        for round_index in range(1, search.rounds + 1):
            miss = np.array(misses(search, best.figures), dtype=float)

            # Move each knob by one step, away from a bound it would cross
            if stale:
                moves = []
                for knob, factor in zip(search.knobs, factors):
                    moves.append(search.step if factor * math.exp(search.step) <= knob.high else -search.step)
                sets = [factors * np.exp(np.eye(len(factors))[k] * moves[k]) for k in range(len(factors))]
                runs = [pool.submit(evaluate, f"{search.name}.r{round_index}k{k + 1}", list(values))
                        for k, values in enumerate(sets)]
                gradient = np.zeros((len(miss), len(factors)))
                for k, run in enumerate(runs):
                    value, point = run.result()
                    moved = misses(search, point.figures)
                    if point.failures or any(item is None for item in moved):
                        print(f"search: knob {search.knobs[k].key} {search.knobs[k].size} is held, "
                              f"its step point failed", flush=True)
                        continue
                    gradient[:, k] = (np.array(moved) - miss) / moves[k]
                stale = False

            # Try the model's move at the trust radius and at a half and a quarter of it
            lower = np.log([knob.low for knob in search.knobs]) - np.log(factors)
            upper = np.log([knob.high for knob in search.knobs]) - np.log(factors)
            trials = []
            for scale in (1.0, 0.5, 0.25):
                move, predicted = linear_step(miss, gradient, lower, upper, radius * scale)
                trials.append((factors * np.exp(move), predicted))
                print(f"search: round {round_index}, radius {radius * scale:.3f}, "
                      f"predicted cost {predicted:.4f}", flush=True)
            runs = [pool.submit(evaluate, f"{search.name}.r{round_index}s{j + 1}", list(values))
                    for j, (values, _) in enumerate(trials)]
            results = [run.result() for run in runs]
            value, j = min((value, j) for j, (value, _) in enumerate(results))
            if value < best_cost:
                best_cost, best, factors = value, results[j][1], trials[j][0]
                radius = min(2 * search.trust, radius * (0.5 ** j) * 1.5)
                stale = True
                print(f"search: round {round_index}, best {best.name} at cost {best_cost:.4f}", flush=True)
            else:
                # Keep the model and narrow the region it is trusted in
                radius *= 0.25
                print(f"search: round {round_index}, none better, radius {radius:.3f}", flush=True)
                if radius < search.step_min:
                    break
    print(f"search: {search.name} ends at {best.name}, cost {best_cost:.4f}: {sizing.size_text(best.sizes)}")
    return best, best_cost


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools.sizing_search", description="Search sizes near a point.")
    parser.add_argument("name", help="search of the table to run")
    parser.add_argument("--table", type=Path, default=TABLE, help=f"search table (default {TABLE})")
    parser.add_argument("--points-table", type=Path, default=sizing.TABLE, help="table of the base point")
    parser.add_argument("-j", "--jobs", type=int, default=2, help="simulations of one bench side by side")
    parser.add_argument("-p", "--points", type=int, default=3, help="points run side by side")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    arguments = parser.parse_args(argv)
    try:
        searches = read_searches(arguments.table)
        points = sizing.read_table(arguments.points_table)
        if arguments.name not in searches:
            raise SearchError(f"no search {arguments.name} in {arguments.table}")
        search = searches[arguments.name]
        sizing.WORK.mkdir(parents=True, exist_ok=True)
        run = run_linear if search.method == "linear" else run_search
        best, best_cost = run(search, points, arguments.jobs, arguments.points, arguments.signoff)
    except (SearchError, sizing.SizingError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"search: error: {error}", file=sys.stderr)
        return 1
    return 0 if math.isfinite(best_cost) else 1


if __name__ == "__main__":
    sys.exit(main())
