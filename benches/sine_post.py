#!/usr/bin/env python3
"""Tone amplitude of the sine bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import transient as tr  # noqa: E402
from measure.bitstream import tone_amplitude  # noqa: E402

INPUT_FS = 10 ** (-3 / 20)
PERIOD_CYCLES = 256
RECORD = 512


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, (dout, valid, v2) = tr.read_columns(Path(folder, "sine.dat"))

    # Read the first 512 valid bits and fit the tone
    rise = tr.first_rise(time, valid, vdd / 2)
    if rise is None:
        raise SystemExit("data_valid never rose")
    bits = tr.sample_bits(time, dout, valid, vdd, RECORD, after=rise)
    amplitude = tone_amplitude(bits, PERIOD_CYCLES)
    error = (amplitude - INPUT_FS) * 100
    end = rise + RECORD * tr.PERIOD
    v2_peak = max(abs(value) for t, value in zip(time, v2) if rise <= t <= end)
    print("sine: data_valid at %.1f ns, %d bits" % (rise * 1e9, len(bits)))
    print("amplitude_fs = %.5f" % amplitude)
    print("amplitude_signed_error_pct_fs = %.3f" % error)
    print("amplitude_error_pct_fs = %.3f" % abs(error))
    print("v2_peak_mv = %.2f" % (v2_peak * 1e3))


if __name__ == "__main__":
    main()
