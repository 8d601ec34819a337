Range crossings
===============

The locked corners pair slow devices with cold and low supply and fast
devices with hot and high supply. The crossings below mix them, and each
block's shortest bench was run once at each of them, outside CI. You repeat
the whole set with ``make crossings``, which writes a configuration with
these corners into ``build/crossings/`` (``scripts/crossings_config.py``)
and runs every block bench and the modulator there.

================  =======  ======  =====  =========  ======
crossing          process  vdd     temp   passives   vin_cm
================  =======  ======  =====  =========  ======
ss_cold_lo_bcs    ss       1.08 V  -40 C  bcs        0.2 V
ff_hot_lo_bcs     ff       1.08 V  125 C  bcs        0 V
ff_hot_lo_wcs     ff       1.08 V  125 C  wcs        0.2 V
ss_hot_lo_wcs     ss       1.08 V  125 C  wcs        0.2 V
ff_cold_hi_wcs    ff       1.32 V  -40 C  wcs        0 V
ss_cold_hi_bcs    ss       1.32 V  -40 C  bcs        0 V
================  =======  ======  =====  =========  ======

Gm-C integrator, feed-forward stage, DAC and noise
--------------------------------------------------

Run with ``signoff sim build/crossings/skashunt.toml gmc_ac gmc_op gmc_loop
gmc_noise ff_op dac_pulse dac_noise dac_pattern noise`` at the six crossings
on commit dbdc9b4 (schematic, C2 of two grounded halves of 2.8 pF and a
floating 2.9 pF). The Gm-C figures are with its real load.

================  ========  ========  =========  =========  =======  =========
crossing          Gm-C DC   Gm-C      Gm-C       sink       CMFB     Gff
                  gain      pole      unity      margin     phase
                                      gain                  margin
================  ========  ========  =========  =========  =======  =========
ss_cold_lo_bcs    55.3 dB   80 kHz    46.7 MHz   49.0 mV    57.4     0.51 mS
ff_hot_lo_bcs     50.0 dB   104 kHz   32.9 MHz   33.2 mV    64.0     0.35 mS
ff_hot_lo_wcs     51.6 dB   64 kHz    24.5 MHz   43.8 mV    63.4     0.31 mS
ss_hot_lo_wcs     50.2 dB   69 kHz    22.2 MHz   15.0 mV    66.7     0.30 mS
ff_cold_hi_wcs    56.8 dB   51 kHz    35.1 MHz   101.6 mV   52.0     0.51 mS
ss_cold_hi_bcs    56.5 dB   71 kHz    47.1 MHz   69.4 mV    52.3     0.56 mS
================  ========  ========  =========  =========  =======  =========

The pole stays below 0.3 MHz and the CMFB phase margin above 45 degrees at
every crossing (R7 and R8). The unity-gain frequency
ranges from 22.2 MHz (-35%) at ss_hot_lo_wcs to 47.1 MHz (+37%) at
ss_cold_hi_bcs. At the locked corners it is 34.3, 33.2 and 33.6 MHz at tt,
slow_cold and fast_hot (``signoff sim signoff/skashunt.toml gmc_ac``, same
commit). Gm is set through R_ref's rppd and falls with temperature,
while C2 is MIM, so the v2 weight follows. This spread is listed in
signoff/pending. The feed-forward transconductance spans 0.30 to 0.56 mS,
because the ff_gm pair works in weak inversion with light degeneration, so
its gm follows 1/T.

================  ===========  ===========  ========  ===========  ===========
crossing          DAC pulse    DAC memory   Idac      DAC noise    front-end
                  charge                              at shunt     noise at
                                                                   shunt
================  ===========  ===========  ========  ===========  ===========
ss_cold_lo_bcs    -0.020%      +0.024%      139.1 uA  4.74 nV      10.44 nV
ff_hot_lo_bcs     -0.106%      +0.070%      136.9 uA  5.59 nV      13.76 nV
ff_hot_lo_wcs     -0.109%      +0.043%      112.2 uA  4.74 nV      14.03 nV
ss_hot_lo_wcs     -0.023%      +0.040%      111.5 uA  4.77 nV      14.45 nV
ff_cold_hi_wcs    -0.117%      +0.055%      115.8 uA  3.97 nV      10.43 nV
ss_cold_hi_bcs    -0.096%      +0.066%      140.9 uA  4.82 nV      10.41 nV
================  ===========  ===========  ========  ===========  ===========

The pulse charge is in % of Idac T/2 (row ±0.4%), the memory is a pulse
after a change of decision against one after a repeat (``dac_pattern``, row
±0.2%), and the noise densities are per rtHz at 100 kHz, estimates from
``.noise`` of the clocked circuit. The front-end total (input network, DAC
and Gm-C) stays within its 15 nV/rtHz at every crossing, with 0.55 nV/rtHz
of margin at ss_hot_lo_wcs, where the Gm-C gives 10.39 nV/rtHz and the input
network 8.83 nV/rtHz of it.

Comparator and loop weights with the 150 uS master pair
-------------------------------------------------------

Run with ``signoff sim build/crossings/skashunt.toml loop_weights comparator``
at the six crossings on commit 003e721 (comparator extracted from its layout,
the other blocks schematic, C2 of 8.6 pF a side).

================  ==============  ============  ======  ======
crossing          trip points     regeneration  a_rel   b_rel
                  (mV)            (ns)
================  ==============  ============  ======  ======
ss_cold_lo_bcs    +4.37 / -4.58   0.79          0.90    1.33
ff_hot_lo_bcs     +0.49 / -1.28   1.04          1.58    2.03
ff_hot_lo_wcs     -2.18 / +1.87   1.10          24.2    23.0
ss_hot_lo_wcs     -3.19 / +2.97   1.25          24.9    21.4
ff_cold_hi_wcs    +5.76 / -6.44   0.58          0.52    0.56
ss_cold_hi_bcs    +4.69 / -5.22   0.58          0.89    1.29
================  ==============  ============  ======  ======

The regeneration now meets its row at every crossing, ss_hot_lo_wcs
included, where the earlier comparator found none. The ELD does not hold at
125 C and 1.08 V. At ff_hot_lo_bcs the two conditional trip points have
moved to within 1.8 mV of each other, and at ff_hot_lo_wcs and ss_hot_lo_wcs
they have crossed, so the previous decision shifts the threshold the wrong
way. ``loop_weights`` divides by the trip points, so its weights there are
meaningless, and the loop would lose its excess-delay compensation at these
crossings. It was not seen at the locked corners or at the cold and
high-supply crossings, and the earlier comparator kept them apart at
ff_hot_lo_bcs and ff_hot_lo_wcs (+13.7 / -15.3 and +9.7 / -10.3 mV). The
summing nodes had been raised to about 0.27 V to give the longer sinks
headroom. That left the ELD pair its headroom, but put the latched low
output below its summing node, so part of the previous decision stayed on
the master (doc/notes/comparator_eld_memory.rst). At the cold crossings B reaches 1.33 and A falls
to 0.52 (ff_cold_hi_wcs), outside the ±30% tolerance.

Comparator and loop weights with MEQ and MLP
--------------------------------------------

Run with ``signoff sim build/crossings/skashunt.toml comparator`` and
``signoff sim build/crossings/skashunt.toml loop_weights`` at the six
crossings on commit aa23a9d (comparator extracted from its layout, the other
blocks schematic). MEQ and MLP clear the previous decision from the master
before the next one, and MES was cut to keep the trip points at the locked
corners (doc/notes/comparator_eld_memory.rst).

================  ==============  ============  ======  ======
crossing          trip points     regeneration  a_rel   b_rel
                  (mV)            (ns)
================  ==============  ============  ======  ======
ss_cold_lo_bcs    +4.72 / -4.17   0.88          0.90    1.33
ff_hot_lo_bcs     +3.85 / -3.30   1.10          0.92    1.18
ff_hot_lo_wcs     +3.61 / -3.04   1.18          0.72    0.68
ss_hot_lo_wcs     -0.34 / +1.19   1.35          26.48   22.82
ff_cold_hi_wcs    +6.41 / -6.39   0.65          0.50    0.54
ss_cold_hi_bcs    +4.17 / -3.87   0.66          1.06    1.53
================  ==============  ============  ======  ======

The trip points now stay apart with the right sign at five of the six
crossings, the hot, low-supply ones included. At ss_hot_lo_wcs they are
still crossed, though by less than before (-0.34 / +1.19 mV against
-3.19 / +2.97 mV), so the excess-delay compensation is still lost at that
crossing and the weights there mean nothing. ``loop_weights``, which finds the trip
points from a slow ramp instead, puts them only 0.2 mV apart there.

A and B stay within ±30% at ff_hot_lo_bcs, where both were outside before,
and A does at ff_hot_lo_wcs. B is outside at ff_hot_lo_wcs (0.68),
ss_cold_lo_bcs (1.33) and ss_cold_hi_bcs (1.53), and both are outside at
ff_cold_hi_wcs (0.50 and 0.54), where the trip points are the largest of all
corners. The trip points at ss_cold_hi_bcs moved in from +4.69 / -5.22 mV,
which took its B from 1.29 to 1.53.

Modulator and DAC wake-up at the crossings
------------------------------------------

The whole modulator bench and ``dac_pulse`` ran at the six crossings with
``signoff sim build/crossings/skashunt.toml modulator dac_pulse`` on the
sources of commit 19ada1c (the reference fixture at 2.000 uA by the kit
model, the DAC with MBAL, comparator extracted from its layout with MEQ and
MLP, the other blocks schematic, the sequencer replayed). The figures are
those of the modulator rows and of ``dac_pulse``.

================  ==========  =========  ========  ===========  =========  =========
crossing          span        Cac        active    sleep        DAC wake   DAC pulse
                              stored     power     error        charge     charge
================  ==========  =========  ========  ===========  =========  =========
ss_cold_lo_bcs    139.03% FS  0.187 mV   1.036 mW  0.012% FS    -0.24%     -0.023%
ff_hot_lo_bcs     142.02% FS  0.114 mV   1.143 mW  0.012% FS    -0.21%     -0.107%
ff_hot_lo_wcs     144.08% FS  0.143 mV   1.002 mW  0.000% FS    +0.16%     -0.114%
ss_hot_lo_wcs     141.01% FS  0.306 mV   0.925 mW  0.024% FS    -0.05%     -0.038%
ff_cold_hi_wcs    140.82% FS  0.082 mV   1.315 mW  0.012% FS    +0.27%     -0.125%
ss_cold_hi_bcs    137.04% FS  0.084 mV   1.399 mW  0.024% FS    -0.08%     -0.099%
================  ==========  =========  ========  ===========  =========  =========

Data-valid rises 299.2 to 299.3 ns after enable at every crossing. The span
leaves its 137.5 to 142.5% FS at ff_hot_lo_wcs (144.08) and ss_cold_hi_bcs
(137.04). An operating-point deck of the bias block and the DAC (not kept)
splits it: Idac over iref with an ideal gate line is 64.2 and 63.9 there,
inside the 63.3 to 64.4 that it takes at the locked corners, but the gate
current's drop
across the filter costs 4.2% of Idac at ff_hot_lo_wcs against 0.6% at
ss_cold_hi_bcs, and the 100 ohm source, which does not follow the rppd
corner, asks 63.4 and 62.0 of the mirror against 62.7 at tt. At the locked
corners the two effects partly cancel; at these two crossings they add. A
smaller drop needs less gate current on the line or a smaller filter
resistor with more capacitance, which is listed in signoff/pending. The DAC's
wake charge leaves ±0.2% at ss_cold_lo_bcs, ff_hot_lo_bcs and
ff_cold_hi_wcs. ``CKICK`` was sized at the locked corners only, and the
wake charge at each crossing was not split between the line's two levels and
the kick. The offset that Cac stores reaches 0.306 mV at ss_hot_lo_wcs, over the
project's 0.3 mV row, as on commit 1279a4a (0.308 mV). Active power passes
1.3 mW at ff_cold_hi_wcs and ss_cold_hi_bcs, where the specification does
not bind it.

Comparator blocks, start-up and clocked power-down with MEQ and MLP
--------------------------------------------------------------------

Run with ``signoff sim build/crossings/skashunt.toml cmp_range cmp_offset
startup powerdown_clocked`` at the six crossings on commit be01b47 (the
design of the CI run of b2972e7, comparator extracted, other blocks
schematic, ``cmp_offset`` with 30 mismatch samples at each crossing).

================  ============  ====================================  ==========  ==========
crossing          linear range  comparator and ff_gm offset at v2     Gm-C CM     clocked
                                (mean, sigma, 3-sigma band)           start-up    power-down
================  ============  ====================================  ==========  ==========
ss_cold_lo_bcs    85 mV         +2.04, 6.81, -18.4 to +22.5 mV        161.5 ns    4.91 uA
ff_hot_lo_bcs     90 mV         +1.92, 7.08, -19.3 to +23.1 mV (29)   158.1 ns    10.24 uA
ff_hot_lo_wcs     95 mV         +1.75, 6.42, -17.5 to +21.0 mV (29)   166.1 ns    10.00 uA
ss_hot_lo_wcs     85 mV         +2.59, 7.63, -20.3 to +25.5 mV (29)   183.6 ns    5.34 uA
ff_cold_hi_wcs    100 mV        +1.04, 5.28, -14.8 to +16.9 mV        172.0 ns    5.24 uA
ss_cold_hi_bcs    95 mV         +1.64, 6.16, -16.8 to +20.1 mV        114.8 ns    5.43 uA
================  ============  ====================================  ==========  ==========

The master pair's linear range holds its 80 mV row and the Gm-C common mode
starts within 200 ns at every crossing. The comparator's offset misses the
±12 mV budget at every crossing, as at tt (listed in signoff/pending as
``cmp_offset_v2``). Sample 6 has the largest offset of the 30. At the three
hot, low-supply crossings its upper trip point lies beyond the bench's
+30 mV ramp, so it prints no offset there and the band comes from the other
29 samples. At ss_cold_lo_bcs the same sample trips at about +19 and
+29 mV.

With the clock running at 250 MHz while enable is low, the IP draws 10.24
and 10.00 uA at the two fast, hot crossings with 1.08 V, as at fast_hot,
against the project's 10 uA row, which binds at tt only. The bench does not
split the current by block. The specification's own power-down row, with
the clock stopped at fast_hot, is met.
