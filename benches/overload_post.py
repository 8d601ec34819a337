#!/usr/bin/env python3
"""Recovery of the overload bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import transient as tr  # noqa: E402
from measure.bitstream import recovery_cycles, triangular_mean  # noqa: E402

STEP = 2368e-9
RECORD = 1024
TARGET = 0.5
TOLERANCE = 0.05


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, (dout, valid, v2) = tr.read_columns(Path(folder, "overload.dat"))

    # Read the burst and find the first bit after the step
    rise = tr.first_rise(time, valid, vdd / 2)
    if rise is None:
        raise SystemExit("data_valid never rose")
    bits = tr.sample_bits(time, dout, valid, vdd, RECORD, after=rise)
    first = tr.CLOCK_START + 0.5 * tr.PERIOD
    while first < rise:
        first += tr.PERIOD
    step = 0
    while first + step * tr.PERIOD < STEP:
        step += 1

    # Report the overload and the recovery
    overload_v2 = max(abs(value) for t, value in zip(time, v2) if rise <= t <= STEP)
    print("overload: data_valid at %.1f ns, step after bit %d" % (rise * 1e9, step))
    print("overload_mean_fs = %.4f" % triangular_mean(bits[step - 256:step]))
    print("overload_v2_peak_mv = %.1f" % (overload_v2 * 1e3))
    print("recovery_cycles = %d" % recovery_cycles(bits, step, TARGET, TOLERANCE, window=64))
    print("settled_mean_fs = %.4f" % triangular_mean(bits[-256:]))


if __name__ == "__main__":
    main()
