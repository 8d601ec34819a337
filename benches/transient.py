"""Support for the command benches that run ngspice themselves"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

FULL_SCALE = 0.1
PERIOD = 4e-9
CLOCK_START = 1e-9


def environment():
    """The corner as signoff hands it to a command bench."""
    needed = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
              "SIGNOFF_VDD", "SIGNOFF_VIN_CM"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SystemExit("missing from the environment: " + " ".join(missing))
    return {name: os.environ[name] for name in needed}


def spiceinit(folder):
    """Write the start-up file that loads the kit's compact models."""
    pdk_root = Path(os.environ["PDK_ROOT"])
    osdi = sorted((pdk_root / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SystemExit("no OSDI models under " + str(pdk_root))
    lines = ["set num_threads=1", "set ng_nomodcheck"] + ["osdi '%s'" % path for path in osdi]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def preamble(env, title, includes):
    """Title, the corner's models and netlist, and the project's includes."""
    lines = [title, ".include " + env["SIGNOFF_HEADER"], ".include " + env["SIGNOFF_NETLIST"]]
    lines += [".include " + str(ROOT / path) for path in includes]
    return "\n".join(lines) + "\n"


def run(folder, name, deck, minutes):
    """Run one deck with ngspice in the bench folder and return its log."""
    path = Path(folder, name + ".sp")
    path.write_text(deck)
    print("running %s" % path, flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SystemExit("%s ran past %d minutes" % (name, minutes))
    log = done.stdout + done.stderr
    Path(folder, name + ".log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()
           or "simulation interrupted" in line.lower()]
    if done.returncode != 0 or bad:
        raise SystemExit("ngspice failed in %s: %s" % (name, "; ".join(bad[:3]) or done.returncode))
    return log


def read_columns(path):
    """Read a wrdata file as time plus one list per saved vector."""
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields:
            rows.append([float(field) for field in fields])
    if not rows:
        raise SystemExit("no data in " + str(path))
    time = [row[0] for row in rows]
    return time, [[row[k] for row in rows] for k in range(1, len(rows[0]), 2)]


def value_at(time, values, when):
    """Linear interpolation of a waveform at one instant."""
    low, high = 0, len(time) - 1
    if not time[0] <= when <= time[-1]:
        raise SystemExit("%.3g s lies outside the simulated time" % when)
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def first_rise(time, values, level, after=0.0):
    """Time at which a waveform first rises through a level after a given instant."""
    for k in range(1, len(time)):
        if time[k] > after and values[k - 1] < level <= values[k]:
            span = values[k] - values[k - 1]
            return time[k - 1] + (level - values[k - 1]) / span * (time[k] - time[k - 1])
    return None


def mean_over(time, values, start, stop):
    """Time average of a waveform between two instants (trapezoids)."""
    if not time[0] <= start < stop <= time[-1]:
        raise SystemExit("averaging window %.3g to %.3g s lies outside the run" % (start, stop))
    total = 0.0
    for k in range(1, len(time)):
        left, right = max(time[k - 1], start), min(time[k], stop)
        if right > left:
            total += (value_at(time, values, left) + value_at(time, values, right)) / 2 * (right - left)
    return total / (stop - start)


def sample_bits(time, dout, data_valid, vdd, count, after=0.0):
    """The first count bits of dout in consecutive cycles with data_valid high.

    dout changes just after each CLK rise, so each bit is read at the
    following CLK fall. A burst that ends before count bits fails, so that
    bits are never taken from a later burst.
    """
    bits = []
    cycle = 0
    while len(bits) < count:
        when = CLOCK_START + (cycle + 0.5) * PERIOD
        cycle += 1
        if when < after:
            continue
        if when > time[-1]:
            raise SystemExit("only %d valid bits before the end of the run" % len(bits))
        if value_at(time, data_valid, when) > vdd / 2:
            bits.append(1 if value_at(time, dout, when) > vdd / 2 else 0)
        elif bits:
            raise SystemExit("data_valid fell after %d of %d bits" % (len(bits), count))
    return bits
