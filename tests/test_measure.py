"""Bitstream measurement tests."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from measure.bitstream import read_bits, recovery_cycles, tone_amplitude, triangular_mean

ROOT = Path(__file__).resolve().parent.parent


def first_order_stream(inputs):
    """Discrete-time first-order delta-sigma modulator, output as 0/1."""
    state = 0.0
    feedback = 0
    bits = []
    for value in inputs:
        state += value - feedback
        feedback = 1 if state >= 0 else -1
        bits.append(1 if feedback > 0 else 0)
    return bits


def second_order_stream(inputs):
    """Discrete-time second-order delta-sigma modulator (Boser-Wooley), as 0/1."""
    first = 0.0
    second = 0.0
    feedback = 0
    bits = []
    for value in inputs:
        first += 0.5 * (value - feedback)
        second += 0.5 * (first - feedback)
        feedback = 1 if second >= 0 else -1
        bits.append(1 if feedback > 0 else 0)
    return bits


def sine(amplitude, period, count, phase=0.0):
    return [amplitude * math.sin(2 * math.pi * n / period + phase) for n in range(count)]


# Triangular-weighted mean

@pytest.mark.parametrize("modulator", [first_order_stream, second_order_stream])
@pytest.mark.parametrize("level", [0.7, -0.7])
def test_triangular_mean_of_dc_stream(modulator, level):
    print(f"{modulator.__name__} at {level:+.1f} FS")
    bits = modulator([level] * 256)
    assert triangular_mean(bits) == pytest.approx(level, abs=0.01)


def test_triangular_mean_span_has_sign_and_scale():
    positive = triangular_mean(second_order_stream([0.7] * 256))
    negative = triangular_mean(second_order_stream([-0.7] * 256))
    print(f"span {positive - negative:.4f} FS")
    assert positive - negative == pytest.approx(1.4, abs=0.02)


def test_triangular_mean_accepts_signed_bits():
    bits = second_order_stream([0.3] * 256)
    signed = [1 if bit else -1 for bit in bits]
    assert triangular_mean(signed) == pytest.approx(triangular_mean(bits))
    assert triangular_mean([1] * 10) == 1.0
    assert triangular_mean([0] * 10) == -1.0


def test_triangular_mean_weights_peak_in_the_middle():
    # Place one high sample at the middle and then at the end, in both orders
    count = 255
    middle = [0] * count
    middle[count // 2] = 1
    end = [0] * count
    end[-1] = 1
    start = [0] * count
    start[0] = 1
    total = (count + 1) ** 2 / 4
    assert triangular_mean(middle) == pytest.approx(-1 + 2 * 128 / total)
    assert triangular_mean(end) == pytest.approx(-1 + 2 / total)
    assert triangular_mean(start) == pytest.approx(triangular_mean(end))
    assert triangular_mean(middle) > triangular_mean(end)


def test_triangular_mean_of_a_step_is_symmetric():
    rising = [0] * 128 + [1] * 128
    falling = [1] * 128 + [0] * 128
    assert triangular_mean(rising) == pytest.approx(0.0)
    assert triangular_mean(falling) == pytest.approx(0.0)
    assert triangular_mean([0] * 100 + [1] * 156) > 0 > triangular_mean([1] * 100 + [0] * 156)


@pytest.mark.parametrize("bad", [[], [0, 1, 2], [0, 1, 0.5], [-1, 0, 1], [float("nan")]])
def test_triangular_mean_rejects_bad_input(bad):
    with pytest.raises(ValueError):
        triangular_mean(bad)


# Tone amplitude

@pytest.mark.parametrize("phase", [0.0, 1.0, 2.5])
def test_tone_amplitude_of_minus_3_dbfs_sine(phase):
    amplitude = 10 ** (-3 / 20)
    bits = second_order_stream(sine(amplitude, 256, 512, phase))
    measured = tone_amplitude(bits, 256)
    print(f"phase {phase}: {measured:.5f} against {amplitude:.5f}")
    assert measured == pytest.approx(0.708, rel=0.005)


def test_tone_amplitude_scales_and_ignores_dc():
    half = tone_amplitude(second_order_stream(sine(0.354, 256, 512)), 256)
    offset = [0.2 + value for value in sine(0.354, 256, 512)]
    shifted = tone_amplitude(second_order_stream(offset), 256)
    assert half == pytest.approx(0.354, rel=0.01)
    assert shifted == pytest.approx(0.354, rel=0.01)


def test_tone_amplitude_of_a_square_wave():
    # Compare with the fundamental of a sampled square wave, 4 / (P sin(pi/P))
    period = 64
    bits = ([1] * (period // 2) + [0] * (period // 2)) * 8
    expected = 4 / (period * math.sin(math.pi / period))
    assert tone_amplitude(bits, period) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(4 / math.pi, rel=1e-3)


def test_tone_amplitude_rejects_bad_input():
    with pytest.raises(ValueError):
        tone_amplitude([], 256)
    with pytest.raises(ValueError):
        tone_amplitude([0, 1] * 100, 256)
    with pytest.raises(ValueError):
        tone_amplitude([0, 1] * 300, 2)
    with pytest.raises(ValueError):
        tone_amplitude([0, 3] * 300, 256)


# Files

def test_read_bits_one_column(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\n1\n\n0\n")
    assert read_bits(path) == [0, 1, 1, 0]


def test_read_bits_wrdata_columns(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text(" 4.000e-09  1.1990e+00\n 8.000e-09  2.0e-03\n 1.200e-08  1.2000e+00\n")
    assert read_bits(path) == [1, 0, 1]


@pytest.mark.parametrize(
    "text",
    ["", "\n\n", "0\n1\nx\n", "0\n2\n", "0\n1 1.2\n", "1e-9 1.2 3\n", "0\n1\n0.5\n", "0 nan\n"],
)
def test_read_bits_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_bits(path)


def test_read_bits_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_bits(tmp_path / "absent.txt")


# Command line

def test_command_line_prints_named_figures(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("\n".join(str(bit) for bit in second_order_stream([0.7] * 256)) + "\n")
    result = subprocess.run(
        [sys.executable, "-m", "measure.bitstream", "twmean", str(path)],
        cwd=ROOT, capture_output=True, text=True, check=True,
    )
    name, value = result.stdout.split("=")
    assert name.strip() == "twmean"
    assert float(value) == pytest.approx(0.7, abs=0.01)

    missing = subprocess.run(
        [sys.executable, "-m", "measure.bitstream", "tone", str(tmp_path / "absent.txt"), "256"],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert missing.returncode != 0


def pattern_stream(level, count, start_phase=0.0):
    """A first-order delta-sigma stream of a constant level, as -1/+1."""
    bits, state = [], start_phase
    for _ in range(count):
        bit = 1 if state >= 0 else -1
        state += level - bit
        bits.append(bit)
    return bits


# A clean step of 1 FS leaves the old level in the oldest samples of the
# triangular window. Their weight falls below 5% once about 8 of 64 remain.
def test_recovery_counts_from_the_step():
    print("stream of -1 for 100 samples after the step, then a settled +0.5")
    before = pattern_stream(1.0, 200)
    stuck = [-1] * 100
    after = pattern_stream(0.5, 600)
    bits = before + stuck + after
    cycles = recovery_cycles(bits, 200, 0.5, 0.05, window=64)
    assert 100 + 52 <= cycles <= 100 + 60


def test_recovery_of_a_clean_step_is_most_of_a_window():
    bits = pattern_stream(-0.5, 300) + pattern_stream(0.5, 300)
    assert 52 <= recovery_cycles(bits, 300, 0.5, 0.05, window=64) <= 60
    assert 22 <= recovery_cycles(bits, 300, 0.5, 0.1, window=32) <= 28


def test_recovery_of_a_second_order_stream_settles():
    print("second-order stream, -0.5 then +0.5 FS")
    bits = second_order_stream([-0.5] * 300 + [0.5] * 400)
    assert 48 <= recovery_cycles(bits, 300, 0.5, 0.05, window=64) <= 72


def test_recovery_needs_the_right_sign():
    bits = pattern_stream(-0.5, 300) + pattern_stream(0.5, 300)
    with pytest.raises(ValueError):
        recovery_cycles(bits, 300, -0.5, 0.05)


@pytest.mark.parametrize("step, tolerance, window", [(-1, 0.05, 64), (600, 0.05, 64),
                                                       (580, 0.05, 64), (300, 0, 64),
                                                       (300, 0.05, 1)])
def test_recovery_rejects_bad_arguments(step, tolerance, window):
    bits = pattern_stream(-0.5, 300) + pattern_stream(0.5, 300)
    with pytest.raises(ValueError):
        recovery_cycles(bits, step, 0.5, tolerance, window)
