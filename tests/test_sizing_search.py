"""Sizing search tests"""

import math
import random

import pytest

from tools import sizing, sizing_search
from tools.sizing_search import Knob, Search, SearchError


def search(targets=None, knobs=None, **settings):
    knobs = knobs or [Knob("MO1 MO1_REP", "W", 0.5, 2.0), Knob("R1", "L", 0.7, 1.4), Knob("C1", "area", 0.8, 1.3)]
    targets = targets or [{"figure": "spread", "max": 1.3}, {"figure": "pm", "min": 55}]
    values = {"seed": 1, "rounds": 2, "children": 4, "moves": 2, "step": 0.2}
    values.update(settings)
    return Search("hot", "leaves", values["seed"], values["rounds"], values["children"], values["moves"],
                  values["step"], knobs, targets)


def corners(**by_corner):
    return {corner: dict(by_corner.get(corner, {"spread": 1.2, "pm": 60})) for corner in sizing.CORNERS}


# Search table

TABLE = """
[[search]]
name = "hot"
base = "leaves"
rounds = 3
children = 4
knob = [{ key = "MO1 MO1_REP", size = "W", low = 0.5, high = 2.0 }]
target = [{ figure = "spread", max = 1.3 }, { figure = "pm", min = 55, corners = ["ss_cold_rc_low"] }]
"""


def read(tmp_path, text):
    path = tmp_path / "search.toml"
    path.write_text(text)
    return sizing_search.read_searches(path)


def test_table_gives_knobs_and_targets(tmp_path):
    found = read(tmp_path, TABLE)["hot"]
    assert found.knobs == [Knob("MO1 MO1_REP", "W", 0.5, 2.0)]
    assert found.targets[0] == {"figure": "spread", "max": 1.3, "corners": sizing.CORNERS}
    assert found.targets[1] == {"figure": "pm", "min": 55, "corners": ["ss_cold_rc_low"]}
    assert (found.rounds, found.children, found.moves, found.seed) == (3, 4, 3, 1)


@pytest.mark.parametrize("change, message", [
    (('size = "W"', 'size = "nf"'), "scales 'nf'"),
    (("low = 0.5", "low = 1.2"), "needs low <= 1 <= high"),
    (("high = 2.0", "high = 0.9"), "needs low <= 1 <= high"),
    (('{ figure = "spread", max = 1.3 }, ', ""), None),
    (("max = 1.3", "most = 1.3"), "needs a figure and a min or max"),
    (('knob = [{ key = "MO1 MO1_REP", size = "W", low = 0.5, high = 2.0 }]', ""), "has no knob"),
])
def test_table_refuses(tmp_path, change, message):
    text = TABLE.replace(*change)
    if message is None:
        assert read(tmp_path, text)["hot"].targets == [{"figure": "pm", "min": 55, "corners": ["ss_cold_rc_low"]}]
        return
    with pytest.raises(SearchError, match=message):
        read(tmp_path, text)


def test_table_refuses_unknown_tables(tmp_path):
    with pytest.raises(SearchError, match=r"unknown tables \['point'\]"):
        read(tmp_path, TABLE + '[[point]]\nname = "leaves"\n')


def test_table_refuses_search_without_targets(tmp_path):
    with pytest.raises(SearchError, match="has no target"):
        read(tmp_path, TABLE.split("target =")[0])


# Sizes from factors

@pytest.mark.parametrize("values, size, factor, expected", [
    ([180, 0.5, 36], "W", 1.5, [270, 0.5, 36]),
    ([180, 0.5, 36], "L", 1.5, [180, 0.75, 36]),
    ([20, 20], "area", 4.0, [40, 40]),
    ([20], "L", 0.5, [10]),
])
def test_scaled_sizes(values, size, factor, expected):
    assert sizing_search.scaled(values, size, factor) == expected


def test_resistor_refuses_width():
    with pytest.raises(SearchError, match="scales its L"):
        sizing_search.scaled([20], "W", 2.0)


def test_knobs_on_one_instance_compound():
    knobs = [Knob("MSRC_REF", "W", 0.5, 2.0), Knob("MSRC1 MSRC_REF", "W", 0.5, 2.0)]
    base = {"MSRC_REF": [46.5, 2, 5], "MSRC1": [200, 2, 20]}
    sizes = sizing_search.sizes_of(search(knobs=knobs), base, [2.0, 0.5])
    assert sizes == {"MSRC_REF": [46.5, 2, 5], "MSRC1": [100, 2, 20]}


# Grid and mismatch targets

GRID_TARGETS = """
target = [
  { figure = "spread", max = 1.23, corners = ["grid"] },
  { figure = "spread", max = 1.3, corners = ["fs_m40_1v62", "tt_105_1v98"] },
  { figure = "spread_mc", max = 1.3, corners = ["fs_hot"], samples = 10 },
]
"""


def test_grid_and_mismatch_targets(tmp_path):
    text = TABLE.replace(TABLE[TABLE.index("target = "):], GRID_TARGETS)
    found = read(tmp_path, text)["hot"]
    assert found.targets[0]["corners"] == sizing.grid_names()
    assert len(found.targets[0]["corners"]) == 30
    assert sizing_search.loop_corners(found) == sizing.COLD + [
        name for name in sizing.grid_names() if name not in sizing.COLD]
    assert sizing_search.mismatch_samples(found) == 10


def test_plain_targets_run_the_cold_points_and_no_samples(tmp_path):
    found = read(tmp_path, TABLE)["hot"]
    assert sizing_search.loop_corners(found) == sizing.COLD
    assert sizing_search.mismatch_samples(found) == 0


@pytest.mark.parametrize("target, message", [
    ('{ figure = "spread", max = 1.3, corners = ["fs_cold"] }', r"unknown corners \['fs_cold'\]"),
    ('{ figure = "spread_mc", max = 1.3, corners = ["tt"], samples = 10 }', "run at fs_hot alone"),
    ('{ figure = "spread_mc", max = 1.3, samples = 10 }', "run at fs_hot alone"),
])
def test_grid_and_mismatch_targets_refuse(tmp_path, target, message):
    text = TABLE.replace(TABLE[TABLE.index("target = "):], f"target = [{target}]\n")
    with pytest.raises(SearchError, match=message):
        read(tmp_path, text)


def test_cost_reads_the_worst_mismatch_sample():
    targets = [{"figure": "spread_mc", "max": 1.3, "corners": ["fs_hot"], "samples": 10},
               {"figure": "gbw_mc", "min": 8, "corners": ["fs_hot"], "samples": 10}]
    figures = corners()
    figures["fs_hot"].update(spread_mc=1.43, gbw_mc=8.4)
    assert sizing_search.cost(search(targets=targets), figures, []) == pytest.approx(0.1)
    figures["fs_hot"].update(spread_mc=1.17, gbw_mc=7.2)
    assert sizing_search.cost(search(targets=targets), figures, []) == pytest.approx(0.1)


# Cost

def test_cost_is_largest_relative_miss():
    figures = corners(ff_hot={"spread": 1.365, "pm": 60}, ss_cold={"spread": 1.2, "pm": 44})
    assert sizing_search.cost(search(), figures, []) == pytest.approx(0.2)


def test_cost_takes_worst_in_either_order():
    first = corners(tt={"spread": 1.43, "pm": 60}, fs_hot={"spread": 1.365, "pm": 60})
    second = corners(tt={"spread": 1.365, "pm": 60}, fs_hot={"spread": 1.43, "pm": 60})
    assert sizing_search.cost(search(), first, []) == pytest.approx(0.1)
    assert sizing_search.cost(search(), second, []) == pytest.approx(0.1)


def test_cost_is_negative_with_margin_everywhere():
    assert sizing_search.cost(search(), corners(), []) == pytest.approx(1.2 / 1.3 - 1)


def test_cost_of_missing_figure_or_failed_run_is_infinite():
    figures = corners()
    del figures["sf_hot"]["pm"]
    assert sizing_search.cost(search(), figures, []) == math.inf
    assert sizing_search.cost(search(), corners(), ["loop at tt printed no figure line"]) == math.inf


def test_cost_weighs_a_target():
    targets = [{"figure": "spread", "max": 1.3, "weight": 3}, {"figure": "pm", "min": 55}]
    figures = corners(tt={"spread": 1.365, "pm": 49.5})
    assert sizing_search.cost(search(targets=targets), figures, []) == pytest.approx(0.15)
    figures = corners(tt={"spread": 1.2, "pm": 49.5})
    assert sizing_search.cost(search(targets=targets), figures, []) == pytest.approx(0.1)
    assert sizing_search.misses(search(targets=targets), figures)[0] == pytest.approx(3 * (1.2 / 1.3 - 1))


def test_cost_reads_only_the_target_corners():
    targets = [{"figure": "pm", "min": 55, "corners": ["ss_cold_rc_low"]}]
    figures = corners(tt={"spread": 2.0, "pm": 10})
    figures["ss_cold_rc_low"] = {"pm": 50}
    assert sizing_search.cost(search(targets=targets), figures, []) == pytest.approx(1 - 50 / 55)


# Children

def test_children_move_a_few_knobs_within_bounds():
    found = search(step=3.0, moves=2)
    sets = sizing_search.children(found, [1.0, 1.0, 1.0], found.step, random.Random(5))
    assert len(sets) == found.children
    for factors in sets:
        assert sum(factor != 1.0 for factor in factors) <= 2
        for knob, factor in zip(found.knobs, factors):
            assert knob.low <= factor <= knob.high
    assert any(factor in (knob.low, knob.high) for factors in sets for knob, factor in zip(found.knobs, factors))


def test_children_repeat_with_the_seed():
    found = search()
    first = sizing_search.children(found, [1.0, 1.0, 1.0], 0.2, random.Random(1))
    second = sizing_search.children(found, [1.0, 1.0, 1.0], 0.2, random.Random(1))
    assert first == second
    assert first != sizing_search.children(found, [1.0, 1.0, 1.0], 0.2, random.Random(2))


# Base sizes

def test_base_sizes_come_from_the_point_then_the_leaves(tmp_path, monkeypatch):
    from tests.test_sizing import OUTPUT_LEAF

    (tmp_path / "follower_output.sch").write_text(OUTPUT_LEAF)
    monkeypatch.setattr(sizing, "LEAVES", tmp_path)
    points = {"leaves": sizing.Point("leaves", {"MO1 MO1_REP": [240, 0.75, 48]})}
    knobs = [Knob("MO1 MO1_REP", "W", 0.5, 2.0), Knob("R1", "L", 0.7, 1.4), Knob("C1", "area", 0.8, 1.3)]
    base = sizing_search.base_sizes(search(knobs=knobs), points)
    assert base == {"MO1": [240, 0.75, 48], "MO1_REP": [240, 0.75, 48], "R1": [16.0], "C1": [20.7, 20.7]}
    assert isinstance(sizing_search.leaf_size({"a.sch": OUTPUT_LEAF}, "MO1")[2], int)

    with pytest.raises(SearchError, match="MO3 is in no leaf"):
        sizing_search.base_sizes(search(knobs=[Knob("MO3", "W", 0.5, 2.0)]), points)
    with pytest.raises(SearchError, match="no base point"):
        sizing_search.base_sizes(search(knobs=knobs), {})


def test_point_names_each_moved_instance_once():
    start = {"MN1 MN2": [16.61, 3, 4], "RCP": [34.3]}
    base = {"MN1": [16.61, 3, 4], "MN2": [16.61, 3, 4], "R1": [20]}
    sizes = {"MN1": [16.61, 2.83, 4], "MN2": [16.61, 2.83, 4], "R1": [20]}
    assert sizing_search.point_sizes(start, base, sizes) == {
        "RCP": [34.3], "MN1": [16.61, 2.83, 4], "MN2": [16.61, 2.83, 4]}
    sizes["MN2"] = [16.61, 3, 4]
    assert sizing_search.point_sizes(start, base, sizes) == {
        "MN2": [16.61, 3, 4], "RCP": [34.3], "MN1": [16.61, 2.83, 4]}


# Linear steps

def test_linear_step_balances_two_misses():
    move, worst = sizing_search.linear_step([0.1, -0.05], [[-1.0, 0.0], [1.0, 0.0]], [-1, -1], [1, 1], 0.2)
    assert move[0] == pytest.approx(0.075, abs=2e-3)
    assert worst == pytest.approx(0.025, abs=2e-3)
    assert move[1] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("radius, upper, expected", [(0.05, 1.0, 0.05), (0.2, 0.03, 0.03)])
def test_linear_step_keeps_inside_radius_and_bounds(radius, upper, expected):
    move, worst = sizing_search.linear_step([0.1, -0.05], [[-1.0, 0.0], [1.0, 0.0]], [-1, -1], [upper, 1], radius)
    assert move[0] == pytest.approx(expected, abs=1e-6)
    assert worst == pytest.approx(0.1 - expected, abs=1e-6)


def test_linear_step_stays_put_where_no_move_helps():
    move, worst = sizing_search.linear_step([0.1, 0.1], [[-1.0], [1.0]], [-1], [1], 0.2)
    assert move[0] == pytest.approx(0.0, abs=1e-9)
    assert worst == pytest.approx(0.1)


def synthetic_figures(sizes):
    """Spread falls with a wider MO1 and rises with a longer R1; pm does the reverse."""
    width = sizes["MO1"][0] / 100
    length = sizes["R1"][0] / 10
    spread = 1.4 * width ** -0.3 * length ** 0.2
    pm = 60 * width ** -0.2 * length ** 0.1
    return {corner: {"spread": spread, "pm": pm} for corner in sizing.CORNERS}


def moved_sizes(point):
    """Sizes of MO1 and R1 at a point, their base sizes where it leaves them."""
    sizes = {"MO1": [100, 0.5, 20], "R1": [10]}
    sizes.update({name: values for key, values in point.sizes.items() for name in key.split()})
    return sizes


def test_linear_search_lowers_the_cost(tmp_path, monkeypatch):
    record = tmp_path / "sizing.txt"
    monkeypatch.setattr(sizing, "RECORD", record)
    monkeypatch.setattr(sizing, "leaves_digest", lambda: "0000000000")
    monkeypatch.setattr(sizing_search, "base_sizes", lambda found, points: {"MO1": [100, 0.5, 20], "R1": [10]})

    def run_point(point, jobs, signoff, offset_samples=0):
        point.figures = synthetic_figures(moved_sizes(point))
        return point
    monkeypatch.setattr(sizing, "run_point", run_point)

    knobs = [Knob("MO1", "W", 0.5, 1.5), Knob("R1", "L", 0.7, 1.4)]
    found = search(knobs=knobs, targets=[{"figure": "spread", "max": 1.3}, {"figure": "pm", "min": 55}],
                   rounds=6, step=0.05)
    found.method, found.trust = "linear", 0.2
    points = {"leaves": sizing.Point("leaves", {})}
    best, best_cost = sizing_search.run_linear(found, points, 1, 2, "signoff")

    # The optimum balances spread against pm, which the widest O1 would break
    assert best_cost < 0
    assert best_cost < sizing_search.cost(found, synthetic_figures({"MO1": [100], "R1": [10]}), [])
    figures = synthetic_figures(moved_sizes(best))
    assert figures["tt"]["spread"] <= 1.3 and figures["tt"]["pm"] >= 55
    lines = record.read_text().splitlines()
    assert lines[0].startswith("hot.r0 ")
    assert any(line.startswith("hot.r1k2 ") for line in lines)
    assert any(line.startswith("hot.r1s1 ") for line in lines)


def test_table_refuses_unknown_method(tmp_path):
    with pytest.raises(SearchError, match="method 'newton'"):
        read(tmp_path, TABLE.replace("rounds = 3", 'rounds = 3\nmethod = "newton"'))
