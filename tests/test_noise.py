"""Noise bench against a single pole"""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
BOLTZMANN = 1.380649e-23
SOURCE_OHM = 10e3
BAND_HZ = (1e3, 10e6)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def expected_source_uv(pole_hz, celsius):
    low, high = BAND_HZ
    area = pole_hz * (math.atan(high / pole_hz) - math.atan(low / pole_hz))
    return math.sqrt(4 * BOLTZMANN * (celsius + 273.15) * SOURCE_OHM * area) * 1e6


def run_bench(folder, pole_hz, celsius, stand_in="noise_single_pole.spice", source_dtemp=None):
    print(f"noise bench: pole {pole_hz:g} Hz at {celsius} C")
    (folder / "spice").mkdir()
    if stand_in is not None:
        shutil.copy(CASES / stand_in, folder / "spice" / "follower.spice")
    lines = (ROOT / "benches" / "noise.sp").read_text().splitlines()
    if source_dtemp is not None:
        # Warm the source resistor alone, so that its noise leaves the bench's 4kTR
        index = next(i for i, line in enumerate(lines) if line.startswith("rsrc "))
        lines[index] += f" dtemp={source_dtemp}"
    deck = [lines[0], ".param vdd=1.8", f".param fpole={pole_hz:g}", f".temp {celsius}", *lines[1:]]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.mark.parametrize("pole_hz, celsius", [(5e6, 27), (2.5e6, 27), (50e6, 27), (5e6, 105)])
def test_source_share_follows_closed_loop(tmp_path, pole_hz, celsius):
    figures = run_bench(tmp_path, pole_hz, celsius)
    expected = expected_source_uv(pole_hz, celsius)
    assert figures["source_loop_uv"] == pytest.approx(expected, rel=0.005)
    assert figures["source_uv"] == pytest.approx(expected, rel=0.005)
    assert 0 <= figures["source_error_pct"] < 0.5


@pytest.mark.parametrize("dtemp, celsius", [(100, 27), (-100, 105)])
def test_source_error_of_a_warmer_or_cooler_resistor(tmp_path, dtemp, celsius):
    figures = run_bench(tmp_path, 5e6, celsius, source_dtemp=dtemp)
    kelvin = celsius + 273.15
    expected = 100 * abs(math.sqrt((kelvin + dtemp) / kelvin) - 1)
    assert expected > 10
    assert figures["source_error_pct"] == pytest.approx(expected, rel=0.01)
    assert figures["source_loop_uv"] == pytest.approx(expected_source_uv(5e6, celsius), rel=0.005)


def test_flat_loop_gives_4ktr_of_the_band(tmp_path):
    figures = run_bench(tmp_path, 1e12, 27)
    flat = math.sqrt(4 * BOLTZMANN * 300.15 * SOURCE_OHM * (BAND_HZ[1] - BAND_HZ[0])) * 1e6
    assert flat == pytest.approx(40.71, abs=0.01)
    assert figures["source_loop_uv"] == pytest.approx(flat, rel=0.005)


def test_missing_follower_prints_no_figure(tmp_path):
    figures = run_bench(tmp_path, 5e6, 27, stand_in=None)
    assert "source_uv" not in figures
    assert "source_loop_uv" not in figures
    assert "source_error_pct" not in figures
