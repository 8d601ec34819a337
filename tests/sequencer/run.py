#!/usr/bin/env python3
"""Sequencer testbench runner"""
# A failure to compile, to run or to find the closing line exits non-zero and
# prints no figure, so that signoff never reads a lost result as a pass.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
GATE_MODEL = ROOT / "build" / "sequencer" / "sg13g2_lgcp_1.v"
RTL = [ROOT / "rtl" / "sequencer.sv", GATE_MODEL]

# Bench: top module, its sources, closing line and figure
BENCHES = {
    "sequencer_bench": ("sequencer_tb", ["sequencer_tb.sv", "sequencer_expect.sv", ROOT / "model" / "skashunt_model.sv"],
                        r"FINISHED: (?P<checks>\d+) checks, (?P<value>\d+) failures", "failures"),
    "sequencer_reset": ("sequencer_reset_tb", ["sequencer_reset_tb.sv"],
                        r"FINISHED: (?P<checks>\d+) checks after \d+ pin events, (?P<value>\d+) unknown outputs",
                        "unknown_outputs"),
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    top, sources, closing, figure = BENCHES[args.bench]

    if not GATE_MODEL.exists():
        sys.exit("missing %s: run make sequencer first" % GATE_MODEL.relative_to(ROOT))
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "sequencer_tests" / args.bench)
    folder.mkdir(parents=True, exist_ok=True)

    # Compile
    print("compiling %s with the RTL" % top, flush=True)
    image = folder / (top + ".vvp")
    files = [str(HERE / source) for source in sources] + [str(path) for path in RTL]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image)] + files)
    if compiled.returncode != 0:
        sys.exit("iverilog failed with exit code %d" % compiled.returncode)

    # Run, passing the transcript through as it comes
    print("running %s" % top, flush=True)
    transcript = []
    with open(folder / (top + ".log"), "w") as log:
        process = subprocess.Popen(["vvp", "-n", str(image)], stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            print(line, end="", flush=True)
            log.write(line)
            transcript.append(line.rstrip("\n"))
        process.wait()
    if process.returncode != 0:
        sys.exit("vvp failed with exit code %d" % process.returncode)
    if any(line.startswith(("ERROR", "FATAL")) or "$fatal" in line for line in transcript):
        sys.exit("the simulation reported an error")

    # Read the closing line
    matches = [re.fullmatch(closing, line) for line in transcript]
    matches = [match for match in matches if match]
    if len(matches) != 1:
        sys.exit("expected one closing line matching '%s', found %d" % (closing, len(matches)))
    if int(matches[0]["checks"]) == 0:
        sys.exit("the testbench made no checks")
    print("%s = %d" % (figure, int(matches[0]["value"])))


if __name__ == "__main__":
    main()
