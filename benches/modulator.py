#!/usr/bin/env python3
"""Modulator bench: two bursts with power-down between"""
# Burst one converts +70% of full scale and burst two -70%, with enable low
# between them. Each burst runs 256 data-valid cycles (burst_len = 3).

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import transient as tr  # noqa: E402
from measure.bitstream import triangular_mean  # noqa: E402

LEVEL = 0.7
ENABLE_ONE = 20e-9
ENABLE_OFF = 1380e-9
ENABLE_TWO = 1430e-9
STOP = 2790e-9
EDGE = 50e-12


def pwl(points):
    return "pwl(" + " ".join("%.6e %s" % point for point in points) + ")"


def modulator_deck(env):
    vdd = float(env["SIGNOFF_VDD"])
    deck = tr.preamble(env, "Modulator bursts at " + env["SIGNOFF_CORNER"],
                       ["cells/skashunt.spice", "build/sequencer/sequencer_cosim.inc",
                        "benches/include/fixtures.inc", "build/stimulus/clock_modulator.inc"])
    swing = LEVEL * tr.FULL_SCALE / 2
    change = ENABLE_OFF + 5e-9
    deck += """
vdd vdd 0 {vdd}
xiref iref 0 iref_source
xclock clk 0 clock_source

* Pins: reset released, two enables, burst_len = 3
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
.options reltol=1e-3
.control
tran 200p %.6e
wrdata modulator.dat v(dout) v(data_valid) i(vdd)
.endc
.end
""" % (pwl([(0, "0"), (5e-9, "0"), (5e-9 + EDGE, "{vdd}")]),
       pwl([(0, "0"), (ENABLE_ONE, "0"), (ENABLE_ONE + EDGE, "{vdd}"), (ENABLE_OFF, "{vdd}"),
            (ENABLE_OFF + EDGE, "0"), (ENABLE_TWO, "0"), (ENABLE_TWO + EDGE, "{vdd}")]),
       pwl([(0, "{vin_cm+%g}" % swing), (change, "{vin_cm+%g}" % swing),
            (change + 10e-9, "{vin_cm-%g}" % swing)]),
       pwl([(0, "{vin_cm-%g}" % swing), (change, "{vin_cm-%g}" % swing),
            (change + 10e-9, "{vin_cm+%g}" % swing)]),
       STOP)
    return deck, vdd


def sequencer_power(env):
    """Supply power of the synthesised sequencer at transistor level, same corner."""
    body = (tr.ROOT / "benches/sequencer_power.sp").read_text().replace("$ROOT", str(tr.ROOT))
    deck = tr.preamble(env, "Sequencer power at " + env["SIGNOFF_CORNER"], []) + body.split("\n", 1)[1]
    log = tr.run(env["SIGNOFF_DIR"], "sequencer_power", deck, minutes=25)
    found = re.search(r"^power_uw\s*=\s*(\S+)", log, re.M)
    if not found:
        raise SystemExit("the sequencer power run printed no power_uw")
    return float(found.group(1)) * 1e-6


def main():
    env = tr.environment()
    folder = env["SIGNOFF_DIR"]
    tr.spiceinit(folder)

    # Run both bursts, and the sequencer's power run beside them
    deck, vdd = modulator_deck(env)
    with ThreadPoolExecutor(max_workers=2) as pool:
        sequencer_run = pool.submit(sequencer_power, env)
        tr.run(folder, "modulator", deck, minutes=40)
        sequencer = sequencer_run.result()
    time, (dout, valid, idd) = tr.read_columns(Path(folder, "modulator.dat"))

    # Wake time of each burst
    wakes = []
    for start in (ENABLE_ONE, ENABLE_TWO):
        rise = tr.first_rise(time, valid, vdd / 2, after=start)
        if rise is None:
            raise SystemExit("data_valid never rose after the enable at %.0f ns" % (start * 1e9))
        wakes.append(rise)
        print("burst at %.0f ns: data_valid after %.1f ns" % (start * 1e9, (rise - start) * 1e9))
    t_valid = max(rise - start for rise, start in zip(wakes, (ENABLE_ONE, ENABLE_TWO)))

    # Triangular-weighted means of the first 256 valid bits
    means = []
    for rise in wakes:
        bits = tr.sample_bits(time, dout, valid, vdd, 256, after=rise)
        means.append(triangular_mean(bits))
        print("burst from %.0f ns: mean %+.4f FS, %d ones" % (rise * 1e9, means[-1], sum(bits)))
    span = (means[0] - means[1]) * 100

    # Power while converting burst one, plus the sequencer's own share
    window = (wakes[0], wakes[0] + 256 * tr.PERIOD)
    analog = -tr.mean_over(time, idd, *window) * vdd

    print("t_valid_ns = %.2f" % (t_valid * 1e9))
    print("mean_pos_fs = %.5f" % means[0])
    print("mean_neg_fs = %.5f" % means[1])
    print("span_pct_fs = %.3f" % span)
    print("power_analog_mw = %.4f" % (analog * 1e3))
    print("power_sequencer_mw = %.4f" % (sequencer * 1e3))
    print("power_mw = %.4f" % ((analog + sequencer) * 1e3))


if __name__ == "__main__":
    main()
