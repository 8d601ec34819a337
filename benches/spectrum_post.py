#!/usr/bin/env python3
"""SNDR, HD2 and HD3 of the long tone record"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import transient as tr  # noqa: E402
from measure.spectrum import tone_figures  # noqa: E402

RECORD = 4096
TONE_BIN = 4
BAND_BINS = int(1e6 * RECORD * tr.PERIOD)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, (dout, valid) = tr.read_columns(Path(folder, "spectrum.dat"))

    # Read the whole burst and take its spectrum
    rise = tr.first_rise(time, valid, vdd / 2)
    if rise is None:
        raise SystemExit("data_valid never rose")
    bits = tr.sample_bits(time, dout, valid, vdd, RECORD, after=rise)
    figures = tone_figures(bits, TONE_BIN, BAND_BINS)
    print("spectrum: data_valid at %.1f ns, %d bits, band of %d bins" % (rise * 1e9, len(bits), BAND_BINS))
    print("sndr_db = %.2f" % figures["sndr_db"])
    print("hd2_dbc = %.2f" % figures["hd2_dbc"])
    print("hd3_dbc = %.2f" % figures["hd3_dbc"])


if __name__ == "__main__":
    main()
