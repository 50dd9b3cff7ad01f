"""Follower error-budget model"""

import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from measure.loop import LoopError, loop_figures
from measure.settle import SettleError, settling_time
from measure.waveform import (WaveformError, expect_scale, read_loop_gain, read_noise_density, read_step,
                              read_supply_gain, read_table)

# Step of the settling row
START_V = 0.3
FINAL_V = 1.3
BAND_V = 1e-3

# Integration of the step
TIME_STEP_S = 0.05e-9
RECORD_S = 1.1e-6
STEP_AT_S = 50e-9
EDGE_S = 2e-9

# The Miller integrator is read at a tenth of the crossing, where the loop
# gain falls as 1/f and the output follows the integrator
MIDBAND = 0.1

# Fit of the loop at the final level: up to twice the crossing, where the
# loop gain is still above one half, with four zeros and five poles
FIT_BAND = 2.0
FIT_ZEROS = 4
FIT_ITERATIONS = 20

# A fitted pole above the fit band with a zero closer to it than this share
# of its magnitude is a pair that the data do not hold, so both are dropped.
# A lightly damped one rings long after the step and reads as slow settling.
DOUBLET = 0.05

# Budget frequencies and band
RIPPLE_HZ = (10e3, 500e3)
NOISE_BAND_HZ = (1e3, 10e6)


class ModelError(Exception):
    pass


@dataclass
class LoopPoint:
    level_mv: int
    ugf_hz: float
    phase_margin_deg: float
    low_gain_db: float
    frequency: np.ndarray
    gain: np.ndarray


@dataclass
class Slew:
    """Saturated slew currents and Miller capacitance against output level."""
    level: np.ndarray
    rise_current: np.ndarray
    fall_current: np.ndarray
    cap_level: np.ndarray
    rise_cap: np.ndarray
    fall_cap: np.ndarray

    def rise_rate(self, volts):
        return np.interp(volts, self.level, self.rise_current) / np.interp(volts, self.cap_level, self.rise_cap)

    def fall_rate(self, volts):
        return np.interp(volts, self.level, self.fall_current) / np.interp(volts, self.cap_level, self.fall_cap)


@dataclass
class Charge:
    """Pair current while the input steps with the output held at the start."""
    time: np.ndarray
    source: np.ndarray
    inp: np.ndarray
    current: np.ndarray

    def extra_current(self):
        """Current beyond the held pairs' final value after the step, from the tail nodes' charge."""
        after = self.time >= STEP_AT_S
        return np.where(after, np.maximum(self.current - self.current[-1], 0.0), 0.0)


# Loop and pole pair

def pole_pair(ugf_hz, phase_margin_deg):
    """Integrator and second pole (rad/s) of the two-pole loop with this crossing and margin."""
    if not (ugf_hz > 0 and math.isfinite(ugf_hz)):
        raise ModelError(f"unity-gain frequency {ugf_hz!r} Hz is not positive")
    if not 0 < phase_margin_deg < 90:
        raise ModelError(f"phase margin {phase_margin_deg!r} deg is outside 0 to 90, no pole pair has it")
    crossing = 2 * math.pi * ugf_hz
    second = crossing * math.tan(math.radians(phase_margin_deg))
    integrator = crossing * math.sqrt(1 + (crossing / second) ** 2)
    return integrator, second


@dataclass
class Stage:
    """What follows the Miller integrator x: dz/dt = a z + b x, out = c z."""
    a: np.ndarray
    b: np.ndarray
    c: np.ndarray

    def steady_gain(self):
        return float(-self.c @ np.linalg.solve(self.a, self.b))

    def poles(self):
        return np.linalg.eigvals(self.a)


def second_pole(pole):
    """The stage of the pole pair: out follows x through one pole (rad/s)."""
    return Stage(np.array([[-pole]]), np.array([pole]), np.array([1.0]))


def rational_fit(s, h, zeros, poles):
    """Sanathanan-Koerner fit h = N(s) / D(s), D monic, its poles reflected into the left half-plane."""
    weight = np.ones(len(s), dtype=complex)
    for _ in range(FIT_ITERATIONS):
        columns = [s ** k for k in range(zeros + 1)] + [-h * s ** k for k in range(poles)]
        matrix = np.array(columns).T / weight[:, None]
        target = h * s ** poles / weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        denominator = np.concatenate([solution[zeros + 1:], [1.0]])
        weight = np.polyval(denominator[::-1], s)

    roots = np.roots(denominator[::-1])
    roots = np.where(roots.real > 0, -roots.conj(), roots)
    denominator = np.real(np.poly(roots))[::-1]
    basis = np.array([s ** k for k in range(zeros + 1)]).T / np.polyval(denominator[::-1], s)[:, None]
    numerator = np.linalg.lstsq(np.vstack([basis.real, basis.imag]), np.concatenate([h.real, h.imag]), rcond=None)[0]
    return numerator, denominator


def miller_integrator(frequency, gain, ugf_hz):
    """Unity-gain frequency (rad/s) of the Miller integrator: w |L| at MIDBAND times the crossing."""
    at = MIDBAND * ugf_hz
    if not frequency[0] <= at <= frequency[-1]:
        raise ModelError(f"the loop gain spans {frequency[0]:g} Hz to {frequency[-1]:g} Hz, not {at:g} Hz")
    magnitude = 10 ** np.interp(math.log10(at), np.log10(frequency), np.log10(np.abs(gain)))
    return 2 * math.pi * at * magnitude


def fitted_stage(frequency, gain, integrator, ugf_hz, band=FIT_BAND, zeros=FIT_ZEROS):
    """The stage after the Miller integrator, fitted to the measured loop gain.

    With L(s) = (wi / s) H(s), the measured H = L s / wi is fitted up to
    band times the crossing, in s / wc, and realised in companion form.
    """
    crossing = 2 * math.pi * ugf_hz
    inside = frequency <= band * ugf_hz
    if np.count_nonzero(inside) < 4 * (zeros + 2):
        raise ModelError(f"the loop gain has {np.count_nonzero(inside)} points up to {band:g} times the crossing, "
                         f"too few to fit {zeros} zeros and {zeros + 1} poles")
    s = 2j * math.pi * frequency[inside] / crossing
    h = gain[inside] * s * crossing / integrator
    numerator, denominator = rational_fit(s, h, zeros, zeros + 1)
    numerator, denominator = drop_doublets(s, h, numerator, denominator, band)

    zeros = len(numerator) - 1
    order = zeros + 1
    a = np.zeros((order, order))
    a[:-1, 1:] = np.eye(order - 1)
    a[-1, :] = -denominator[:order]
    b = np.zeros(order)
    b[-1] = 1.0
    c = np.zeros(order)
    c[:zeros + 1] = numerator
    return Stage(a * crossing, b * crossing, c)


def drop_doublets(s, h, numerator, denominator, band):
    """Drop pole and zero pairs above the band that cancel, and refit the numerator."""
    poles = list(np.roots(denominator[::-1]))
    zeros = list(np.roots(numerator[::-1]))
    dropped = True
    while dropped:
        dropped = False
        for pole in poles:
            if abs(pole) <= band or not zeros:
                continue
            nearest = min(zeros, key=lambda zero: abs(zero - pole))
            if abs(nearest - pole) < DOUBLET * abs(pole):
                poles.remove(pole)
                zeros.remove(nearest)
                dropped = True
                break
    if len(poles) == len(denominator) - 1:
        return numerator, denominator

    # Fit the numerator again over the poles that are left
    denominator = np.real(np.poly(poles))[::-1]
    basis = np.array([s ** k for k in range(len(zeros) + 1)]).T / np.polyval(denominator[::-1], s)[:, None]
    numerator = np.linalg.lstsq(np.vstack([basis.real, basis.imag]), np.concatenate([h.real, h.imag]), rcond=None)[0]
    return numerator, denominator


def loop_point(path, level_mv):
    try:
        frequency, gain = read_loop_gain(path)
        figures = loop_figures(frequency, gain)
    except (LoopError, WaveformError) as error:
        raise ModelError(f"{path}: {error}") from None
    return LoopPoint(level_mv, figures.ugf_hz, figures.phase_margin_deg, figures.low_gain_db, frequency, gain)


# Slew

def slew_time(level, current, cap, start, end):
    """Time to slew from start to end at dV/dt = I(V) / C(V), by the trapezoid rule."""
    level = np.asarray(level, dtype=float)
    if not level[0] <= min(start, end) and max(start, end) <= level[-1]:
        raise ModelError(f"slew table spans {level[0]:g} V to {level[-1]:g} V, not {start:g} V to {end:g} V")
    volts = np.linspace(start, end, 2001)
    rate = np.interp(volts, level, current) / np.interp(volts, level, cap)
    if np.any(rate <= 0):
        raise ModelError(f"slew current is not positive between {start:g} V and {end:g} V")
    seconds_per_volt = 1 / rate
    return float(abs(np.sum(np.diff(volts) * (seconds_per_volt[1:] + seconds_per_volt[:-1]) / 2)))


# Step response

def source_step(time):
    """The step bench's source: START_V, then a 2 ns edge to FINAL_V at 50 ns."""
    return np.interp(time, [0, STEP_AT_S, STEP_AT_S + EDGE_S, time[-1] + 1], [START_V, START_V, FINAL_V, FINAL_V])


def step_response(time, inp, integrator, stage, rise_rate, fall_rate, extra_rate=None):
    """Output of the slew-limited loop, by fourth-order Runge-Kutta.

    The Miller integrator x moves at integrator * (in - out), clipped to the
    slew rates at the present output level. While the loop slews upwards the
    steered pair also carries the charge that the input step moves off the
    tail nodes, so the extra rate raises the rising limit. Once the loop is
    linear that charge flows in both halves of the pair and moves nothing.
    The output follows x through the stage; stage = None makes out = x, a
    first-order loop. The loop starts at rest with out = in.
    """
    time = np.asarray(time, dtype=float)
    inp = np.asarray(inp, dtype=float)
    extra = np.zeros_like(time) if extra_rate is None else np.asarray(extra_rate, dtype=float)
    if stage is None:
        stage = Stage(np.zeros((0, 0)), np.zeros(0), np.zeros(0))
        output = lambda x, z: x
        x = inp[0]
    else:
        fastest = np.max(np.abs(stage.poles())) * np.max(np.diff(time))
        if fastest > 2:
            raise ModelError(f"the time step is {fastest:.2g} times the fastest stage time constant, above 2")
        output = lambda x, z: stage.c @ z
        x = inp[0] / stage.steady_gain()
    z = -np.linalg.solve(stage.a, stage.b) * x if stage.b.size else stage.b

    def derivative(x, z, drive, push):
        out = output(x, z)
        rate = integrator * (drive - out)
        rate = min(max(rate, -fall_rate(out)), rise_rate(out) + push)
        return rate, stage.a @ z + stage.b * x

    out = np.empty_like(time)
    out[0] = output(x, z)
    for k in range(len(time) - 1):
        step = time[k + 1] - time[k]
        mid_in = (inp[k] + inp[k + 1]) / 2
        mid_push = (extra[k] + extra[k + 1]) / 2
        a = derivative(x, z, inp[k], extra[k])
        b = derivative(x + step / 2 * a[0], z + step / 2 * a[1], mid_in, mid_push)
        c = derivative(x + step / 2 * b[0], z + step / 2 * b[1], mid_in, mid_push)
        d = derivative(x + step * c[0], z + step * c[1], inp[k + 1], extra[k + 1])
        x += step / 6 * (a[0] + 2 * b[0] + 2 * c[0] + d[0])
        z = z + step / 6 * (a[1] + 2 * b[1] + 2 * c[1] + d[1])
        out[k + 1] = output(x, z)
    return out


def predict_step(final_loop, slew, charge):
    """Model output for the step, on the model's own time grid."""
    time = np.arange(0, RECORD_S + TIME_STEP_S / 2, TIME_STEP_S)
    source = source_step(time)
    inp = np.interp(time, charge.time, charge.inp)
    start_cap = np.interp(START_V, slew.cap_level, slew.rise_cap)
    extra = np.interp(time, charge.time, charge.extra_current()) / start_cap
    integrator = miller_integrator(final_loop.frequency, final_loop.gain, final_loop.ugf_hz)
    stage = fitted_stage(final_loop.frequency, final_loop.gain, integrator, final_loop.ugf_hz)

    def rise(volts):
        return max(float(slew.rise_rate(volts)), 0.0)

    def fall(volts):
        return max(float(slew.fall_rate(volts)), 0.0)

    out = step_response(time, inp, integrator, stage, rise, fall, extra)
    return time, source, out


def predict_single_rate_step(mid_loop, slew, mid):
    """The simpler model for comparison: one slew rate and the pole pair of the mid-rail loop."""
    time = np.arange(0, RECORD_S + TIME_STEP_S / 2, TIME_STEP_S)
    source = source_step(time)
    integrator, second = pole_pair(mid_loop.ugf_hz, mid_loop.phase_margin_deg)
    rise, fall = float(slew.rise_rate(mid)), float(slew.fall_rate(mid))
    out = step_response(time, source, integrator, second_pole(second), lambda volts: rise, lambda volts: fall)
    return time, source, out


def settle_seconds(time, source, out, where):
    try:
        return settling_time(time, source, out, BAND_V)
    except SettleError as error:
        raise ModelError(f"{where}: {error}") from None


# Budget

def supply_rejection_db(frequency, gain, at_hz):
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise ModelError(f"supply sweep spans {frequency[0]:g} Hz to {frequency[-1]:g} Hz, not {at_hz:g} Hz")
    return float(-20 * np.interp(math.log10(at_hz), np.log10(frequency), np.log10(gain)))


def integrated_noise(frequency, density, low, high):
    """RMS noise between two frequencies from a density in V/rtHz."""
    if not (frequency[0] <= low * 1.0001 and high <= frequency[-1] * 1.0001):
        raise ModelError(f"noise sweep spans {frequency[0]:g} Hz to {frequency[-1]:g} Hz, not {low:g} Hz to {high:g} Hz")
    inside = (frequency >= low * 0.9999) & (frequency <= high * 1.0001)
    f = frequency[inside]
    power = density[inside] ** 2
    return float(math.sqrt(np.sum(np.diff(f) * (power[1:] + power[:-1]) / 2)))


def swing(vin, vout, tolerance=BAND_V):
    """Lowest and highest output where the follower stays within the tolerance of its input."""
    good = np.abs(vout - vin) <= tolerance
    if not np.any(good):
        raise ModelError(f"the follower's output is nowhere within {tolerance * 1e3:g} mV of its input")
    return float(vout[good].min()), float(vout[good].max()), float(vout.min()), float(vout.max())


@dataclass
class Budget:
    corner: str
    vdd: float
    settle_model_ns: float
    settle_transistor_ns: float
    settle_error_pct: float
    settle_single_rate_ns: float
    final_ugf_mhz: float
    final_phase_margin_deg: float
    miller_integrator_mhz: float
    slew_rise_v_per_us: float
    slew_fall_v_per_us: float
    slew_time_ns: float
    miller_cap_pf: float
    step_charge_pc: float
    offset_mid_mv: float
    gain_error_mv: dict
    ripple_rejection_db: dict
    swing_low_v: float
    swing_high_v: float
    output_min_v: float
    output_max_v: float
    noise_uv: float
    noise_bench_uv: float

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")


def budget(corner, vdd, blocks):
    """Every figure of the error budget from one corner's block results."""
    final = blocks.loops[round(FINAL_V * 1000)]
    time, source, model_out = predict_step(final, blocks.slew, blocks.charge)
    model_settle = settle_seconds(time, source, model_out, "model step")
    step_time, step_source, step_out = blocks.step
    transistor_settle = settle_seconds(step_time, step_source, step_out, "transistor step")
    error = 100 * (model_settle - transistor_settle) / transistor_settle

    vin, vout = blocks.transfer
    mid = vdd / 2
    mid_loop = blocks.loops[math.floor(vdd * 500 + 0.5)]
    single_settle = settle_seconds(*predict_single_rate_step(mid_loop, blocks.slew, mid), "single-rate model step")
    low, high, out_min, out_max = swing(vin, vout)
    slew = blocks.slew
    charge = blocks.charge
    frequency, gain = blocks.supply
    noise_frequency, density = blocks.noise

    return Budget(
        corner=corner,
        vdd=vdd,
        settle_model_ns=model_settle * 1e9,
        settle_transistor_ns=transistor_settle * 1e9,
        settle_error_pct=error,
        settle_single_rate_ns=single_settle * 1e9,
        final_ugf_mhz=final.ugf_hz / 1e6,
        final_phase_margin_deg=final.phase_margin_deg,
        miller_integrator_mhz=miller_integrator(final.frequency, final.gain, final.ugf_hz) / (2 * math.pi * 1e6),
        slew_rise_v_per_us=float(slew.rise_rate(mid)) / 1e6,
        slew_fall_v_per_us=float(slew.fall_rate(mid)) / 1e6,
        slew_time_ns=slew_time(slew.cap_level, np.interp(slew.cap_level, slew.level, slew.rise_current),
                               slew.rise_cap, START_V, FINAL_V) * 1e9,
        miller_cap_pf=float(np.interp(mid, slew.cap_level, slew.rise_cap)) * 1e12,
        step_charge_pc=float(np.sum(np.diff(charge.time) * charge.extra_current()[1:])) * 1e12,
        offset_mid_mv=float(np.interp(mid, vin, vout - vin)) * 1e3,
        gain_error_mv={str(level): level / 1000 / (1 + 10 ** (point.low_gain_db / 20)) * 1e3
                       for level, point in sorted(blocks.loops.items())},
        ripple_rejection_db={f"{hz / 1e3:g}k": supply_rejection_db(frequency, gain, hz) for hz in RIPPLE_HZ},
        swing_low_v=low,
        swing_high_v=high,
        output_min_v=out_min,
        output_max_v=out_max,
        noise_uv=integrated_noise(noise_frequency, density, *NOISE_BAND_HZ) * 1e6,
        noise_bench_uv=blocks.noise_bench_uv,
    ), (time - STEP_AT_S - EDGE_S / 2, model_out, np.interp(time, step_time, step_out))


# Block results

def table(path, scale):
    try:
        result = read_table(path)
        expect_scale(result, scale)
    except WaveformError as error:
        raise ModelError(str(error)) from None
    return result


def column(result, name):
    try:
        return result.real(name)
    except WaveformError as error:
        raise ModelError(str(error)) from None


@dataclass
class Blocks:
    loops: dict
    slew: Slew
    charge: Charge
    transfer: tuple
    step: tuple
    supply: tuple
    noise: tuple
    noise_bench_uv: float


def read_blocks(folder, vdd):
    folder = Path(folder)

    # closed-loop transfer and slew currents
    transfer = table(folder / "transfer.data", "v-sweep")
    vin, vout = transfer.scale, column(transfer, "v(out)")
    currents = table(folder / "slew.data", "v-sweep")
    rise_current, fall_current = column(currents, "rise_current"), column(currents, "fall_current")

    # Miller capacitance
    capacitance = table(folder / "capacitance.data", "level")
    rise_cap, fall_cap = column(capacitance, "rise_cap"), column(capacitance, "fall_cap")
    if np.any(rise_cap <= 0) or np.any(fall_cap <= 0):
        raise ModelError(f"{capacitance.path}: capacitance is not positive")
    if not (capacitance.scale[0] <= START_V + 1e-9 and FINAL_V - 1e-9 <= capacitance.scale[-1]):
        raise ModelError(f"{capacitance.path}: levels do not span {START_V:g} V to {FINAL_V:g} V")
    slew = Slew(currents.scale, rise_current, fall_current, capacitance.scale, rise_cap, fall_cap)

    # input-step charge
    result = table(folder / "charge.data", "time")
    charge = Charge(result.scale, column(result, "v(source)"), column(result, "v(in)"), column(result, "current"))
    if abs(charge.source[0] - START_V) > 1e-6 or abs(charge.source[-1] - FINAL_V) > 1e-6:
        raise ModelError(f"{result.path}: source does not step from {START_V:g} V to {FINAL_V:g} V")

    # loop gain at the model's levels
    levels = {100, round(START_V * 1000), round(FINAL_V * 1000), math.floor(vdd * 500 + 0.5),
              math.floor(vdd * 1000 + 0.5) - 100}
    loops = {level: loop_point(folder / f"loop_{level:04d}.data", level) for level in sorted(levels)}

    # transistor step, supply rejection and noise from the project's benches
    try:
        step = read_step(folder / "step.data")
        supply = read_supply_gain(folder / "psrr.data")
        noise = read_noise_density(folder / "noise.data")
    except WaveformError as error:
        raise ModelError(str(error)) from None
    noise_bench_uv = printed_figure(folder / "noise.log", "output_uv")

    return Blocks(loops, slew, charge, (vin, vout), step, supply, noise, noise_bench_uv)


def printed_figure(path, name):
    """The value that a deck printed as 'name = value'."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: log is missing")
    found = None
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            try:
                found = float(fields[1])
            except ValueError:
                raise ModelError(f"{path}: '{line.strip()}' is not a number") from None
    if found is None or not math.isfinite(found):
        raise ModelError(f"{path}: no figure {name}")
    return found
