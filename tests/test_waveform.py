"""wrdata reader tests"""

from pathlib import Path

import numpy as np
import pytest

from measure.waveform import (
    WaveformError,
    read_loop_gain,
    read_model_step,
    read_noise_density,
    read_step,
    read_supply_gain,
    read_table,
)

CASES = Path(__file__).parent / "cases"

LOOP_HEADER = " frequency       loopgain        loopgain       "
STEP_HEADER = " time            v(source)       v(out)         "
PSRR_HEADER = " frequency       vm(out)        "
NOISE_HEADER = " frequency       onoise_spectrum"
MODEL_HEADER = "time model transistor"


def write(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def good_loop_lines():
    return [
        LOOP_HEADER,
        " 1.00000000e+00  1.00000000e+03 -1.00000000e-01 ",
        " 1.00000000e+01  9.99000000e+02 -1.00000000e+00 ",
        " 1.00000000e+02  9.00000000e+02 -1.00000000e+01 ",
    ]


def good_step_lines():
    return [
        STEP_HEADER,
        " 0.00000000e+00  3.00000000e-01  3.00000000e-01 ",
        " 1.00000000e-09  1.30000000e+00  3.50000000e-01 ",
        " 2.00000000e-09  1.30000000e+00  4.00000000e-01 ",
    ]


def good_psrr_lines():
    return [
        PSRR_HEADER,
        " 1.00000000e+03  1.00000000e-03 ",
        " 1.00000000e+04  3.16227766e-03 ",
        " 1.00000000e+05  1.00000000e-01 ",
    ]


def good_noise_lines():
    return [
        NOISE_HEADER,
        " 1.00000000e+03  2.00000000e-07 ",
        " 1.00000000e+05  5.00000000e-08 ",
        " 1.00000000e+07  1.00000000e-08 ",
    ]


def good_model_lines():
    return [
        MODEL_HEADER,
        "-1.0e-08 0.300 0.301",
        " 0.0e+00 0.300 0.301",
        " 1.0e-07 1.250 1.240",
        " 5.0e-07 1.300 1.299",
    ]


# Real ngspice output

def test_reads_ngspice_loop_gain_as_complex():
    frequency, gain = read_loop_gain(CASES / "loop_ngspice_three_pole.data")
    assert frequency.shape == gain.shape == (181,)
    assert frequency[0] == pytest.approx(1.0)
    assert frequency[-1] == pytest.approx(1e9)
    assert gain.dtype == complex

    # Check the deck's three poles point by point
    s = 2j * np.pi * frequency
    poles = [1 / (1e6 * 16e-12), 1 / (1e3 * 5e-12), 1 / (1e3 * 1e-12)]
    expected = 1000 / np.prod([1 + s / p for p in poles], axis=0)
    assert np.allclose(gain, expected, rtol=1e-6)


def test_reads_ngspice_step():
    time, source, output = read_step(CASES / "step_ngspice_rc.data")
    assert time.shape == source.shape == output.shape
    assert time[0] == 0.0
    assert time[-1] == pytest.approx(600e-9)
    assert source[0] == pytest.approx(0.3)
    assert source[-1] == pytest.approx(1.3)
    assert output[-1] == pytest.approx(1.3, abs=1e-6)


def test_table_groups_real_and_complex_columns(tmp_path):
    path = write(tmp_path / "mixed.data", [
        " frequency a a b",
        " 1.0 2.0 3.0 4.0",
        " 2.0 5.0 6.0 7.0",
    ])
    table = read_table(path)
    assert table.scale_name == "frequency"
    assert np.array_equal(table.complex("a"), [2 + 3j, 5 + 6j])
    assert np.array_equal(table.real("b"), [4.0, 7.0])


def test_reads_supply_gain(tmp_path):
    frequency, gain = read_supply_gain(write(tmp_path / "psrr.data", good_psrr_lines()))
    assert np.array_equal(frequency, [1e3, 1e4, 1e5])
    assert np.allclose(-20 * np.log10(gain), [60, 50, 20])


def test_reads_noise_density(tmp_path):
    frequency, density = read_noise_density(write(tmp_path / "noise.data", good_noise_lines()))
    assert np.array_equal(frequency, [1e3, 1e5, 1e7])
    assert np.allclose(density * 1e9, [200, 50, 10])


def test_reads_model_step_from_before_the_step(tmp_path):
    time, model, transistor = read_model_step(write(tmp_path / "model_step.data", good_model_lines()))
    assert np.array_equal(time, [-10e-9, 0, 100e-9, 500e-9])
    assert np.array_equal(model, [0.3, 0.3, 1.25, 1.3])
    assert np.array_equal(transistor, [0.301, 0.301, 1.24, 1.299])


# Refused files

def test_missing_file_raises(tmp_path):
    with pytest.raises(WaveformError, match="loop_0100.data: file not found"):
        read_loop_gain(tmp_path / "loop_0100.data")


@pytest.mark.parametrize("text", ["", "\n", "   \n\n"])
def test_empty_file_raises(tmp_path, text):
    path = tmp_path / "loop_0100.data"
    path.write_text(text)
    with pytest.raises(WaveformError, match="file is empty"):
        read_loop_gain(path)


def test_header_only_raises(tmp_path):
    path = write(tmp_path / "loop_0100.data", [LOOP_HEADER])
    with pytest.raises(WaveformError, match="0 data rows"):
        read_loop_gain(path)


def test_missing_header_raises(tmp_path):
    path = write(tmp_path / "loop_0100.data", good_loop_lines()[1:])
    with pytest.raises(WaveformError, match="line 1: first line is numeric"):
        read_loop_gain(path)


@pytest.mark.parametrize("header, message", [
    (" frequency       gain            gain           ", "no vector 'loopgain'"),
    (" time            loopgain        loopgain       ", "scale is 'time'"),
    (" frequency       loopgain        other          ", "'loopgain' is real"),
    (" frequency       loopgain        loopgain        loopgain", "'loopgain' more than once"),
    (" frequency       frequency       loopgain        loopgain", "repeats the scale"),
    (" frequency", "names no vector"),
])
def test_wrong_loop_header_raises(tmp_path, header, message):
    lines = good_loop_lines()
    lines[0] = header
    path = write(tmp_path / "loop_0100.data", lines)
    with pytest.raises(WaveformError, match=message):
        read_loop_gain(path)


@pytest.mark.parametrize("header, message", [
    (" time            v(in)           v(out)         ", r"no vector 'v\(source\)'"),
    (" time            v(source)       v(output)      ", r"no vector 'v\(out\)'"),
    (" frequency       v(source)       v(out)         ", "scale is 'frequency'"),
])
def test_wrong_step_header_raises(tmp_path, header, message):
    lines = good_step_lines()
    lines[0] = header
    path = write(tmp_path / "step.data", lines)
    with pytest.raises(WaveformError, match=message):
        read_step(path)


@pytest.mark.parametrize("row, message", [
    (" 1.00000000e+01  9.99000000e+02 -1.0000abc0e+00 ", "line 3: value '-1.0000abc0e\\+00' is not a number"),
    (" 1.00000000e+01  9.99000000e+02 ", "line 3: 2 columns, the header names 3"),
    (" 1.00000000e+01  9.99000000e+02 -1.00000000e+00  5.0 ", "line 3: 4 columns"),
    ("", "line 3: 0 columns"),
    (" 1.00000000e+01  nan -1.00000000e+00 ", "line 3: value 'nan' is NaN"),
    (" 1.00000000e+01  9.99000000e+02 -nan ", "line 3: value '-nan' is NaN"),
    (" 1.00000000e+01  inf -1.00000000e+00 ", "line 3: value 'inf' is NaN or infinite"),
    (" 1_0  9.99000000e+02 -1.00000000e+00 ", "line 3: value '1_0' is not a number"),
])
def test_bad_loop_row_raises(tmp_path, row, message):
    lines = good_loop_lines()
    lines[2] = row
    path = write(tmp_path / "loop_0100.data", lines)
    with pytest.raises(WaveformError, match=message):
        read_loop_gain(path)


@pytest.mark.parametrize("scale", ["1.00000000e+00", "5.00000000e-01"])
def test_non_increasing_frequency_raises(tmp_path, scale):
    lines = good_loop_lines()
    lines[2] = f" {scale}  9.99000000e+02 -1.00000000e+00 "
    path = write(tmp_path / "loop_0100.data", lines)
    with pytest.raises(WaveformError, match="line 3: frequency does not increase"):
        read_loop_gain(path)


def test_non_increasing_time_raises(tmp_path):
    lines = good_step_lines()
    lines[3] = " 1.00000000e-09  1.30000000e+00  4.00000000e-01 "
    path = write(tmp_path / "step.data", lines)
    with pytest.raises(WaveformError, match="line 4: time does not increase"):
        read_step(path)


def test_zero_frequency_raises(tmp_path):
    lines = good_loop_lines()
    lines[1] = " 0.00000000e+00  1.00000000e+03 -1.00000000e-01 "
    path = write(tmp_path / "loop_0100.data", lines)
    with pytest.raises(WaveformError, match="line 2: frequency 0 is not positive"):
        read_loop_gain(path)


@pytest.mark.parametrize("row, message", [
    (" 1.00000000e+04  0.00000000e+00 ", r"line 3: vm\(out\) 0 is not positive"),
    (" 1.00000000e+04 -1.00000000e-03 ", r"line 3: vm\(out\) -0.001 is not positive"),
])
def test_non_positive_supply_gain_raises(tmp_path, row, message):
    lines = good_psrr_lines()
    lines[2] = row
    path = write(tmp_path / "psrr.data", lines)
    with pytest.raises(WaveformError, match=message):
        read_supply_gain(path)


@pytest.mark.parametrize("header, message", [
    (" frequency       v(out)         ", r"no vector 'vm\(out\)'"),
    (" time            vm(out)        ", "scale is 'time'"),
    (" frequency       vm(out)         vm(out)", r"'vm\(out\)' is complex"),
])
def test_wrong_supply_header_raises(tmp_path, header, message):
    lines = good_psrr_lines()
    lines[0] = header
    if header.count("vm(out)") == 2:
        lines[1:] = [row + " 0.0 " for row in lines[1:]]
    path = write(tmp_path / "psrr.data", lines)
    with pytest.raises(WaveformError, match=message):
        read_supply_gain(path)


@pytest.mark.parametrize("header, message", [
    (" frequency       inoise_spectrum", "no vector 'onoise_spectrum'"),
    (" frequency       noise1.onoise_spectrum", "no vector 'onoise_spectrum'"),
])
def test_wrong_noise_header_raises(tmp_path, header, message):
    lines = good_noise_lines()
    lines[0] = header
    path = write(tmp_path / "noise.data", lines)
    with pytest.raises(WaveformError, match=message):
        read_noise_density(path)


def test_zero_noise_frequency_raises(tmp_path):
    lines = good_noise_lines()
    lines[1] = " 0.00000000e+00  2.00000000e-07 "
    path = write(tmp_path / "noise.data", lines)
    with pytest.raises(WaveformError, match="line 2: frequency 0 is not positive"):
        read_noise_density(path)


@pytest.mark.parametrize("header, message", [
    ("time model", "no vector 'transistor'"),
    ("time transistor out", "no vector 'model'"),
    ("frequency model transistor", "scale is 'frequency'"),
])
def test_wrong_model_header_raises(tmp_path, header, message):
    lines = good_model_lines()
    lines[0] = header
    if len(header.split()) == 2:
        lines[1:] = [" ".join(row.split()[:2]) for row in lines[1:]]
    path = write(tmp_path / "model_step.data", lines)
    with pytest.raises(WaveformError, match=message):
        read_model_step(path)


def test_model_step_missing_file_names_it(tmp_path):
    with pytest.raises(WaveformError, match="model_step.data: file not found"):
        read_model_step(tmp_path / "model" / "tt" / "model_step.data")
