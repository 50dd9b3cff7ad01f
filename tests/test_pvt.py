"""PVT grid tests"""

import tomllib

import pytest

from tools import pvt

LINE = ("gbw_min_mhz=12.137, gbw_spread=1.4427, pm_min_deg=80.61, gain_margin_db=11.666, gbw_max_at_mv=1280, "
        "gbw_min_at_mv=100, gain_min_db=76.619, plateau_ratio=1.392, gain_mid_db=80.29")
FIGURES = {"gbw_min_mhz": 12.137, "gbw_spread": 1.4427, "pm_min_deg": 80.61, "gain_margin_db": 11.666,
           "gbw_max_at_mv": 1280.0, "gbw_min_at_mv": 100.0, "plateau_ratio": 1.392, "gain_mid_db": 80.29}


def test_grid_has_every_process_temperature_and_supply():
    points = pvt.grid()
    assert len(points) == 30
    assert len(set(pvt.grid_names())) == 30
    combinations = {(point["process"], point["temp"], point["vdd"]) for point in points}
    assert len(combinations) == 30
    assert {point["temp"] for point in points} == {-40, 27, 105}


@pytest.mark.parametrize("name, settings", [
    ("fs_m40_1v62", {"process": "fs", "vdd": 1.62, "temp": -40, "res": "high", "cap": "high"}),
    ("ff_m40_1v98", {"process": "ff", "vdd": 1.98, "temp": -40, "res": "low", "cap": "low"}),
    ("tt_105_1v98", {"process": "tt", "vdd": 1.98, "temp": 105, "res": "low", "cap": "low"}),
    ("ss_27_1v62", {"process": "ss", "vdd": 1.62, "temp": 27, "res": "high", "cap": "high"}),
])
def test_grid_point_settings(name, settings):
    point = {point["name"]: point for point in pvt.grid()}[name]
    assert point == {"name": name, **settings}


def test_config_adds_the_grid_as_corners(tmp_path):
    target = pvt.write_config(tmp_path / "follower_pvt_schematic.toml")
    settings = tomllib.loads(target.read_text())
    assert settings["include"] == "signoff/follower.limits.toml"
    assert settings["name"] == "follower_pvt_schematic"
    assert "loop" in [bench["name"] for bench in settings["bench"]]
    assert "spec" not in settings and "fault" not in settings
    assert [corner["name"] for corner in settings["corner"]] == pvt.grid_names()
    assert settings["corner"][0] == pvt.grid()[0]


CONFIG = """include = "signoff/follower.limits.toml"

[library]
cells = ["follower_amp"]

# The loop bench
[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[spec]]
name = "gbw_spread_cold"
figure = "loop.gbw_spread"
at = {temp = [-40]}

# A fault
[[fault]]
patch = "tests/faults/switch_gate_tailp.patch"

[[bench]]
name = "follow"
deck = "benches/follow.sp"
"""


def test_without_rows_keeps_the_benches():
    text = pvt.without_rows(CONFIG)
    settings = tomllib.loads(text)
    assert settings["include"] == "signoff/follower.limits.toml"
    assert [bench["name"] for bench in settings["bench"]] == ["loop", "follow"]
    assert "spec" not in settings and "fault" not in settings
    assert "at = " not in text and "patch" not in text


def test_read_figures_from_lines_and_long_lines(tmp_path):
    log = tmp_path / "spec" / "loop" / "fs_m40_1v62" / "post.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(item.replace("=", " = ") for item in LINE.split(", ")) + "\n")
    output = "\n".join([
        f"loop tt_27_1v62: {LINE}",
        "loop fs_m40_1v62: gbw_min_mhz=12.137, gbw_spread=1.4427 and 7 more",
        "row gbw, met on the schematic: 12.137 MHz (at least 8) at tt_27_1v62",
    ])
    figures = pvt.read_figures(output, pvt.grid_names(), tmp_path)
    assert figures == {"tt_27_1v62": FIGURES, "fs_m40_1v62": FIGURES}


def test_read_figures_refuses_a_garbled_figure(tmp_path):
    with pytest.raises(pvt.PvtError, match="unreadable figure 'gbw_spread=wide'"):
        pvt.read_figures("loop tt_27_1v62: gbw_min_mhz=12.1, gbw_spread=wide", pvt.grid_names(), tmp_path)


def test_point_without_every_figure_is_missing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "follower.toml").write_text(CONFIG)
    script = tmp_path / "fake_signoff"
    names = pvt.grid_names()
    lines = "\\n".join(f"loop {name}: {LINE}" for name in names[1:])
    lines += f"\\nloop {names[0]}: gbw_min_mhz=12.1, gbw_spread=1.44"
    script.write_text(f"#!/bin/sh\nprintf '{lines}\\n'\nexit 1\n")
    script.chmod(0o755)
    figures, missing = pvt.run_grid("schematic", 2, str(script))
    assert missing == [names[0]]
    assert set(figures) == set(names)


@pytest.mark.parametrize("first_worse", [True, False])
def test_worst_lines_pick_the_worst_point(first_worse):
    worse = dict(FIGURES, gbw_spread=1.5, gbw_min_mhz=7.9, gain_mid_db=40.0)
    figures = {"fs_m40_1v62": worse if first_worse else FIGURES, "tt_27_1v62": FIGURES if first_worse else worse}
    where = "fs_m40_1v62" if first_worse else "tt_27_1v62"
    lines = pvt.worst_lines("schematic", figures)
    assert f"# schematic: spread worst 1.5 at {where}" in lines
    assert f"# schematic: gbw worst 7.9 at {where}" in lines
    assert f"# schematic: gain_mid worst 40 at {where}" in lines


def test_record_lines_give_every_point_in_grid_order():
    figures = {name: FIGURES for name in pvt.grid_names()}
    lines = pvt.record_lines("extracted", figures)
    assert len(lines) == 30
    assert lines[0].split()[:6] == ["extracted", "tt_m40_1v62", "tt", "1.62", "-40", "high"]
    assert "spread=1.443 gbw=12.14 plateau=1.392" in lines[0]


@pytest.mark.parametrize("argv, expected", [([], ["schematic", "extracted"]), (["extracted"], ["extracted"])])
def test_command_runs_the_netlists_asked_for(tmp_path, monkeypatch, argv, expected):
    monkeypatch.chdir(tmp_path)
    runs = []

    def run_grid(netlist, jobs, signoff):
        runs.append(netlist)
        return {name: dict(FIGURES) for name in pvt.grid_names()}, []
    monkeypatch.setattr(pvt, "run_grid", run_grid)
    monkeypatch.setattr(pvt, "RECORD", tmp_path / "pvt.txt")
    assert pvt.main(argv) == 0
    assert runs == expected
    lines = (tmp_path / "pvt.txt").read_text().splitlines()
    assert len([line for line in lines if not line.startswith("#")]) == 30 * len(expected)


def test_command_refuses_an_unknown_netlist():
    with pytest.raises(SystemExit):
        pvt.main(["layout"])


def test_command_fails_on_a_missing_point(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(pvt, "run_grid", lambda netlist, jobs, signoff: ({}, ["fs_m40_1v62"]))
    monkeypatch.setattr(pvt, "RECORD", tmp_path / "pvt.txt")
    assert pvt.main(["schematic"]) == 1
    assert not (tmp_path / "pvt.txt").exists()
