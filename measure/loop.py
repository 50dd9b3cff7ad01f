"""Loop-gain figures"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.waveform import WaveformError, read_loop_gain

LEVEL_FILE = re.compile(r"loop_(\d{4})\.data")
GRID_STEP_MV = 20
RANGE_MARGIN_MV = 100
RANGE_SLACK_MV = 1
PLATEAU_MARGIN_MV = 200
WHOLE_MV_TOLERANCE = 1e-6
START_PHASE_DEG = (-135.0, 45.0)
LOW_FREQUENCY_HZ = 1e3


class LoopError(Exception):
    pass


@dataclass
class LoopFigures:
    ugf_hz: float
    phase_margin_deg: float
    gain_margin_db: float
    low_gain_db: float
    gain_margin_bound: bool = False


@dataclass
class GridFigures:
    gbw_min_mhz: float
    gbw_spread: float
    pm_min_deg: float
    gain_margin_db: float
    gbw_max_at_mv: int
    gbw_min_at_mv: int
    gain_min_db: float
    gain_min_at_mv: int
    gain_margin_bound: bool = False


@dataclass
class EndFigures:
    gbw_peak_mhz: float
    gbw_low_end_mhz: float
    gbw_low_plateau_mhz: float
    gbw_high_plateau_mhz: float
    gbw_high_end_mhz: float
    peak_over_low_plateau: float
    low_end_loss: float
    peak_over_high_plateau: float
    high_end_loss: float
    plateau_ratio: float


@dataclass
class MidFigures:
    gbw_mid_mhz: float
    low_end_loss_mid: float
    high_end_loss_mid: float
    gbw_spread_inner: float
    gbw_inner_min_mhz: float
    gain_mid_db: float


def interpolate(values, i, fraction):
    return values[i] + fraction * (values[i + 1] - values[i])


def loop_figures(frequency, gain):
    """Unity-gain frequency, phase margin, gain margin and 1 kHz gain of one loop-gain curve."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.shape != gain.shape or frequency.size < 2:
        raise LoopError("loop gain needs matching frequency and gain arrays of at least 2 points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies must be positive and strictly increasing")
    if np.any(gain == 0) or not np.all(np.isfinite(gain)):
        raise LoopError("loop gain has zero or non-finite points")

    log_f = np.log10(frequency)
    gain_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # Check the low-frequency end
    if gain_db[0] <= 0:
        raise LoopError(f"loop gain starts below unity ({gain_db[0]:.3g} dB at {frequency[0]:.6g} Hz)")

    # Refuse an inverted loop gain, whose phase starts near 180 deg and would
    # give a large phase margin that looks healthy.
    if not START_PHASE_DEG[0] <= phase[0] <= START_PHASE_DEG[1]:
        raise LoopError(
            f"loop gain phase starts at {phase[0]:.1f} deg at {frequency[0]:.6g} Hz, "
            "near 0 deg is expected (sign of the loop gain?)"
        )

    # Find every unity crossing
    crossings = []
    for i in range(len(frequency) - 1):
        if (gain_db[i] >= 0) != (gain_db[i + 1] >= 0):
            fraction = gain_db[i] / (gain_db[i] - gain_db[i + 1])
            crossings.append((i, fraction))
    if not crossings:
        raise LoopError(f"loop gain never crosses unity up to {frequency[-1]:.6g} Hz")

    # Take the first crossing as the unity-gain frequency. The phase margin is
    # the smallest over every crossing, because a loop gain that comes back
    # above unity can oscillate at the later crossing.
    first, first_fraction = crossings[0]
    ugf = 10 ** interpolate(log_f, first, first_fraction)
    phase_at_ugf = interpolate(phase, first, first_fraction)
    phase_margin = min(180 + interpolate(phase, i, fraction) for i, fraction in crossings)

    gain_margin, bound = gain_margin_db(gain_db, phase, first, first_fraction, phase_at_ugf)
    low_gain = gain_at_db(frequency, gain_db, LOW_FREQUENCY_HZ)
    return LoopFigures(float(ugf), float(phase_margin), float(gain_margin), float(low_gain), bound)


def gain_at_db(frequency, gain_db, at_hz):
    """Loop gain in dB at one frequency, interpolated in log frequency."""
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise LoopError(
            f"loop gain sweep spans {frequency[0]:.6g} Hz to {frequency[-1]:.6g} Hz, "
            f"the gain at {at_hz:.6g} Hz is needed"
        )
    return np.interp(np.log10(at_hz), np.log10(frequency), gain_db)


def gain_margin_db(gain_db, phase, first, first_fraction, phase_at_ugf):
    """Gain margin at the -180 deg phase crossing next to the unity-gain frequency."""
    below = phase + 180

    # Search upwards from the unity-gain frequency
    if phase_at_ugf > -180:
        level = np.concatenate(([interpolate(gain_db, first, first_fraction)], gain_db[first + 1:]))
        margin = np.concatenate(([phase_at_ugf + 180], below[first + 1:]))
        for i in range(len(margin) - 1):
            if margin[i] > 0 >= margin[i + 1]:
                return -interpolate(level, i, margin[i] / (margin[i] - margin[i + 1])), False

        # Report the last point as a lower bound when the phase never gets to -180 deg
        return -gain_db[-1], True

    # Use the nearest crossing below when the phase is already past -180 deg
    # at unity gain, which gives the negative margin of that unstable loop. The
    # start-phase check guarantees such a crossing exists.
    downward = np.nonzero((below[:-1] > 0) & (below[1:] <= 0))[0]
    i = downward[downward <= first][-1]
    return -interpolate(gain_db, i, below[i] / (below[i] - below[i + 1])), False


def grid_figures(results):
    """Worst-case figures over (level_mv, LoopFigures) pairs of one input grid."""
    results = list(results)
    if not results:
        raise LoopError("no loop-gain results")

    ugf_min_level, ugf_min = min(((level, figures.ugf_hz) for level, figures in results), key=lambda item: item[1])
    ugf_max_level, ugf_max = max(((level, figures.ugf_hz) for level, figures in results), key=lambda item: item[1])
    worst_gain = min((figures for _, figures in results), key=lambda figures: figures.gain_margin_db)
    low_gain_level, low_gain = min(((level, figures.low_gain_db) for level, figures in results), key=lambda item: item[1])

    return GridFigures(
        gbw_min_mhz=ugf_min / 1e6,
        gbw_spread=ugf_max / ugf_min,
        pm_min_deg=min(figures.phase_margin_deg for _, figures in results),
        gain_margin_db=worst_gain.gain_margin_db,
        gbw_max_at_mv=ugf_max_level,
        gbw_min_at_mv=ugf_min_level,
        gain_min_db=low_gain,
        gain_min_at_mv=low_gain_level,
        gain_margin_bound=worst_gain.gain_margin_bound,
    )


def end_figures(results, vdd):
    """GBW at both ends of the input range, on the plateaus next to them and at the peak."""
    ugf = level_ugf(results)

    # Read the four levels and the peak
    low_end = gbw_at_mhz(ugf, RANGE_MARGIN_MV, vdd)
    low_plateau = gbw_at_mhz(ugf, PLATEAU_MARGIN_MV, vdd)
    high_plateau = gbw_at_mhz(ugf, level_below_supply(vdd, PLATEAU_MARGIN_MV), vdd)
    high_end = gbw_at_mhz(ugf, level_below_supply(vdd, RANGE_MARGIN_MV), vdd)
    peak = max(ugf.values()) / 1e6

    return EndFigures(
        gbw_peak_mhz=peak,
        gbw_low_end_mhz=low_end,
        gbw_low_plateau_mhz=low_plateau,
        gbw_high_plateau_mhz=high_plateau,
        gbw_high_end_mhz=high_end,
        peak_over_low_plateau=peak / low_plateau,
        low_end_loss=low_plateau / low_end,
        peak_over_high_plateau=peak / high_plateau,
        high_end_loss=high_plateau / high_end,
        plateau_ratio=high_plateau / low_plateau,
    )


def mid_figures(results, vdd):
    """GBW and loop gain at mid-rail, each end's loss against it, and the spread between the plateau levels."""
    ugf = level_ugf(results)
    mid = gbw_mid_mhz(ugf, vdd)
    gain_mid = mid_value({level: figures.low_gain_db for level, figures in results}, vdd, "loop gain")
    low_end = gbw_at_mhz(ugf, RANGE_MARGIN_MV, vdd)
    high_end = gbw_at_mhz(ugf, level_below_supply(vdd, RANGE_MARGIN_MV), vdd)

    # Take every level from 0.2 V to VDD-0.2 V, both of which must be on the grid
    low_plateau = PLATEAU_MARGIN_MV
    high_plateau = level_below_supply(vdd, PLATEAU_MARGIN_MV)
    for level in (low_plateau, high_plateau):
        gbw_at_mhz(ugf, level, vdd)
    inner = [value / 1e6 for level, value in ugf.items() if low_plateau <= level <= high_plateau]

    return MidFigures(
        gbw_mid_mhz=mid,
        low_end_loss_mid=mid / low_end,
        high_end_loss_mid=mid / high_end,
        gbw_spread_inner=max(inner) / min(inner),
        gbw_inner_min_mhz=min(inner),
        gain_mid_db=gain_mid,
    )


def level_ugf(results):
    ugf = {level: figures.ugf_hz for level, figures in results}
    if not ugf:
        raise LoopError("no loop-gain results")
    return ugf


def gbw_at_mhz(ugf, level, vdd):
    if level not in ugf:
        raise LoopError(f"input grid has no level at {level} mV, the GBW there is needed (VDD {vdd:g} V)")
    return ugf[level] / 1e6


def gbw_mid_mhz(ugf, vdd):
    """GBW at VDD/2, interpolated in input level between the grid levels around it."""
    return mid_value(ugf, vdd, "GBW") / 1e6


def mid_value(values, vdd, what):
    """A figure at VDD/2, interpolated in input level between the grid levels around it."""
    mid = vdd * 1000 / 2
    below = [level for level in values if level <= mid + WHOLE_MV_TOLERANCE]
    above = [level for level in values if level >= mid - WHOLE_MV_TOLERANCE]
    if not below or not above or min(above) - max(below) > GRID_STEP_MV:
        raise LoopError(
            f"input grid has no levels at most {GRID_STEP_MV} mV apart around mid-rail {mid:.6g} mV, "
            f"the {what} there is needed (VDD {vdd:g} V)"
        )
    lower, upper = max(below), min(above)

    # Use the level itself where mid-rail is on the grid
    if lower == upper:
        return values[lower]
    fraction = (mid - lower) / (upper - lower)
    return values[lower] + fraction * (values[upper] - values[lower])


def level_below_supply(vdd, margin_mv):
    """Grid level margin_mv below VDD, which must be a whole number of mV."""
    level = vdd * 1000 - margin_mv
    if abs(level - round(level)) > WHOLE_MV_TOLERANCE:
        raise LoopError(f"VDD {vdd:g} V less {margin_mv} mV is {level:.6g} mV, not a whole-mV level of the grid")
    return round(level)


def supply_from_environment():
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise LoopError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise LoopError(f"SIGNOFF_VDD '{text}' is not a number") from None
    if not math.isfinite(vdd) or vdd * 1000 <= 2 * RANGE_MARGIN_MV:
        raise LoopError(f"SIGNOFF_VDD '{text}' is not a usable supply in volts")
    return vdd


def check_grid(levels_mv, vdd):
    """Refuse a grid that is too coarse or does not span 0.1 V to VDD-0.1 V."""
    levels = sorted(levels_mv)
    if len(set(levels)) != len(levels):
        raise LoopError("input grid repeats a level")
    if len(levels) < 2:
        raise LoopError(f"input grid has {len(levels)} level, the input range needs more")

    low = RANGE_MARGIN_MV
    high = vdd * 1000 - RANGE_MARGIN_MV
    if abs(levels[0] - low) > RANGE_SLACK_MV:
        raise LoopError(f"input grid starts at {levels[0]} mV, not at {low} mV")
    if abs(levels[-1] - high) > RANGE_SLACK_MV:
        raise LoopError(f"input grid ends at {levels[-1]} mV, not at {high:.0f} mV (VDD {vdd:g} V)")

    for lower, upper in zip(levels, levels[1:]):
        if upper - lower > GRID_STEP_MV:
            raise LoopError(f"input grid steps {upper - lower} mV from {lower} mV, at most {GRID_STEP_MV} mV is allowed")


def level_files(folder):
    """Map input level in mV to its loop_<mV>.data file."""
    folder = Path(folder)
    if not folder.is_dir():
        raise LoopError(f"{folder} is not a folder")
    files = {}
    for path in sorted(folder.glob("loop_*.data")):
        match = LEVEL_FILE.fullmatch(path.name)
        if not match:
            raise LoopError(f"{path}: name is not loop_<four-digit mV>.data")
        files[int(match.group(1))] = path
    if not files:
        raise LoopError(f"{folder} holds no loop_*.data file")
    return files


def measure_folder(folder, vdd):
    files = level_files(folder)
    check_grid(files, vdd)

    results = []
    for level, path in sorted(files.items()):
        frequency, gain = read_loop_gain(path)
        try:
            results.append((level, loop_figures(frequency, gain)))
        except LoopError as error:
            raise LoopError(f"{path}: {error}") from None
    return grid_figures(results), end_figures(results, vdd), mid_figures(results, vdd)


def plain(value, digits=6):
    return np.format_float_positional(value, precision=digits, unique=False, fractional=False, trim="-")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.loop", description="Loop-gain figures over the input grid.")
    parser.add_argument("folder", nargs="?", help="run folder with loop_<mV>.data files (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LoopError("no folder given and SIGNOFF_DIR is not set")
        figures, ends, mids = measure_folder(folder, supply_from_environment())
    except (LoopError, WaveformError) as error:
        print(f"measure.loop: error: {error}", file=sys.stderr)
        return 1

    if figures.gain_margin_bound:
        print("measure.loop: note: phase stays above -180 deg over the sweep, "
              "gain margin is a lower bound at the highest frequency", file=sys.stderr)
    print(f"gbw_min_mhz = {plain(figures.gbw_min_mhz)}")
    print(f"gbw_spread = {plain(figures.gbw_spread)}")
    print(f"pm_min_deg = {plain(figures.pm_min_deg)}")
    print(f"gain_margin_db = {plain(figures.gain_margin_db)}")
    print(f"gbw_max_at_mv = {figures.gbw_max_at_mv}")
    print(f"gbw_min_at_mv = {figures.gbw_min_at_mv}")
    print(f"gain_min_db = {plain(figures.gain_min_db)}")
    print(f"gain_min_at_mv = {figures.gain_min_at_mv}")

    # GBW near the range ends, read but not judged
    print(f"gbw_peak_mhz = {plain(ends.gbw_peak_mhz)}")
    print(f"gbw_low_end_mhz = {plain(ends.gbw_low_end_mhz)}")
    print(f"gbw_low_plateau_mhz = {plain(ends.gbw_low_plateau_mhz)}")
    print(f"gbw_high_plateau_mhz = {plain(ends.gbw_high_plateau_mhz)}")
    print(f"gbw_high_end_mhz = {plain(ends.gbw_high_end_mhz)}")
    print(f"peak_over_low_plateau = {plain(ends.peak_over_low_plateau)}")
    print(f"low_end_loss = {plain(ends.low_end_loss)}")
    print(f"peak_over_high_plateau = {plain(ends.peak_over_high_plateau)}")
    print(f"high_end_loss = {plain(ends.high_end_loss)}")
    print(f"plateau_ratio = {plain(ends.plateau_ratio)}")

    # GBW against mid-rail and between the plateaus, read but not judged
    print(f"gbw_mid_mhz = {plain(mids.gbw_mid_mhz)}")
    print(f"low_end_loss_mid = {plain(mids.low_end_loss_mid)}")
    print(f"high_end_loss_mid = {plain(mids.high_end_loss_mid)}")
    print(f"gbw_spread_inner = {plain(mids.gbw_spread_inner)}")
    print(f"gbw_inner_min_mhz = {plain(mids.gbw_inner_min_mhz)}")
    print(f"gain_mid_db = {plain(mids.gain_mid_db)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
