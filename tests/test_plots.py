"""Datasheet plot tests"""

import pytest

from doc import plots

MODEL_LINES = [
    "time model transistor",
    "-1.0e-08 0.300 0.300",
    " 0.0e+00 0.300 0.300",
    " 5.0e-08 1.100 1.050",
    " 1.0e-07 1.300 1.298",
    " 5.0e-07 1.300 1.300",
]


def write_model_runs(runs, corners):
    for corner in corners:
        folder = runs / "model" / corner
        folder.mkdir(parents=True)
        (folder / "model_step.data").write_text("\n".join(MODEL_LINES) + "\n")


def test_model_step_plot_from_typed_data(tmp_path):
    write_model_runs(tmp_path / "runs", plots.CORNERS)
    target = tmp_path / "model_step.png"
    plots.plot_model_step(tmp_path / "runs", target)
    assert 0 < target.stat().st_size < 150_000


def test_missing_model_corner_is_named(tmp_path):
    write_model_runs(tmp_path / "runs", ["tt", "ss_cold"])
    with pytest.raises(plots.PlotError, match=r"run folder .*model/ff_hot is missing"):
        plots.plot_model_step(tmp_path / "runs", tmp_path / "model_step.png")


def test_every_missing_plot_fails_the_command(tmp_path, capsys):
    (tmp_path / "runs").mkdir()
    status = plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path),
                         "--pvt", str(tmp_path / "pvt.txt")])
    errors = capsys.readouterr().err
    assert status == 1
    for bench in ["loop", "step", "supply", "noise", "model"]:
        assert f"{bench}/tt" in errors
    assert "pvt.txt is missing" in errors
    assert "FAILED: loop_vs_input.png, step.png, psrr.png, noise.png, model_step.png, spread_pvt.png" in errors
    assert not list(tmp_path.glob("*.png"))


def test_missing_runs_folder_fails(tmp_path, capsys):
    status = plots.main(["--runs", str(tmp_path / "absent"), "--out", str(tmp_path)])
    assert status == 1
    assert "absent is missing" in capsys.readouterr().err


PVT_LINES = [
    "# make pvt: loop bench at every point of the PVT grid",
    "schematic  fs_m40_1v62  fs 1.62  -40 high spread=1.443 gbw=12.14 plateau=1.392",
    "schematic  fs_27_1v62   fs 1.62   27 high spread=1.375 gbw=10.58 plateau=1.265",
    "schematic  fs_105_1v62  fs 1.62  105 high spread=1.277 gbw=8.856 plateau=1.02",
    "extracted  fs_m40_1v62  fs 1.62  -40 high spread=1.442 gbw=11.6 plateau=1.39",
    "extracted  tt_27_1v98   tt 1.98   27 low  spread=1.233 gbw=14.31 plateau=1.103",
]


def test_pvt_record_is_read_by_netlist_process_and_supply(tmp_path):
    record = tmp_path / "pvt.txt"
    record.write_text("\n".join(PVT_LINES) + "\n")
    points = plots.read_pvt(record)
    assert points[("schematic", "fs", 1.62)] == [(-40.0, 1.443), (27.0, 1.375), (105.0, 1.277)]
    assert points[("extracted", "tt", 1.98)] == [(27.0, 1.233)]
    target = tmp_path / "spread_pvt.png"
    plots.plot_pvt(record, target)
    assert 0 < target.stat().st_size < 150_000


@pytest.mark.parametrize("line, message", [
    ("schematic  fs_m40_1v62  fs 1.62  -40 high gbw=12.14", "line 2: unreadable"),
    ("schematic  fs_m40_1v62  fs 1.62  -40 high spread=wide", "line 2: unreadable"),
    ("layout  fs_m40_1v62  fs 1.62  -40 high spread=1.4", "line 2: unknown netlist"),
    ("schematic  fs_m40_1v62  nokit 1.62  -40 high spread=1.4", "line 2: unknown netlist, process"),
])
def test_pvt_record_refuses_garbled_lines(tmp_path, line, message):
    record = tmp_path / "pvt.txt"
    record.write_text(PVT_LINES[0] + "\n" + line + "\n")
    with pytest.raises(plots.PlotError, match=message):
        plots.read_pvt(record)


def test_pvt_record_without_points_fails(tmp_path):
    record = tmp_path / "pvt.txt"
    record.write_text(PVT_LINES[0] + "\n")
    with pytest.raises(plots.PlotError, match="holds no grid point"):
        plots.read_pvt(record)
