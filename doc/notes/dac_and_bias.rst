DAC and bias design notes
=========================

The outer DAC is one cascoded PMOS source (``MSRC``, 129 fingers against the
reference diode's 2, with 0.15 V of rppd degeneration, its gate on the
filtered line ``vbp_dac``), 126 uA at tt in a burst. A PMOS clock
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

Gate line
---------

``vbp_dac`` is the reference diode's gate through 2.2 Mohm of rppd into
43 pF to vdd, never switched, so the reference noise is filtered at 100 kHz.
The gate current of ``MSRC`` flows through that resistor, and it depends on
the source's state: while the DAC is active the source sits 0.15 V below vdd
and the device is saturated, and in power-down the source and drain both sit
at vdd with the whole channel inverted, which draws about six times as much.
The filter's 80 us time constant holds the level of the last state through a
burst. ``MBAL`` (101 fingers of the source's kind, 1.5 um long, bulk at vdd,
source and drain on pdb) is inverted while the DAC is active and off in
power-down, so the line carries about the same gate current, and about the
same channel charge, in both states.

An operating-point deck of the bias block and the DAC (not kept) puts the
line 4.10, 1.60 and 10.77 mV above the diode's gate while active and 4.23,
1.66 and 10.11 mV in power-down at tt, slow_cold and fast_hot. The drop
lowers Idac by about 1.6, 1.0 and 3.3% against an ideal line in both
states. The source's 129 fingers and ``RSRC``'s length set the burst's Idac
so that the full scale, Rtot times Idac over 2, is near 100 mV with that drop
in place. The power-down and active levels differ by 0.13, 0.06 and
0.65 mV, or about 0.05, 0.02 and 0.2% of Idac, which is how much the gain
of a burst after a long active spell differs from one after a long sleep.

At wake-up the source's channel shrinks and MBAL's forms, and ``CKICK``,
about 0.1 pF from pd to the line, takes up the difference.
``dac_pulse`` wakes the DAC from the power-down operating point and compares
the charge of a pattern period inside the first burst's data with the same
period with pd low from time zero (row ``dac_wake_charge``, ±0.2%).

Results
-------

The figures below come from the schematic. At the three locked corners
they are those of the CI run of commit 1b34063, but for the noise, which is
``signoff sim signoff/skashunt.toml dac_noise`` on the same sources; at the
six range crossings they come from ``signoff sim`` of ``dac_pulse`` with the
configuration that ``scripts/crossings_config.py`` writes, on the sources of
commit 19ada1c. The pulse error is the charge per pulse against Idac times
T/2, worst of both sides, and the wake charge the charge of a pattern
period after waking from the power-down operating point against pd low
from time zero, both from ``dac_pulse``. The memory is a pulse after a
change of decision minus one after a repeat, in % of the mean pulse, worst
of both sides and of 50%, 70% and 90% ones, from ``dac_pattern``. The noise
is the DAC and its bias line at the shunt at 100 kHz, after the 50% duty,
from ``dac_noise``. It is an estimate from ``.noise``.

==============  =======  ======  ===========  ===========  ========  ==============
corner          vin_cm   Idac    pulse error  wake charge  memory    noise at shunt
==============  =======  ======  ===========  ===========  ========  ==============
tt              0.1 V    126.0   -0.058%      -0.07%       +0.056%   4.78 nV/rtHz
slow_cold       0.2 V    115.5   -0.045%      +0.07%       +0.026%   4.06 nV/rtHz
fast_hot        0 V      135.4   -0.105%      +0.04%       +0.068%   5.67 nV/rtHz
ss_cold_lo_bcs  0.2 V    140.8   -0.023%      -0.24%
ff_hot_lo_bcs   0 V      134.5   -0.107%      -0.21%
ff_hot_lo_wcs   0.2 V    109.9   -0.114%      +0.16%
ss_hot_lo_wcs   0.2 V    112.7   -0.038%      -0.05%
ff_cold_hi_wcs  0 V      115.0   -0.125%      +0.27%
ss_cold_hi_bcs  0 V      142.5   -0.099%      -0.08%
==============  =======  ======  ===========  ===========  ========  ==============

Idac is in uA, with pd low from time zero. The limits are ±0.4% for the
pulse error, ±0.2% for the wake charge (row ``dac_wake_charge``) and ±0.2%
for the memory (row ``dac_memory``). The memory and noise at the crossings
were not run again on this DAC; on the DAC before MBAL (commit dbdc9b4)
they were +0.024 to +0.070% and 3.97 to 5.59 nV/rtHz (doc/crossings.rst).
The noise rose about 1% with the 3% larger source: 4.729 and 5.617 nV/rtHz
at tt and fast_hot before, 4.777 and 5.666 now.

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
the 3 Mohm filter resistor, which dropped 16 mV and cut Idac by 10%. The
source was made 1.5 um long with 0.15 V of degeneration, and the dump-level
regulator takes its tail current from a resistor, not from a mirror on
``vbp_dac``. The gate current of the present source and its balance device
is described under "Gate line" below.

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
pdb to vbp cancelled it at first. MBAL's channel now returns most of that
charge, and a capacitor of about 0.1 pF from pd cancels the rest (see "Gate
line"). 65 fF from pdb to iref does the same for the bias mirrors.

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

Burst gain set by the gate line's power-down level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the reference drawn as a kit rppd of 300 kohm at tt by the kit model
(w 0.5 um, l 590.5 um, 2.000 uA), the span was 143.88, 145.03 and
144.78% FS at tt, slow_cold and fast_hot against 137.5 to 142.5% FS. The
bench fixture had drawn l 577 um, 293.1 kohm by the kit model, and its
2.3% more current hid most of the error; the DAC benches drew l 583 um.

There were two causes. The source's gate current through the 2.2 Mohm
filter was 0.31 nA at tt while active and 1.9 nA in power-down, where the
source and drain rise to vdd, so after a sleep the line sat 3.8, 1.4 and
10.2 mV higher and held that through the burst. Woken from the power-down
operating point, the DAC gave 1.56, 0.86 and 3.38% less charge than with pd
low from time zero (``dac_pulse``'s wake case on the old DAC). The DAC
benches held pd low from time zero, so they never showed it. Second, with
pd low from time zero Idac was 62.0, 61.5 and 62.5 times iref, against
the 62.7, 63.1 and 62.4 that the input resistors with the 100 ohm source
ask: RREF over RSRC was 61.8 by the kit model, not 62.5, and the diode's
and the source's drain voltages differ by up to 0.3 V over the corners
(operating points of the bias block and the DAC).

Three placements of a balance device were tried in scratch decks, each with
the source's kind and length on the line. With source, drain and bulk on
pdb it accumulated in power-down, and its kick at wake-up was twice the
source's (+25.6 mV on the line at tt with 95 fingers, against the source's
-12.2 mV). With all three switched to iref in power-down, each sleep would
dump its channel charge, about 0.8 pC judged by its kick at wake-up, into
the iref pin. With source and drain on pdb and the bulk at vdd (kept), the
kick left over was +2.2 to +3.4 mV over the corners, which the 0.1 pF
``CKICK`` from pd now takes up in place of the 0.5 pF from pdb. The source
went from 125 to 129 fingers and ``RSRC`` from 45.9 to 44.6 um, which centres
the span with the line's drop in place. The present figures are under
"Gate line" and in the README.
