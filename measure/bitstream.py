"""Bitstream measurements."""

import math
import sys

__all__ = ["read_bits", "triangular_mean", "tone_amplitude", "recovery_cycles", "main"]


def read_bits(path):
    """Return the samples of a bitstream file as a list of 0 and 1.

    A file holds one sample per line in either of two forms: one column,
    each value 0 or 1, or two columns ``time value`` as ngspice's ``wrdata``
    writes them, one row per clock cycle.  In the second form the value is
    a voltage and reads as 1 when it is above half the largest value in the
    file.  Blank lines are skipped.  A missing or empty file, a line that
    does not parse and a file that mixes the two forms raise ValueError.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read bitstream {path}: {error}") from error

    # Parse every non-blank line
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if len(values) not in (1, 2) or not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: expected 'bit' or 'time value', got {line.strip()!r}")
        if rows and len(values) != len(rows[0]):
            raise ValueError(f"{path}:{number}: column count changes within the file")
        rows.append(values)
    if not rows:
        raise ValueError(f"bitstream {path} is empty")

    # Take bits as written
    if len(rows[0]) == 1:
        bits = []
        for number, (value,) in enumerate(rows, start=1):
            if value not in (0.0, 1.0):
                raise ValueError(f"{path}: sample {number} is {value:g}, not 0 or 1")
            bits.append(int(value))
        return bits

    # Slice voltages at half the largest one
    voltages = [value for _, value in rows]
    threshold = max(voltages) / 2
    return [1 if voltage > threshold else 0 for voltage in voltages]


def _signed(bits):
    """Map a 0/1 or -1/+1 stream onto -1/+1 and reject anything else."""
    values = list(bits)
    if not values:
        raise ValueError("the bitstream is empty")
    seen = set()
    for value in values:
        if isinstance(value, float) and not value.is_integer():
            raise ValueError(f"bit value {value!r} is neither 0/1 nor -1/+1")
        if value not in (-1, 0, 1):
            raise ValueError(f"bit value {value!r} is neither 0/1 nor -1/+1")
        seen.add(int(value))
    if 0 in seen and -1 in seen:
        raise ValueError("the bitstream mixes 0 and -1")
    return [1 if value == 1 else -1 for value in values]


def triangular_mean(bits):
    """Mean of a stream with weights min(k+1, N-k), normalised to sum 1.

    The stream may be given as 0/1 or as -1/+1, and 0 counts as -1.  The
    result is in full-scale units, so all ones read +1.
    """
    signed = _signed(bits)
    count = len(signed)
    weights = [min(k + 1, count - k) for k in range(count)]
    return sum(w * s for w, s in zip(weights, signed)) / sum(weights)


def _solve(matrix, vector):
    """Solve a small dense system by Gaussian elimination with pivoting."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda r: abs(rows[r][column]))
        if abs(rows[pivot][column]) < 1e-12:
            raise ValueError("the tone fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for k in range(column, size + 1):
                rows[row][k] -= factor * rows[column][k]
    solution = [0.0] * size
    for row in reversed(range(size)):
        rest = sum(rows[row][k] * solution[k] for k in range(row + 1, size))
        solution[row] = (rows[row][size] - rest) / rows[row][row]
    return solution


def tone_amplitude(bits, period):
    """Amplitude of a tone of known period (in samples), in full-scale units.

    DC, cosine and sine are fitted together by least squares under a
    Blackman-Harris window.  The joint fit keeps DC out of the amplitude
    even when the record holds only two periods, where the window's main
    lobes of DC and the tone overlap.
    """
    signed = _signed(bits)
    if not period > 2:
        raise ValueError(f"tone period {period!r} must exceed 2 samples")
    count = len(signed)
    if count < period:
        raise ValueError(f"record of {count} samples is shorter than one period of {period}")

    # Weight with a four-term Blackman-Harris window
    coefficients = (0.35875, 0.48829, 0.14128, 0.01168)
    omega = 2 * math.pi / period
    normal = [[0.0] * 3 for _ in range(3)]
    right = [0.0] * 3
    for n, sample in enumerate(signed):
        phase = 2 * math.pi * (n + 0.5) / count
        weight = (coefficients[0] - coefficients[1] * math.cos(phase)
                  + coefficients[2] * math.cos(2 * phase) - coefficients[3] * math.cos(3 * phase))
        basis = (1.0, math.cos(omega * n), math.sin(omega * n))
        for i in range(3):
            right[i] += weight * basis[i] * sample
            for j in range(3):
                normal[i][j] += weight * basis[i] * basis[j]

    _, cosine, sine = _solve(normal, right)
    return math.hypot(cosine, sine)


def recovery_cycles(bits, step, target, tolerance, window=64):
    """Cycles after a step until the running mean stays near its new level.

    bits is the stream, step the index of the first sample after the input
    step, target the new level in full-scale units and tolerance the allowed
    error in the same units. The running mean is the triangular-weighted
    mean of the window samples that end at each index, because a plain mean
    of a second-order stream keeps a quantisation error near 2/window. The
    result counts from the step to the last sample of the first window after
    which every window's mean lies within the tolerance. A stream that never
    settles before its end raises ValueError.
    """
    signed = _signed(bits)
    if not 0 <= step < len(signed):
        raise ValueError(f"step {step!r} lies outside the stream of {len(signed)} samples")
    if not tolerance > 0 or window < 2:
        raise ValueError("the tolerance must be positive and the window at least 2 samples")
    if len(signed) < step + window:
        raise ValueError("the stream ends within one window of the step")

    # Windows that still hold samples from before the step count too, as in a decimator
    ends = range(max(step, window - 1), len(signed))

    # Find the last window outside the tolerance
    settled = None
    for end in reversed(ends):
        mean = triangular_mean(signed[end - window + 1:end + 1])
        if abs(mean - target) > tolerance:
            break
        settled = end
    if settled is None:
        raise ValueError("the running mean is outside the tolerance at the end of the stream")
    return settled - step + 1


def main(argv=None):
    """Command line: ``twmean FILE`` or ``tone FILE PERIOD``."""
    arguments = sys.argv[1:] if argv is None else list(argv)
    usage = "usage: python3 -m measure.bitstream twmean FILE | tone FILE PERIOD"
    try:
        if len(arguments) == 2 and arguments[0] == "twmean":
            bits = read_bits(arguments[1])
            print(f"twmean = {triangular_mean(bits):.6f}")
        elif len(arguments) == 3 and arguments[0] == "tone":
            bits = read_bits(arguments[1])
            print(f"tone_amplitude = {tone_amplitude(bits, float(arguments[2])):.6f}")
        else:
            print(usage, file=sys.stderr)
            return 2
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
