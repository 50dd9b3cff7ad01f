"""Loop-gain figure tests"""

import itertools
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.loop import (
    GridFigures,
    LoopError,
    LoopFigures,
    check_grid,
    end_figures,
    grid_figures,
    loop_figures,
    measure_folder,
    mid_figures,
    supply_from_environment,
)
from measure.waveform import read_loop_gain

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
TWO_PI = 2 * math.pi
FIGURE_NAMES = [
    "gbw_min_mhz", "gbw_spread", "pm_min_deg", "gain_margin_db", "gbw_max_at_mv", "gbw_min_at_mv",
    "gain_min_db", "gain_min_at_mv", "gbw_peak_mhz", "gbw_low_end_mhz", "gbw_low_plateau_mhz",
    "gbw_high_plateau_mhz", "gbw_high_end_mhz", "peak_over_low_plateau", "low_end_loss",
    "peak_over_high_plateau", "high_end_loss", "plateau_ratio", "gbw_mid_mhz", "low_end_loss_mid",
    "high_end_loss_mid", "gbw_spread_inner", "gbw_inner_min_mhz", "gain_mid_db",
]


# Analytic loop gains

def sweep(start=1.0, stop=1e9, per_decade=20):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def poles_gain(frequency, a0, poles):
    s = 1j * TWO_PI * np.asarray(frequency)
    gain = np.full(s.shape, a0, dtype=complex)
    for pole in poles:
        gain /= 1 + s / pole
    return gain


def two_pole_ugf_pm(a0, p1, p2):
    """Solve A0^2 = (1 + w^2/p1^2)(1 + w^2/p2^2) as a quadratic in w^2."""
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    c = 1 - a0 ** 2
    w = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return w / TWO_PI, 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))


def gain_db_at(frequency, a0, poles):
    """Exact |A0 / prod(1 + s/p)| in dB at one frequency."""
    w = TWO_PI * frequency
    return 20 * math.log10(a0) - sum(10 * math.log10(1 + (w / p) ** 2) for p in poles)


def three_pole_gain_margin(a0, p1, p2, p3):
    """The phase is -180 deg where w^2 = p1 p2 + p2 p3 + p3 p1."""
    w = math.sqrt(p1 * p2 + p2 * p3 + p3 * p1)
    magnitude = a0 / math.prod(math.sqrt(1 + (w / p) ** 2) for p in (p1, p2, p3))
    return -20 * math.log10(magnitude)


def pole_for_ugf(ugf, a0, p2):
    """First pole that puts the unity-gain frequency of A0/((1+s/p1)(1+s/p2)) at ugf."""
    w = TWO_PI * ugf
    return w / math.sqrt(a0 ** 2 / (1 + (w / p2) ** 2) - 1)


def family_gain(frequency, ugf, a0=1e4, p2=TWO_PI * 60e6):
    p1 = pole_for_ugf(ugf, a0, p2)
    return poles_gain(frequency, a0, [p1, p2])


def write_loop(path, frequency, gain):
    lines = [" frequency       loopgain        loopgain       "]
    lines += [f" {f:.8e} {g.real: .8e} {g.imag: .8e} " for f, g in zip(frequency, gain)]
    path.write_text("\n".join(lines) + "\n")
    return path


# One curve

@pytest.mark.parametrize("a0, f1, f2", [
    (1e4, 1e3, 15e6),
    (3e3, 4e3, 8e6),
    (1e5, 50.0, 40e6),
])
def test_two_pole_ugf_and_phase_margin(a0, f1, f2):
    frequency = sweep()
    p1, p2 = TWO_PI * f1, TWO_PI * f2
    figures = loop_figures(frequency, poles_gain(frequency, a0, [p1, p2]))
    ugf, phase_margin = two_pole_ugf_pm(a0, p1, p2)
    assert figures.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert figures.phase_margin_deg == pytest.approx(phase_margin, abs=0.5)


def test_two_pole_gain_margin_is_lower_bound():
    frequency = sweep()
    gain = poles_gain(frequency, 1e4, [TWO_PI * 1e3, TWO_PI * 15e6])
    figures = loop_figures(frequency, gain)
    assert figures.gain_margin_bound
    assert figures.gain_margin_db == pytest.approx(-20 * math.log10(abs(gain[-1])))


@pytest.mark.parametrize("a0, f1, f2, f3", [
    (1e3, 1e4, 30e6, 200e6),
    (1e4, 1e3, 20e6, 60e6),
    (30.0, 1e5, 5e6, 50e6),
])
def test_three_pole_gain_margin(a0, f1, f2, f3):
    frequency = sweep()
    poles = [TWO_PI * f for f in (f1, f2, f3)]
    figures = loop_figures(frequency, poles_gain(frequency, a0, poles))
    assert not figures.gain_margin_bound
    assert figures.gain_margin_db == pytest.approx(three_pole_gain_margin(a0, *poles), abs=0.1)


def test_equal_three_poles_give_known_margin():
    # Three equal poles reach -180 deg at sqrt(3) p, where |T| = A0 / 8
    frequency = sweep()
    figures = loop_figures(frequency, poles_gain(frequency, 4.0, [TWO_PI * 1e6] * 3))
    assert figures.gain_margin_db == pytest.approx(20 * math.log10(2), abs=0.1)


def test_unstable_loop_gives_negative_margins():
    frequency = sweep()
    figures = loop_figures(frequency, poles_gain(frequency, 20.0, [TWO_PI * 1e6] * 3))
    assert figures.phase_margin_deg < 0
    assert figures.gain_margin_db == pytest.approx(20 * math.log10(8 / 20), abs=0.1)


def test_ngspice_three_pole_curve():
    frequency, gain = read_loop_gain(CASES / "loop_ngspice_three_pole.data")
    figures = loop_figures(frequency, gain)

    # Compare with the element values of the deck
    a0 = 1000.0
    poles = [1 / (1e6 * 16e-12), 1 / (1e3 * 5e-12), 1 / (1e3 * 1e-12)]
    dense = sweep(1e6, 1e8, 20000)
    magnitude = np.abs(poles_gain(dense, a0, poles))
    w = TWO_PI * dense[np.argmin(np.abs(magnitude - 1))]
    phase_margin = 180 - math.degrees(sum(math.atan(w / p) for p in poles))
    assert figures.ugf_hz == pytest.approx(w / TWO_PI, rel=0.01)
    assert figures.phase_margin_deg == pytest.approx(phase_margin, abs=0.5)
    assert figures.gain_margin_db == pytest.approx(three_pole_gain_margin(a0, *poles), abs=0.1)


def test_phase_margin_takes_worst_crossing():
    # A resonance at 50 MHz lifts |T| back above unity after the first crossing
    frequency = sweep(per_decade=200)
    w0 = TWO_PI * 50e6
    s = 1j * TWO_PI * frequency
    peak = (s ** 2 + s * w0 / 0.5 + w0 ** 2) / (s ** 2 + s * w0 / 40 + w0 ** 2)
    base = poles_gain(frequency, 1e4, [TWO_PI * 1e3, TWO_PI * 100e6])
    figures = loop_figures(frequency, base * peak)

    magnitude = np.abs(base * peak)
    assert np.count_nonzero(np.diff(np.sign(magnitude - 1))) == 3
    first = loop_figures(frequency[frequency < 30e6], (base * peak)[frequency < 30e6])
    assert figures.ugf_hz == pytest.approx(first.ugf_hz)
    assert figures.phase_margin_deg < first.phase_margin_deg - 30


def test_never_crossing_curve_raises():
    frequency = sweep(stop=1e6)
    with pytest.raises(LoopError, match="never crosses unity"):
        loop_figures(frequency, poles_gain(frequency, 1e4, [TWO_PI * 1e3, TWO_PI * 15e6]))


def test_curve_below_unity_raises():
    frequency = sweep()
    with pytest.raises(LoopError, match="starts below unity"):
        loop_figures(frequency, poles_gain(frequency, 0.5, [TWO_PI * 1e3]))


def test_inverted_loop_gain_raises():
    frequency = sweep()
    with pytest.raises(LoopError, match="phase starts at"):
        loop_figures(frequency, -poles_gain(frequency, 1e4, [TWO_PI * 1e3, TWO_PI * 15e6]))


# Gain at 1 kHz

@pytest.mark.parametrize("a0, f1, f2, start", [
    (1e4, 1e3, 15e6, 1.0),
    (3e3, 300.0, 8e6, 1.0),
    (1e5, 50.0, 40e6, 1e3),
    (2e4, 5e3, 20e6, 1e3),
])
def test_gain_at_1k_two_poles(a0, f1, f2, start):
    frequency = sweep(start=start)
    poles = [TWO_PI * f1, TWO_PI * f2]
    figures = loop_figures(frequency, poles_gain(frequency, a0, poles))
    assert figures.low_gain_db == pytest.approx(gain_db_at(1e3, a0, poles), abs=0.01)


def test_gain_at_1k_between_points():
    # Ten points a decade put 1 kHz between two of them
    frequency = sweep(start=3.0, per_decade=10)
    assert not np.any(np.isclose(frequency, 1e3))
    poles = [TWO_PI * 2e3, TWO_PI * 30e6]
    figures = loop_figures(frequency, poles_gain(frequency, 1e4, poles))
    assert figures.low_gain_db == pytest.approx(gain_db_at(1e3, 1e4, poles), abs=0.1)


def test_ngspice_three_pole_gain_at_1k():
    frequency, gain = read_loop_gain(CASES / "loop_ngspice_three_pole.data")
    poles = [1 / (1e6 * 16e-12), 1 / (1e3 * 5e-12), 1 / (1e3 * 1e-12)]
    assert loop_figures(frequency, gain).low_gain_db == pytest.approx(gain_db_at(1e3, 1000.0, poles), abs=0.01)


def test_sweep_above_1k_raises():
    frequency = sweep(start=2e3)
    with pytest.raises(LoopError, match="the gain at 1000 Hz is needed"):
        loop_figures(frequency, poles_gain(frequency, 1e4, [TWO_PI * 1e3, TWO_PI * 15e6]))


# Worst over the grid

def figure_rows():
    """Three levels whose worst figures each fall on a different level."""
    return [
        (100, LoopFigures(ugf_hz=9e6, phase_margin_deg=70.0, gain_margin_db=12.0, low_gain_db=75.0,
                          gain_margin_bound=True)),
        (120, LoopFigures(ugf_hz=12e6, phase_margin_deg=58.0, gain_margin_db=15.0, low_gain_db=80.0)),
        (140, LoopFigures(ugf_hz=10e6, phase_margin_deg=64.0, gain_margin_db=11.0, low_gain_db=81.0)),
    ]


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_grid_worst_in_any_order(order):
    rows = figure_rows()
    figures = grid_figures([rows[i] for i in order])
    assert figures == GridFigures(
        gbw_min_mhz=pytest.approx(9.0),
        gbw_spread=pytest.approx(12 / 9),
        pm_min_deg=58.0,
        gain_margin_db=11.0,
        gbw_max_at_mv=120,
        gbw_min_at_mv=100,
        gain_min_db=75.0,
        gain_min_at_mv=100,
        gain_margin_bound=False,
    )


@pytest.mark.parametrize("worst_first", [True, False])
def test_grid_keeps_lower_bound_flag_of_worst_gain_margin(worst_first):
    rows = [
        (100, LoopFigures(10e6, 60.0, 9.5, 80.0, gain_margin_bound=True)),
        (120, LoopFigures(10e6, 60.0, 14.0, 80.0)),
    ]
    if not worst_first:
        rows.reverse()
    figures = grid_figures(rows)
    assert figures.gain_margin_db == 9.5
    assert figures.gain_margin_bound


# Input grid

def peak_ugf(level_mv):
    """Unity-gain frequency with a narrow peak near 812 mV."""
    return 10e6 * (1 + 0.5 * math.exp(-((level_mv - 812) / 15) ** 2))


def grid(step_mv, top_mv=1700):
    return list(range(100, top_mv + 1, step_mv))


def family_figures(levels):
    frequency = sweep()
    return grid_figures((level, loop_figures(frequency, family_gain(frequency, peak_ugf(level)))) for level in levels)


def test_fine_grid_catches_narrow_peak():
    check_grid(grid(20), 1.8)
    figures = family_figures(grid(20))
    assert figures.gbw_max_at_mv == 820
    assert figures.gbw_spread == pytest.approx(peak_ugf(820) / 10e6, rel=0.01)
    assert figures.gbw_spread > 1.3


@pytest.mark.parametrize("sag_mv", [100, 1700])
def test_grid_finds_smallest_gain_at_1k(sag_mv):
    # The gain at 1 kHz falls from 80 dB to 40 dB towards one end of the range
    frequency = sweep()
    p2 = TWO_PI * 60e6
    results, expected = [], {}
    for level in grid(20):
        a0 = 10 ** ((80 - 40 * math.exp(-abs(level - sag_mv) / 60)) / 20)
        p1 = pole_for_ugf(10e6, a0, p2)
        results.append((level, loop_figures(frequency, poles_gain(frequency, a0, [p1, p2]))))
        expected[level] = gain_db_at(1e3, a0, [p1, p2])
    figures = grid_figures(results)
    assert figures.gain_min_at_mv == sag_mv
    assert figures.gain_min_db == pytest.approx(expected[sag_mv], abs=0.01)
    assert figures.gain_min_db == pytest.approx(min(expected.values()), abs=0.01)


def test_coarse_grid_misses_peak_and_is_refused():
    # Show the 200 mV grid would hide the peak
    assert family_figures(grid(200)).gbw_spread < 1.01

    with pytest.raises(LoopError, match="steps 200 mV"):
        check_grid(grid(200), 1.8)


@pytest.mark.parametrize("levels, vdd, message", [
    (grid(20)[1:], 1.8, "starts at 120 mV"),
    (grid(20)[:-1], 1.8, "ends at 1680 mV"),
    (grid(20), 1.98, "ends at 1700 mV, not at 1880 mV"),
    ([90] + grid(20), 1.8, "starts at 90 mV"),
    (grid(20) + [1720], 1.8, "ends at 1720 mV"),
    ([level for level in grid(20) if level != 900], 1.8, "steps 40 mV from 880 mV"),
    ([100], 0.2 + 1e-9, "has 1 level"),
])
def test_grid_check_refuses(levels, vdd, message):
    with pytest.raises(LoopError, match=message):
        check_grid(levels, vdd)


@pytest.mark.parametrize("levels, vdd", [
    (grid(20), 1.8),
    (list(range(100, 1521, 20)), 1.62),
    (list(range(101, 1882, 20)), 1.98),
    ([100, 119, 139, 150] + list(range(160, 1701, 20)), 1.8),
])
def test_grid_check_accepts(levels, vdd):
    check_grid(levels, vdd)


# Range ends

PEAK_MHZ = peak_ugf(820) / 1e6

# GBW in MHz at 0.1 V, 0.2 V, VDD-0.2 V and VDD-0.1 V, with the expected
# low-end and high-end losses
LOW_WEAKER = ((4.0, 8.0, 9.5, 7.0), 2.0, 9.5 / 7.0)
HIGH_WEAKER = ((7.0, 9.5, 8.0, 4.0), 9.5 / 7.0, 2.0)


def ends_ugf(vdd, ends_mhz):
    """peak_ugf with the two end levels and the two plateau levels set to ends_mhz."""
    top = round(vdd * 1000)
    fixed = dict(zip((100, 200, top - 200, top - 100), ends_mhz))

    def ugf(level):
        return fixed[level] * 1e6 if level in fixed else peak_ugf(level)
    return ugf


def check_ends(figures, ends_mhz, low_end_loss, high_end_loss):
    low_end, low_plateau, high_plateau, high_end = ends_mhz
    assert figures["gbw_peak_mhz"] == pytest.approx(PEAK_MHZ, rel=0.005)
    assert figures["gbw_low_end_mhz"] == pytest.approx(low_end, rel=0.005)
    assert figures["gbw_low_plateau_mhz"] == pytest.approx(low_plateau, rel=0.005)
    assert figures["gbw_high_plateau_mhz"] == pytest.approx(high_plateau, rel=0.005)
    assert figures["gbw_high_end_mhz"] == pytest.approx(high_end, rel=0.005)
    assert figures["peak_over_low_plateau"] == pytest.approx(PEAK_MHZ / low_plateau, rel=0.005)
    assert figures["low_end_loss"] == pytest.approx(low_end_loss, rel=0.005)
    assert figures["peak_over_high_plateau"] == pytest.approx(PEAK_MHZ / high_plateau, rel=0.005)
    assert figures["high_end_loss"] == pytest.approx(high_end_loss, rel=0.005)
    assert figures["plateau_ratio"] == pytest.approx(high_plateau / low_plateau, rel=0.005)


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
@pytest.mark.parametrize("ends", [LOW_WEAKER, HIGH_WEAKER], ids=["low_weaker", "high_weaker"])
def test_end_figures_known_values(vdd, ends):
    ends_mhz, low_end_loss, high_end_loss = ends
    ugf = ends_ugf(vdd, ends_mhz)
    frequency = sweep()
    levels = grid(20, round(vdd * 1000) - 100)
    check_grid(levels, vdd)
    results = [(level, loop_figures(frequency, family_gain(frequency, ugf(level)))) for level in levels]

    figures = end_figures(results, vdd)
    check_ends(vars(figures), ends_mhz, low_end_loss, high_end_loss)

    # Keep the spread as the largest over the smallest GBW
    assert grid_figures(results).gbw_spread == pytest.approx(PEAK_MHZ / 4.0, rel=0.005)


@pytest.mark.parametrize("levels, vdd, message", [
    ([100] + list(range(110, 1691, 20)) + [1700], 1.8, "no level at 200 mV"),
    (grid(20) + [1710], 1.81, "no level at 1610 mV"),
    (list(range(101, 1882, 20)), 1.98, "no level at 100 mV"),
    (grid(20), 1.8005, "is 1600.5 mV, not a whole-mV level"),
])
def test_end_figures_refuse_levels_off_the_grid(levels, vdd, message):
    # Show the grid check alone lets each of these through
    check_grid(levels, vdd)

    results = [(level, LoopFigures(10e6, 60.0, 10.0, 80.0)) for level in levels]
    with pytest.raises(LoopError, match=message):
        end_figures(results, vdd)


@pytest.mark.parametrize("value, message", [
    (None, "not set"),
    ("", "is not a number"),
    ("1V8", "is not a number"),
    ("nan", "not a usable supply"),
    ("0.1", "not a usable supply"),
])
def test_supply_from_environment_refuses(monkeypatch, value, message):
    if value is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", value)
    with pytest.raises(LoopError, match=message):
        supply_from_environment()


# Mid-rail and inner levels

def flat_results(levels, fixed_mhz):
    """LoopFigures of 10 MHz GBW at every level, except the levels in fixed_mhz."""
    return [(level, LoopFigures(fixed_mhz.get(level, 10.0) * 1e6, 60.0, 10.0, 80.0)) for level in levels]


def uneven_mid_grid():
    """The 20 mV grid for 1.8 V with 900 mV replaced by 895 mV and 915 mV."""
    return sorted([level for level in grid(20) if level != 900] + [895, 915])


@pytest.mark.parametrize("vdd, levels, fixed_mhz, mid_mhz", [
    (1.8, grid(20), {880: 9.0, 900: 12.0, 920: 9.0}, 12.0),
    (1.62, grid(20, 1520), {800: 9.0, 820: 12.0}, 10.5),
    (1.98, grid(20, 1880), {980: 12.0, 1000: 9.0}, 10.5),
    (1.8, uneven_mid_grid(), {895: 9.0, 915: 13.0}, 10.0),
], ids=["on_grid", "between_rising", "between_falling", "uneven"])
def test_mid_rail_gbw(vdd, levels, fixed_mhz, mid_mhz):
    check_grid(levels, vdd)
    figures = mid_figures(flat_results(levels, fixed_mhz), vdd)
    assert figures.gbw_mid_mhz == pytest.approx(mid_mhz)


def gain_results(levels, gain_db):
    """LoopFigures of 10 MHz GBW at every level, with the 1 kHz gain given by level."""
    return [(level, LoopFigures(10e6, 60.0, 10.0, gain_db(level))) for level in levels]


@pytest.mark.parametrize("vdd, levels, gain_db, mid_db", [
    (1.8, grid(20), lambda level: 40.0 + 20.0 * (level == 900), 60.0),
    (1.62, grid(20, 1520), lambda level: 30.0 + level / 40, 30.0 + 810 / 40),
    (1.98, grid(20, 1880), lambda level: 90.0 - level / 20, 90.0 - 990 / 20),
], ids=["on_grid", "between_rising", "between_falling"])
def test_mid_rail_gain(vdd, levels, gain_db, mid_db):
    figures = mid_figures(gain_results(levels, gain_db), vdd)
    assert figures.gain_mid_db == pytest.approx(mid_db)

    # Keep the smallest gain over the range apart from the one at mid-rail
    smallest = min(gain_db(level) for level in levels)
    assert grid_figures(gain_results(levels, gain_db)).gain_min_db == pytest.approx(smallest)
    assert smallest < mid_db


def test_mid_rail_gain_from_curves():
    # A 1 kHz gain of 50 dB below 900 mV and 70 dB above it, read from whole curves
    frequency = sweep()
    levels = grid(20)
    results = []
    for level in levels:
        a0 = 10 ** ((50.0 if level < 900 else 70.0) / 20)
        results.append((level, loop_figures(frequency, poles_gain(frequency, a0, [TWO_PI * 10.0, TWO_PI * 200e6]))))
    figures = mid_figures(results, 1.8)
    assert figures.gain_mid_db == pytest.approx(70.0 - 20 * math.log10(math.hypot(1, 1e3 / 10.0)), abs=0.01)


@pytest.mark.parametrize("vdd, missing, message", [
    (1.8, 900, "around mid-rail 900 mV"),
    (1.62, 820, "around mid-rail 810 mV"),
])
def test_mid_rail_refuses_gap_around_it(vdd, missing, message):
    levels = [level for level in grid(20, round(vdd * 1000) - 100) if level != missing]
    with pytest.raises(LoopError, match=message):
        mid_figures(flat_results(levels, {}), vdd)


def inner_ugf(vdd, weak_side):
    """Flat 10 MHz, with the weaker end and both inner extremes on one side of the range."""
    top = round(vdd * 1000)

    # GBW in MHz by distance from the rail, with 120 mV outside the inner range
    weak = {100: 4.0, 120: 20.0, 200: 8.0, 400: 12.0}
    strong = {100: 5.0, 200: 9.5}
    if weak_side == "high":
        weak, strong = strong, weak
    fixed = dict(weak)
    fixed.update({top - level: value for level, value in strong.items()})

    def ugf(level):
        return fixed.get(level, 10.0) * 1e6
    return ugf


@pytest.mark.parametrize("vdd", [1.62, 1.8, 1.98])
@pytest.mark.parametrize("weak_side, low_end_loss_mid, high_end_loss_mid", [
    ("low", 2.5, 2.0),
    ("high", 2.0, 2.5),
])
def test_mid_figures_known_values(vdd, weak_side, low_end_loss_mid, high_end_loss_mid):
    ugf = inner_ugf(vdd, weak_side)
    frequency = sweep()
    levels = grid(20, round(vdd * 1000) - 100)
    check_grid(levels, vdd)
    results = [(level, loop_figures(frequency, family_gain(frequency, ugf(level)))) for level in levels]

    figures = mid_figures(results, vdd)
    assert figures.gbw_mid_mhz == pytest.approx(10.0, rel=0.005)
    assert figures.low_end_loss_mid == pytest.approx(low_end_loss_mid, rel=0.005)
    assert figures.high_end_loss_mid == pytest.approx(high_end_loss_mid, rel=0.005)
    assert figures.gbw_spread_inner == pytest.approx(12.0 / 8.0, rel=0.005)
    assert figures.gbw_inner_min_mhz == pytest.approx(8.0, rel=0.005)

    # Show the whole range spreads further
    assert grid_figures(results).gbw_spread == pytest.approx(20.0 / 4.0, rel=0.005)


@pytest.mark.parametrize("levels, vdd, message", [
    ([100] + list(range(110, 1691, 20)) + [1700], 1.8, "no level at 200 mV"),
    (grid(20) + [1710], 1.81, "no level at 1610 mV"),
    (list(range(101, 1882, 20)), 1.98, "no level at 100 mV"),
    (grid(20), 1.8005, "is 1700.5 mV, not a whole-mV level"),
])
def test_mid_figures_refuse_levels_off_the_grid(levels, vdd, message):
    check_grid(levels, vdd)
    with pytest.raises(LoopError, match=message):
        mid_figures(flat_results(levels, {}), vdd)


# Command line

def write_grid(folder, levels, ugf):
    folder.mkdir()
    frequency = sweep(per_decade=10)
    for level in levels:
        write_loop(folder / f"loop_{level:04d}.data", frequency, family_gain(frequency, ugf(level)))
    return folder


@pytest.fixture
def grid_folder(tmp_path):
    """A 20 mV grid of loop_<mV>.data files for VDD = 1.8 V."""
    return write_grid(tmp_path / "run", grid(20), peak_ugf)


def run_loop(arguments, vdd="1.8", signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_VDD", "SIGNOFF_DIR")}
    environment["PYTHONPATH"] = str(ROOT)
    if vdd is not None:
        environment["SIGNOFF_VDD"] = vdd
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run(
        [sys.executable, "-m", "measure.loop", *map(str, arguments)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unexpected line {line!r}"
        figures[name] = float(value)
    return figures


def test_command_prints_exactly_the_figures(grid_folder):
    result = run_loop([grid_folder])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == FIGURE_NAMES
    assert all("e" not in line.split(" = ")[1] for line in lines)

    figures = parse_figures(result.stdout)
    expected, ends, mids = measure_folder(grid_folder, 1.8)
    assert figures["gbw_min_mhz"] == pytest.approx(expected.gbw_min_mhz, rel=1e-5)
    assert figures["gbw_spread"] == pytest.approx(expected.gbw_spread, rel=1e-5)
    assert figures["pm_min_deg"] == pytest.approx(expected.pm_min_deg, rel=1e-5)
    assert figures["gain_margin_db"] == pytest.approx(expected.gain_margin_db, rel=1e-5)
    assert figures["gbw_max_at_mv"] == 820
    assert figures["gbw_min_at_mv"] == expected.gbw_min_at_mv
    assert figures["gain_min_db"] == pytest.approx(expected.gain_min_db, rel=1e-5)
    assert figures["gain_min_at_mv"] == expected.gain_min_at_mv
    assert figures["gbw_spread"] > 1.3
    assert "lower bound" in result.stderr

    # Compare the range-end and mid-rail figures with the same results
    for name, value in (vars(ends) | vars(mids)).items():
        assert figures[name] == pytest.approx(value, rel=1e-5)
    assert figures["gbw_peak_mhz"] == pytest.approx(PEAK_MHZ, rel=0.005)
    assert figures["gbw_low_end_mhz"] == pytest.approx(peak_ugf(100) / 1e6, rel=0.005)


@pytest.mark.parametrize("ends, vdd", [(LOW_WEAKER, "1.62"), (HIGH_WEAKER, "1.98")])
def test_command_prints_known_range_ends(tmp_path, ends, vdd):
    ends_mhz, low_end_loss, high_end_loss = ends
    top = round(float(vdd) * 1000)
    folder = write_grid(tmp_path / "run", grid(20, top - 100), ends_ugf(float(vdd), ends_mhz))
    result = run_loop([folder], vdd=vdd)
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    check_ends(figures, ends_mhz, low_end_loss, high_end_loss)

    # Check the mid-rail figures, with VDD/2 between two grid levels
    low_end, low_plateau, high_plateau, high_end = ends_mhz
    mid = top // 2
    mid_mhz = (peak_ugf(mid - 10) + peak_ugf(mid + 10)) / 2e6
    assert figures["gbw_mid_mhz"] == pytest.approx(mid_mhz, rel=0.005)
    assert figures["low_end_loss_mid"] == pytest.approx(mid_mhz / low_end, rel=0.005)
    assert figures["high_end_loss_mid"] == pytest.approx(mid_mhz / high_end, rel=0.005)
    assert figures["gbw_inner_min_mhz"] == pytest.approx(min(low_plateau, high_plateau), rel=0.005)
    assert figures["gbw_spread_inner"] == pytest.approx(PEAK_MHZ / min(low_plateau, high_plateau), rel=0.005)


def test_command_fails_without_plateau_level(tmp_path):
    # Offset the inner levels by 10 mV so the grid still passes its own check
    levels = [100] + list(range(110, 1691, 20)) + [1700]
    folder = write_grid(tmp_path / "run", levels, peak_ugf)
    result = run_loop([folder])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "input grid has no level at 200 mV" in result.stderr


def test_command_reads_signoff_dir(grid_folder):
    result = run_loop([], signoff_dir=grid_folder)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == FIGURE_NAMES


def damage_empty(folder):
    (folder / "loop_0900.data").write_text("")


def damage_garbled(folder):
    path = folder / "loop_0900.data"
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:20] + "#" + lines[5][21:]
    path.write_text("\n".join(lines) + "\n")


def damage_nan(folder):
    path = folder / "loop_0900.data"
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:2] + ["nan"])
    path.write_text("\n".join(lines) + "\n")


def damage_header(folder):
    path = folder / "loop_0900.data"
    text = path.read_text()
    path.write_text(text.replace("loopgain", "v(out)", 2))


def damage_short_line(folder):
    path = folder / "loop_0900.data"
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:2])
    path.write_text("\n".join(lines) + "\n")


def damage_never_crossing(folder):
    frequency = sweep(stop=1e5, per_decade=10)
    write_loop(folder / "loop_0900.data", frequency, family_gain(frequency, 10e6))


def damage_missing(folder):
    (folder / "loop_0900.data").unlink()


def damage_coarse(folder):
    for path in folder.glob("loop_*.data"):
        if int(path.stem[5:]) % 200 != 100:
            path.unlink()


def damage_stray_name(folder):
    (folder / "loop_0900.data").rename(folder / "loop_900.data")


def damage_all(folder):
    for path in folder.glob("loop_*.data"):
        path.unlink()


@pytest.mark.parametrize("damage, message", [
    (damage_empty, "loop_0900.data: file is empty"),
    (damage_garbled, "loop_0900.data, line 6: value"),
    (damage_nan, "loop_0900.data, line 6: value 'nan' is NaN"),
    (damage_header, "loop_0900.data, line 1: header has no vector 'loopgain'"),
    (damage_short_line, "loop_0900.data, line 92: 2 columns"),
    (damage_never_crossing, "loop_0900.data: loop gain never crosses unity"),
    (damage_missing, "steps 40 mV from 880 mV"),
    (damage_coarse, "steps 200 mV"),
    (damage_stray_name, "loop_900.data: name is not"),
    (damage_all, "holds no loop_"),
])
def test_command_fails_on_bad_input(grid_folder, damage, message):
    damage(grid_folder)
    result = run_loop([grid_folder])
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("vdd, message", [
    (None, "SIGNOFF_VDD is not set"),
    ("1.8V", "is not a number"),
    ("1.98", "ends at 1700 mV, not at 1880 mV"),
])
def test_command_fails_on_bad_supply(grid_folder, vdd, message):
    result = run_loop([grid_folder], vdd=vdd)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_command_fails_without_folder(tmp_path):
    result = run_loop([])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR is not set" in result.stderr

    result = run_loop([tmp_path / "absent"])
    assert result.returncode != 0
    assert result.stdout == ""
    assert "is not a folder" in result.stderr
