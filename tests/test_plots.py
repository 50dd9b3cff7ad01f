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
    status = plots.main(["--runs", str(tmp_path / "runs"), "--out", str(tmp_path)])
    errors = capsys.readouterr().err
    assert status == 1
    for bench in ["loop", "step", "supply", "noise", "model"]:
        assert f"{bench}/tt" in errors
    assert "FAILED: loop_vs_input.png, step.png, psrr.png, noise.png, model_step.png" in errors
    assert not list(tmp_path.glob("*.png"))


def test_missing_runs_folder_fails(tmp_path, capsys):
    status = plots.main(["--runs", str(tmp_path / "absent"), "--out", str(tmp_path)])
    assert status == 1
    assert "absent is missing" in capsys.readouterr().err
