DAC and bias design notes
=========================

The outer DAC is one cascoded PMOS source of 125 uA (``MSRC`` with 0.15 V of
rppd degeneration, its gate on the filtered line ``vbp_dac``). A PMOS clock
pair steers the current either through the data pair into v1p or v1n while
clk is high, or through the dump path while clk is low. The clock pair's
bodies sit at vdd, so the body effect keeps both switches saturated with v1 at
0.25 V at ff, 125 C and 1.08 V.

The data pair returns to zero in every cycle. ``hold_retime`` holds both
``dp`` and ``dn`` low in a blank that starts as the clock falls and ends after
a delay cell (about 0.6 ns at tt, 0.85 ns at slow_cold). The hold latches
change only inside the blank, and the switch for the next pulse turns on about
1.4 ns before that pulse. Every pulse therefore starts from the same state,
whatever the previous decision was, and each data switch returns its channel
charge within its own pulse.

The dump path is a replica of a data switch into the node ``dlev``, which a
small regulator holds at the common mode of v1p and v1n. Both halves of the
clock pair then work into the same voltage, so the two current hand-overs of a
pulse mirror each other at every input common mode. The regulator is a PMOS
pair with a 7 uA resistor tail that compares ``dlev`` with v1p and v1n, and
an NMOS sink that takes the mean dump current. A 4 pF capacitor holds ``dlev``
to about 15 mV through the dump phase. The regulator's mirror returns through
``vbc``, so the DAC's vss pin carries the DAC current only, and ``dac_pulse``
reads Idac there. In power-down its tail is cut, and ``dlev`` settles within
150 ns of wake-up.

``clockgen`` stops both phases in power-down (clk low) with a transmission
gate at its input, so that no gate sits in the clock chain. The first inverter
of each phase has a 1.2 um pull-up against the kit's 1.12 um, which centers the
pulse charge over the corners.

Results
-------

Every figure below comes from ``signoff sim`` on the schematic, with the
three locked corners from ``signoff/skashunt.toml`` and the six range
crossings from the configuration that ``scripts/crossings_config.py``
writes, both run through copies whose schematic path pointed at the netlists
of these sources. The pulse error is the charge per pulse against Idac
times T/2, worst of both sides, from ``dac_pulse``. The memory is a pulse
after a change of decision minus one after a repeat, in % of the mean pulse,
worst of both sides and of 50%, 70% and 90% ones, from ``dac_pattern``. The
noise is the DAC and its bias line at the shunt at 100 kHz, after the 50%
duty, from ``dac_noise``. It is an estimate from ``.noise``.

==============  =======  ======  ===========  ==========  ================
corner          vin_cm   Idac    pulse error  memory      noise at shunt
==============  =======  ======  ===========  ==========  ================
tt              0.1 V    125.6   -0.049%      +0.060%     4.73 nV/rtHz
slow_cold       0.2 V    114.3   -0.058%      +0.059%     4.02 nV/rtHz
fast_hot        0 V      137.8   -0.118%      +0.080%     5.62 nV/rtHz
ss_cold_lo_bcs  0.2 V    139.1   -0.020%      +0.024%     4.74 nV/rtHz
ff_hot_lo_bcs   0 V      136.9   -0.106%      +0.070%     5.59 nV/rtHz
ff_hot_lo_wcs   0.2 V    112.2   -0.109%      +0.043%     4.74 nV/rtHz
ss_hot_lo_wcs   0.2 V    111.5   -0.023%      +0.040%     4.77 nV/rtHz
ff_cold_hi_wcs  0 V      115.8   -0.117%      +0.055%     3.97 nV/rtHz
ss_cold_hi_bcs  0 V      140.9   -0.096%      +0.066%     4.82 nV/rtHz
==============  =======  ======  ===========  ==========  ================

Idac is in uA. The limits are ±0.4% for the pulse error and ±0.2% for the
memory (row ``dac_memory`` of ``signoff/skashunt.toml``). The same noise
deck on the netlists of the first cut gave 4.732 and 5.620 nV/rtHz at tt and
fast_hot, against 4.729 and 5.617 now, so the noise has not risen.

The pulse charge no longer depends on the input common mode. ``dac_pulse``
with vin_cm at 0, 0.1 and 0.2 V (``--at vin_cm=0,0.1,0.2``) gives -0.100,
-0.159 and -0.109% at ff_hot_lo_wcs and -0.022, -0.053 and -0.023% at
ss_hot_lo_wcs, both at 1.08 V and 125 C. Over the nine corners the memory is
+0.01 to +0.08% for pulses into v1p and -0.05 to +0.04% for pulses into v1n,
at every ratio of ones.

Each pulse in ``dac_pattern`` is the charge between the middles of two
blanks, so that a pulse includes the turn-on and turn-off of its own data
switch. The bench drives patterns of 50%, 70% and 90% ones from slave-like
sources, balances each pattern's mean DAC current at the input, and withholds
its figure if a blank or a class of pulses is missing.

With these changes the supply current of the ``dac_pulse`` bench at tt
(clockgen, hold_retime, the bias block with its loads, the DAC and the clock
load) rose from 283.8 to 308.9 uA, 25 uA for the level regulator (its tail is
sized for about 7 uA), the blank logic and the clock gate. The whole modulator
at tt (``modulator``, the comparator extracted, the other cells from their
schematics) gave data-valid after 300.2 ns, a span of 140.40% FS and 0.998 mW,
of which 0.101 mW is the sequencer.

To repeat the runs, build the netlists and give each set of corners its own
output folder::

    make cells
    signoff sim signoff/skashunt.toml dac_pulse dac_pattern dac_noise --corner tt,slow_cold,fast_hot -j 2 --out build/dac
    python3 scripts/crossings_config.py
    signoff sim build/crossings/skashunt.toml dac_pulse dac_pattern dac_noise --corner ss_cold_lo_bcs,ff_hot_lo_bcs,ff_hot_lo_wcs,ss_hot_lo_wcs,ff_cold_hi_wcs,ss_cold_hi_bcs -j 2 --out build/dac-crossings

``dac_pattern`` takes about 5 minutes a corner. Note that validation refuses
the crossings configuration while rows of ``signoff/skashunt.toml`` name
locked corners, so remove their ``corners`` and ``reason`` lines in the copy
under ``build/crossings``.

Design notes
------------

Gate leakage through the filter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first DAC source (250 um by 8 um) drew about 5 nA of gate current through
the 3 Mohm filter resistor, which dropped 16 mV and cut Idac by 10%. A source
of 281 um2 with 0.15 V of source degeneration keeps the drop under 2 mV. For
the same reason the dump-level regulator takes its tail current from a
resistor, not from a mirror on ``vbp_dac``.

Flicker noise of the DAC source
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Without degeneration the source gave 8 to 15 pA/rtHz at 100 kHz. Source
degeneration and a larger gate area brought it to 4 to 5 pA/rtHz
(``dac_noise``, an estimate from ``.noise``).

Cascode bias starved at slow_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A replica-diode cascode bias needed its NMOS sink to work near 0.1 V and
starved at slow_cold. The cascode gate is now held at vss while the DAC is
active and at vdd in power-down, which leaves headroom at every corner. A
cascode gate at 0.2 V, tried with 0.5 um clock switches to saturate the
cascode, left the source with 0.12 V at ss, -40 C, 1.08 V and cut Idac by
2.5%.

NMOS clock switches
~~~~~~~~~~~~~~~~~~~
With NMOS clock switches the common node followed v1 (0.05 to 0.25 V), and
moving its capacitance at every hand-over gave ±2.5% pulse error. PMOS clock
switches held in saturation removed it.

Both data switches on at the clock edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the hold latches opening at the clock edge, both data switches were on
while the tail current flowed and part of each pulse landed on the wrong side.
The latches are gated from clkb through one inverter, so they change only
while the current is dumped.

vbp kick at wake-up
~~~~~~~~~~~~~~~~~~~
The source's gate capacitance pulled vbp down 13.7 mV at wake-up, a 4.5% Idac
error lasting about 80 us through the 2 kHz filter. A 0.5 pF capacitor from
pdb to vbp cancels it, and 65 fF from pdb to iref does the same for the bias
mirrors.

Charge per pulse depended on the previous decision
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The data pair used to hold its state from one pulse to the next and switched
only when the decision changed. At each change the switch turning on took its
channel and overlap charge from its own side and the one turning off gave it
back to the other, about 5 fC or 2% of a pulse (+5.2 fC into the new side
and -4.6 fC out of the old one in an exploration run at ff_hot_lo_wcs with an
ideal clock). A pulse after a change therefore carried more than one after a
repeat, which is the memory of design-review case R3. The data pair now
returns to zero in every cycle (see above), so each switch turns on and off
once per pulse of its own side, and ``dac_pattern`` gives at most +0.080% over
all corners and crossings.

Pulse charge moved with the input common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The dump node used to be a 1.7 kohm rppd to vss at 0.215 V, while the data
path sits at v1 plus 30 mV (0.08 to 0.28 V). The common source of the clock
pair and the source's drain then settled a few mV apart in the pulse and in
the dump phase, and the charge that moved them at every hand-over came out of
the pulse. At ff, 125 C and 1.08 V the clock switches also came out of
saturation with v1 at 0.25 V. With an ideal clock the pulse error at
ff_hot_lo_wcs was +0.40, -0.27 and -1.37% at vin_cm 0, 0.1 and 0.2 V (case
R4). Longer clock switches (0.5 um) only halved the shift of the common
source, left 0.9% over the common-mode range and would have added an
estimated 40 uA of clock power. The fix is the dump-level regulator with the
clock pair's bodies at vdd. With an ideal clock the same corner now gives
+0.15, +0.10 and +0.10%.

Clock gating in power-down changed the pulse width
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A NOR gate with pd in place of the first inverter of each phase made the
first edge's rise slow and lengthened each pulse: +2.98% at tt and +4.72% at
slow_cold (``dac_pulse``, first-cut DAC). A second NOR in each phase left
+0.35 to +1.55% over the nine corners with the new DAC (exploration runs of
the same deck). The transmission gate at the input leaves the chain as it
was, and the wider pull-up of the first inverter brings the result to -0.12
to -0.02%. That pull-up moves the pulse charge by
about 0.8% at tt per 0.4 um, so it must not be changed without rerunning
``dac_pulse`` at every corner.

Wrong operating point in the noise bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
At slow_cold both stepping methods failed in ``dac_noise``, and the run
silently used a state with 3.6 uA in the DAC. ``rshunt=1e12`` fixed it at
slow_cold, but the operating point still failed at ss, -40 C with bcs passives
(case R10), and with the new DAC it failed at slow_cold again (16.6 uA). The
bench now starts Newton near the biased state with nodesets on the bias line,
the source and the cascode, and it converges at all nine corners. It still
withholds its noise figures when Idac is under 100 uA.
