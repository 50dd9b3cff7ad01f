"""Settling-time tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.settle import SettleError, settling_time
from measure.waveform import read_step

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def first_order_step(start=0.3, stop=1.3, tau=20e-9, instant=100e-9, edge=20e-9, end=2e-6, dt=0.5e-9):
    """Source with a linear edge centred on the instant, output an exponential from the instant."""
    time = np.arange(0, end + dt / 2, dt)
    source = np.interp(time, [instant - edge / 2, instant + edge / 2], [start, stop])
    elapsed = np.clip(time - instant, 0, None)
    output = start + (stop - start) * (1 - np.exp(-elapsed / tau))
    return time, source, output


def write_step(path, time, source, output):
    lines = [" time            v(source)       v(out)         "]
    lines += [f" {t:.8e} {s: .8e} {o: .8e} " for t, s, o in zip(time, source, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


# First-order steps

@pytest.mark.parametrize("start, stop", [(0.3, 1.3), (1.3, 0.3), (0.3, 0.8), (1.5, 0.2)])
@pytest.mark.parametrize("tau", [10e-9, 20e-9, 45e-9])
def test_first_order_step(start, stop, tau):
    time, source, output = first_order_step(start, stop, tau)
    expected = tau * math.log(abs(stop - start) / 1e-3)
    assert settling_time(time, source, output) == pytest.approx(expected, abs=0.2e-9)


def test_tolerance_sets_the_band():
    time, source, output = first_order_step(tau=20e-9)
    expected = 20e-9 * math.log(1.0 / 0.2e-3)
    assert settling_time(time, source, output, tolerance=0.2e-3) == pytest.approx(expected, abs=0.2e-9)


@pytest.mark.parametrize("edge", [2e-9, 20e-9, 60e-9])
def test_step_instant_is_source_midpoint(edge):
    # Measuring from either end of a long edge would be off by half the edge
    time, source, output = first_order_step(edge=edge, instant=300e-9)
    expected = 20e-9 * math.log(1.0 / 1e-3)
    assert settling_time(time, source, output) == pytest.approx(expected, abs=0.2e-9)


def test_step_instant_uses_source_not_output():
    # Delay the output by 50 ns behind the source edge
    time, source, _ = first_order_step(instant=100e-9)
    _, _, output = first_order_step(instant=150e-9)
    expected = 50e-9 + 20e-9 * math.log(1.0 / 1e-3)
    assert settling_time(time, source, output) == pytest.approx(expected, abs=0.2e-9)


def test_ngspice_rc_step():
    time, source, output = read_step(CASES / "step_ngspice_rc.data")

    # Ramp of 3 ns into tau = 20 ns, timed from the ramp midpoint
    tau, ramp, step = 20e-9, 3e-9, 1.0
    lag = step * tau / ramp * (1 - math.exp(-ramp / tau))
    expected = ramp / 2 + tau * math.log(lag / 1e-3)
    assert settling_time(time, source, output) == pytest.approx(expected, rel=0.005)


# Refused steps

def test_output_settled_before_source_step_raises():
    # The output moves on an earlier edge than the source
    time, _, output = first_order_step(instant=100e-9)
    _, source, _ = first_order_step(instant=800e-9)
    with pytest.raises(SettleError, match="never leaves"):
        settling_time(time, source, output)


def test_output_without_step_raises():
    time, source, output = first_order_step()
    with pytest.raises(SettleError, match="never leaves"):
        settling_time(time, source, np.full_like(output, 0.3))


@pytest.mark.parametrize("stop", [0.3, 0.3005, 0.309])
def test_source_without_step_raises(stop):
    time, source, output = first_order_step(stop=stop)
    with pytest.raises(SettleError, match="source shows no step"):
        settling_time(time, source, output)


@pytest.mark.parametrize("tau", [300e-9, 500e-9])
def test_unsettled_step_raises(tau):
    time, source, output = first_order_step(tau=tau)
    with pytest.raises(SettleError, match="not settled before the end"):
        settling_time(time, source, output)


def test_ringing_at_the_end_raises():
    time, source, output = first_order_step()
    output = output + 3e-3 * np.sin(2 * np.pi * time / 20e-9) * (time > 1.85e-6)
    with pytest.raises(SettleError, match="not settled before the end"):
        settling_time(time, source, output)


# Command line

def run_settle(arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT)
    environment["SIGNOFF_VDD"] = "1.8"
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "measure.settle", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60,
    )


def test_command_prints_settling_time(tmp_path):
    shutil.copy(CASES / "step_ngspice_rc.data", tmp_path / "step.data")
    result = run_settle([tmp_path])
    assert result.returncode == 0, result.stderr
    name, equals, value = result.stdout.strip().partition(" = ")
    assert (name, equals) == ("settle_ns", " = ")
    assert "e" not in value
    time, source, output = read_step(tmp_path / "step.data")
    assert float(value) == pytest.approx(settling_time(time, source, output) * 1e9, rel=1e-5)


def test_command_reads_signoff_dir(tmp_path):
    write_step(tmp_path / "step.data", *first_order_step())
    result = run_settle([], signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(20 * math.log(1000), abs=0.2)


def write_unsettled(folder):
    write_step(folder / "step.data", *first_order_step(tau=300e-9))


def write_flat_source(folder):
    time, source, output = first_order_step()
    write_step(folder / "step.data", time, np.full_like(source, 0.3), output)


def write_garbled(folder):
    path = write_step(folder / "step.data", *first_order_step())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")


def write_nan(folder):
    path = write_step(folder / "step.data", *first_order_step())
    lines = path.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:2] + ["-nan"])
    path.write_text("\n".join(lines) + "\n")


def write_empty(folder):
    (folder / "step.data").write_text("")


def write_wrong_header(folder):
    path = write_step(folder / "step.data", *first_order_step())
    path.write_text(path.read_text().replace("v(source)", "v(in)", 1))


def write_nothing(folder):
    pass


@pytest.mark.parametrize("prepare, message", [
    (write_unsettled, "not settled before the end"),
    (write_flat_source, "source shows no step"),
    (write_garbled, "step.data, line 101: value"),
    (write_nan, "step.data, line 301: value '-nan' is NaN"),
    (write_empty, "step.data: file is empty"),
    (write_wrong_header, r"step.data, line 1: header has no vector 'v(source)'"),
    (write_nothing, "step.data: file not found"),
])
def test_command_fails_on_bad_step(tmp_path, prepare, message):
    prepare(tmp_path)
    result = run_settle([tmp_path])
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_command_fails_without_folder():
    result = run_settle([])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr
