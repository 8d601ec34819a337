#!/usr/bin/env python3
"""Model tone run"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure.spectrum import tone_figures  # noqa: E402

PERIOD = 4e-9
SOURCES = ["model/skashunt_model.sv", "model/tone_tb.sv", "rtl/sequencer.sv",
           "build/sequencer/sg13g2_lgcp_1.v"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="parameter file, one 'name value' a line")
    parser.add_argument("--cycles", type=int, default=32768)
    parser.add_argument("--tone-bin", type=int, default=31)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", default="build/model")
    args = parser.parse_args()

    # Build the model
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    vvp = out / "tone.vvp"
    print("model: building %s" % vvp)
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp)]
                   + [str(ROOT / source) for source in SOURCES], check=True)

    # Run the tone
    bits_path = out / "tone_bits.txt"
    command = ["vvp", "-n", str(vvp), "+cycles=%d" % args.cycles, "+tone_bin=%d" % args.tone_bin,
               "+bits=%s" % bits_path, "+model_seed=%d" % args.seed]
    if args.params:
        command.append("+model_params=%s" % args.params)
    print("model: running %d cycles, tone at bin %d" % (args.cycles, args.tone_bin))
    subprocess.run(command, check=True)

    # Take the spectrum
    bits = [int(line) for line in bits_path.read_text().split()]
    if len(bits) != args.cycles or any(bit not in (0, 1) for bit in bits):
        raise SystemExit("model: expected %d bits of 0 or 1 in %s" % (args.cycles, bits_path))
    band_bins = int(1e6 * args.cycles * PERIOD)
    figures = tone_figures([2 * bit - 1 for bit in bits], args.tone_bin, band_bins)
    print("sndr_db = %.2f" % figures["sndr_db"])
    print("hd2_dbc = %.2f" % figures["hd2_dbc"])
    print("hd3_dbc = %.2f" % figures["hd3_dbc"])


if __name__ == "__main__":
    main()
