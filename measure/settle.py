"""Step-response settling time"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure.waveform import WaveformError, read_step

FINAL_WINDOW = 0.02
SETTLED_BEFORE = 0.10

# A source step not clearly larger than the band cannot define a settling time
SOURCE_STEP_BANDS = 10


class SettleError(Exception):
    pass


def step_instant(time, source, tolerance):
    """Time the source first crosses 50% of its own step."""
    step = source[-1] - source[0]
    if abs(step) < SOURCE_STEP_BANDS * tolerance:
        raise SettleError(
            f"source shows no step ({source[0]:.6g} V to {source[-1]:.6g} V, "
            f"less than {SOURCE_STEP_BANDS} times the {tolerance * 1e3:g} mV band)"
        )

    # Interpolate the first sample at or past half the step
    distance = (source - (source[0] + step / 2)) * np.sign(step)
    k = int(np.argmax(distance >= 0))
    fraction = -distance[k - 1] / (distance[k] - distance[k - 1])
    return time[k - 1] + fraction * (time[k] - time[k - 1])


def final_value(time, output):
    """Time-weighted mean of the output over the last 2% of the record."""
    start = time[-1] - FINAL_WINDOW * (time[-1] - time[0])
    inside = time > start
    window_time = np.concatenate(([start], time[inside]))
    window_output = np.concatenate(([np.interp(start, time, output)], output[inside]))
    area = np.sum(np.diff(window_time) * (window_output[1:] + window_output[:-1]) / 2)
    return area / (window_time[-1] - window_time[0])


def settling_time(time, source, output, tolerance=1e-3):
    """Seconds from the source step to the last exit of the output from final +/- tolerance."""
    time = np.asarray(time, dtype=float)
    source = np.asarray(source, dtype=float)
    output = np.asarray(output, dtype=float)
    if not time.shape == source.shape == output.shape or time.size < 3:
        raise SettleError("step response needs matching time, source and output arrays of at least 3 points")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time must increase strictly")
    if not tolerance > 0:
        raise SettleError(f"tolerance {tolerance!r} must be positive")

    start = step_instant(time, source, tolerance)
    final = final_value(time, output)
    error = output - final

    # Find the last sample outside the band
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if outside.size == 0 or time[outside[-1]] <= start:
        raise SettleError(
            f"output never leaves the {tolerance * 1e3:g} mV band around {final:.6g} V "
            f"after the step at {start * 1e9:.6g} ns (no step seen)"
        )
    k = outside[-1]

    # Refuse a record that ends before the output has clearly settled
    limit = time[-1] - SETTLED_BEFORE * (time[-1] - time[0])
    if time[k] > limit:
        raise SettleError(
            f"output is still outside the {tolerance * 1e3:g} mV band at {time[k] * 1e9:.6g} ns, "
            f"within the last {SETTLED_BEFORE:.0%} of the record (not settled before the end)"
        )

    # Interpolate the crossing into the band
    edge = np.sign(error[k]) * tolerance
    fraction = (error[k] - edge) / (error[k] - error[k + 1])
    settled = time[k] + fraction * (time[k + 1] - time[k])
    return float(settled - start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.settle", description="Settling time of the step bench.")
    parser.add_argument("folder", nargs="?", help="run folder with step.data (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        folder = arguments.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SettleError("no folder given and SIGNOFF_DIR is not set")
        time, source, output = read_step(Path(folder) / "step.data")
        settle = settling_time(time, source, output)
    except (SettleError, WaveformError) as error:
        print(f"measure.settle: error: {error}", file=sys.stderr)
        return 1

    settle_ns = np.format_float_positional(settle * 1e9, precision=6, unique=False, fractional=False, trim="-")
    print(f"settle_ns = {settle_ns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
