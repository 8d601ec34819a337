#!/usr/bin/env python3
"""Modulator bench: bursts after a long and a short sleep"""
# Three runs go side by side, each 256 data-valid cycles a burst
# (burst_len = 3). Two convert +70% and -70% of full scale after a long sleep
# with the input held, and give the span. The operating point with enable low
# and the input held is the state after a sleep of any length, so both start
# from it. The third converts -70% for a short while, sleeps 50 ns while the
# input reverses and then converts +70%, which must give the mean of the long
# sleep again.
#
# The sequencer is its RTL replayed on each run's own clock and pins
# (scripts/sequencer_replay.py). Its inputs are all bench sources, so its
# outputs are known before the run, and the analog step is not restarted at
# every clock edge as in d_cosim. Its outputs change at the clock edge, where
# d_cosim delivered them 1 ns later (doc/performance.rst).
#
# With --gmc-offset the Gm-C integrator's input device on the v1p side gets
# that threshold shift (ngspice alter of its delvto), so that the loop
# carries an input offset, and only the two long-sleep runs are made, without
# the sequencer's power run. The product has no switch for it.

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import transient as tr  # noqa: E402
from measure.bitstream import triangular_mean  # noqa: E402

sys.path.insert(0, str(tr.ROOT / "scripts"))
from sequencer_replay import replay  # noqa: E402

LEVEL = 0.7
OFFSET_DEVICE = "xm17"
ENABLE = 20e-9
SHORT_BURST = 400e-9
SHORT_SLEEP = 50e-9
BURST = 1360e-9
EDGE = 50e-12

# Runs: name, input sign at the start, enable intervals, time of the reversal
LONG_PLUS = ("plus_after_sleep", 1, [(ENABLE, ENABLE + BURST)], None)
LONG_MINUS = ("minus_after_sleep", -1, [(ENABLE, ENABLE + BURST)], None)
REVERSED = ("plus_after_minus", -1,
            [(ENABLE, ENABLE + SHORT_BURST),
             (ENABLE + SHORT_BURST + SHORT_SLEEP, ENABLE + SHORT_BURST + SHORT_SLEEP + BURST)],
            ENABLE + SHORT_BURST + 5e-9)


def pwl(points):
    return "pwl(" + " ".join("%.6e %s" % point for point in points) + ")"


def sequencer_include(folder, enables):
    """Replay of the sequencer's RTL on this run's clock and pins."""
    clock = tr.ROOT / "build/stimulus/clock_modulator.inc"
    pins = [("rst_n", 5e-9 + EDGE / 2, 1)]
    for start, stop in enables:
        pins += [("enable", start + EDGE / 2, 1), ("enable", stop + EDGE / 2, 0)]
    path = Path(folder, "sequencer_replay.inc")
    path.write_text(replay(clock, pins, 3, "modulator bench, burst_len 3"))
    return path


def modulator_deck(env, folder, sign, enables, reversal, offset):
    vdd = float(env["SIGNOFF_VDD"])
    deck = tr.preamble(env, "Modulator bursts at " + env["SIGNOFF_CORNER"],
                       ["cells/skashunt.spice", "benches/include/fixtures.inc",
                        "build/stimulus/clock_modulator.inc"])
    deck += ".include %s\n" % sequencer_include(folder, enables)

    # Enable pulses, and the input with its reversal
    enable = [(0, "0")]
    for start, stop in enables:
        enable += [(start, "0"), (start + EDGE, "{vdd}"), (stop, "{vdd}"), (stop + EDGE, "0")]
    swing = sign * LEVEL * tr.FULL_SCALE / 2
    inputs = []
    for side in (1, -1):
        points = [(0, "{vin_cm%+g}" % (side * swing))]
        if reversal is not None:
            points += [(reversal, "{vin_cm%+g}" % (side * swing)),
                       (reversal + 10e-9, "{vin_cm%+g}" % (-side * swing))]
        inputs.append(pwl(points))
    shift = "alter @n.xdut.xgmc.%s.nsg13_lv_pmos[delvto]=%g" % (OFFSET_DEVICE, offset) if offset else ""
    stop = enables[-1][1] + 10e-9

    deck += """
vdd vdd 0 {vdd}
xiref iref 0 iref_source
xclock clk 0 clock_source

* Pins: reset released, enable pulses, burst_len = 3
vrst rst_n 0 %s
ven enable 0 %s
vlen1 len1 0 {vdd}
vlen0 len0 0 0

* Shunt, 100 ohm per side at the input common mode
vsrcp srcp 0 %s
vsrcn srcn 0 %s
rshp srcp inp 100
rshn srcn inn 100

xdut inp inn clk rst_n enable len1 len1 len0 len0 len0 len0 iref dout data_valid vdd 0 skashunt

* Long transient: reltol 1e-3 halves the run time (doc/performance.rst)
* A 50 ps maximum step: with larger steps ngspice stopped at slow_cold with
* its time step too small (doc/notes/modulator.rst).
* Save only what the measures read, since the full set of vectors takes
* about 12 kB a time point (doc/performance.rst)
.options reltol=1e-3
.control
%s
save v(dout) v(data_valid) i(vdd) v(xdut.v2p) v(xdut.v2n) v(xdut.v1p) v(xdut.v1n)
+ v(xdut.xff.gp) v(xdut.xff.gn)
tran 200p %.6e 0 50p
wrdata modulator.dat v(dout) v(data_valid) i(vdd) v(xdut.v2p)-v(xdut.v2n)
+ v(xdut.v1p)-v(xdut.v1n) v(xdut.xff.gp)-v(xdut.xff.gn)
.endc
.end
""" % (pwl([(0, "0"), (5e-9, "0"), (5e-9 + EDGE, "{vdd}")]), pwl(enable),
       inputs[0], inputs[1], shift, stop)
    return deck, vdd


def sequencer_power(env):
    """Supply power of the synthesised sequencer at transistor level, same corner."""
    body = (tr.ROOT / "benches/sequencer_power.sp").read_text().replace("$ROOT", str(tr.ROOT))
    deck = tr.preamble(env, "Sequencer power at " + env["SIGNOFF_CORNER"], []) + body.split("\n", 1)[1]
    # Give it as long as the bursts beside it, since it takes 15 minutes at
    # slow_cold on an idle machine and more than twice that under load
    log = tr.run(env["SIGNOFF_DIR"], "sequencer_power", deck, minutes=70)
    found = re.search(r"^power_uw\s*=\s*(\S+)", log, re.M)
    if not found:
        raise SystemExit("the sequencer power run printed no power_uw")
    return float(found.group(1)) * 1e-6


def convert(env, run, offset):
    """Run one deck and measure its last burst."""
    name, sign, enables, reversal = run
    folder = Path(env["SIGNOFF_DIR"], name)
    folder.mkdir(exist_ok=True)
    tr.spiceinit(folder)
    deck, vdd = modulator_deck(env, folder, sign, enables, reversal, offset)
    tr.run(folder, "modulator", deck, minutes=70)
    time, (dout, valid, idd, v2, v1, gates) = tr.read_columns(folder / "modulator.dat")

    # Wake time of every burst, means and loop state of the last
    wakes = []
    for start, _ in enables:
        rise = tr.first_rise(time, valid, vdd / 2, after=start)
        if rise is None:
            raise SystemExit("%s: data_valid never rose after the enable at %.0f ns"
                             % (name, start * 1e9))
        wakes.append(rise - start)
    rise = enables[-1][0] + wakes[-1]
    window = (rise, rise + 256 * tr.PERIOD)
    bits = tr.sample_bits(time, dout, valid, vdd, 256, after=rise)
    stored = [a - b for a, b in zip(v1, gates)]
    burst = {
        "wake": max(wakes),
        "mean": triangular_mean(bits),
        "v2_mean": tr.mean_over(time, v2, *window),
        "v2_peak": max(abs(value) for t, value in zip(time, v2) if window[0] <= t <= window[1]),
        "stored": tr.mean_over(time, stored, *window),
        "power": -tr.mean_over(time, idd, *window) * vdd,
    }
    print("%s: data_valid after %s ns, mean %+.4f FS, %d ones, v2 mean %+.1f mV, "
          "peak %.1f mV, Cac holds %+.2f mV"
          % (name, ", ".join("%.1f" % (wake * 1e9) for wake in wakes), burst["mean"], sum(bits),
             burst["v2_mean"] * 1e3, burst["v2_peak"] * 1e3, burst["stored"] * 1e3))
    return burst


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gmc-offset", type=float, default=0.0,
                        help="threshold shift of one Gm-C input device, in volts")
    args = parser.parse_args()
    env = tr.environment()
    tr.spiceinit(env["SIGNOFF_DIR"])

    # Run the bursts, and the sequencer's power run beside them
    runs = [LONG_PLUS, LONG_MINUS] if args.gmc_offset else [LONG_PLUS, LONG_MINUS, REVERSED]
    with ThreadPoolExecutor(max_workers=len(runs) + 1) as pool:
        sequencer_run = None if args.gmc_offset else pool.submit(sequencer_power, env)
        jobs = [pool.submit(convert, env, run, args.gmc_offset) for run in runs]
        results = [job.result() for job in jobs]
        sequencer = sequencer_run.result() if sequencer_run else None
    plus, minus = results[0], results[1]

    # Span after the long sleep, power while converting +70%
    span = (plus["mean"] - minus["mean"]) * 100
    analog = plus["power"]
    print("t_valid_ns = %.2f" % (max(burst["wake"] for burst in results) * 1e9))
    print("mean_pos_fs = %.5f" % plus["mean"])
    print("mean_neg_fs = %.5f" % minus["mean"])
    print("span_pct_fs = %.3f" % span)
    print("v2_mean_pos_mv = %.2f" % (plus["v2_mean"] * 1e3))
    print("v2_mean_neg_mv = %.2f" % (minus["v2_mean"] * 1e3))
    print("v2_peak_mv = %.2f" % (max(burst["v2_peak"] for burst in results) * 1e3))
    print("cac_stored_mv = %.3f" % (max(abs(burst["stored"]) for burst in results) * 1e3))
    print("power_analog_mw = %.4f" % (analog * 1e3))
    if sequencer is not None:
        print("power_sequencer_mw = %.4f" % (sequencer * 1e3))
        print("power_mw = %.4f" % ((analog + sequencer) * 1e3))

    # +70% right after a burst at -70%, against +70% after the long sleep
    if len(results) == 3:
        reversed_plus = results[2]
        print("v2_mean_reversed_mv = %.2f" % (reversed_plus["v2_mean"] * 1e3))
        print("sleep_error_pct_fs = %.3f" % (abs(plus["mean"] - reversed_plus["mean"]) * 100))


if __name__ == "__main__":
    main()
