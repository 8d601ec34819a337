Error budget
============

Each line below gives the budget of the plan, the figure at each locked
corner and the run that made it. Unless a line says otherwise, the figures
come from the whole ``.ci/run`` of commit 1b34063 in a fresh clone, with
the reference drawn as a kit rppd of 300 kohm at tt by the kit model
(2.000 uA), with
the comparator extracted from its layout and the other blocks schematic.
The model's rows are not in the budget yet, because its parameters do not
come from block runs so far (doc/model.rst).

Gain
----

The span is the difference of the triangular-weighted means at +70% and
-70% of full scale, ideally 140% FS. Its limit of 137.5 to 142.5% FS leaves
±1.79% of gain error. The plan spent 0.75% on the source and head
resistances, 0.4% on the RZ pulse width, 0.2% on the DAC mirror, 0.15% on
the Gm-C's finite gain and 0.1% on the 256-cycle estimate.

==========  ==========  ==========  ==============================
corner      span        gain error  margin to the limit
==========  ==========  ==========  ==============================
tt          139.84% FS  -0.11%      2.34% FS
slow_cold   140.64% FS  +0.46%      1.86% FS
fast_hot    140.65% FS  +0.46%      1.85% FS
==========  ==========  ==========  ==============================

The full scale is Rtot Idac / 2, with Rtot the 100 ohm source plus the rppd
input resistor. An operating-point deck of the input resistor and the
reference (not kept) puts Rtot over R_ref at 5.318e-3, 5.287e-3 and
5.346e-3 at tt, slow_cold and fast_hot, so 100 mV of full scale asks an
Idac of 62.69, 63.04 and 62.36 times iref: the 100 ohm source does not
follow the rppd corner, ±0.55%.

In a burst Idac is 62.94, 62.98 and 62.21 times iref (``dac_pulse``: Idac
with pd low from time zero, times the wake charge, over the reference's
2.000, 1.836 and 2.178 uA). That ratio holds the DAC gate line's drop,
which lowers Idac by 1.6, 1.0 and 3.3% in both power states, the different
drain voltages of the reference diode and the source, and ``RSRC``'s
length, which centres it (doc/notes/dac_and_bias.rst, "Gate line"). The
DAC woken from the power-down operating point gives -0.07, +0.07 and +0.04%
of the charge with pd low from time zero (row ``dac_wake_charge``, ±0.2%),
and the line's power-down and active levels differ by 0.05, 0.02 and 0.2%
of Idac (the same operating-point deck), which is how much a burst after a
long active spell can differ from one after a long sleep. The pulse charge
is -0.058, -0.045 and -0.105% of Idac T/2 (``dac_pulse``).

Together these give 139.52, 140.20 and 140.48% FS. The rest, +0.23, +0.31
and +0.12%, is the loop's finite gains and the 256-cycle estimate, which
these runs do not split. At two of the six range crossings the span leaves
its limits, 144.08% FS at ff_hot_lo_wcs and 137.04% FS at ss_cold_hi_bcs,
where the line's drop and the 100 ohm source add (doc/crossings.rst).

Offset
------

Offsets are referred to the shunt at 3 sigma over 30 mismatch samples. The
plan gave the Gm-C integrator 3 mV and the DAC pair 1 mV, and the limit is
4 mV each.

==========  ==============  ==============
corner      Gm-C            DAC pair
==========  ==============  ==============
tt          ±1.43 mV        ±0.10 mV
slow_cold   ±1.43 mV        ±0.08 mV
fast_hot    ±1.49 mV        ±0.09 mV
==========  ==============  ==============

The comparator and feed-forward offsets do not reach the input but take
v2's range. Their 3-sigma figure is +22.2 mV at tt against the v2 budget's
±12 mV (doc/loop_design.rst), which is listed in signoff/pending.

Noise
-----

The input network, the DAC and the Gm-C integrator are allotted 15 nV/rtHz
at 100 kHz at the shunt. The figures are estimates from ``.noise`` of the
clocked circuit (``noise`` bench), in nV/rtHz.

==========  =============  ======  =====  =====
corner      input network  Gm-C    DAC    total
==========  =============  ======  =====  =====
tt          7.28           8.17    4.78   11.94
slow_cold   6.68           7.35    4.06   10.73
fast_hot    8.13           9.49    5.67   13.72
==========  =============  ======  =====  =====

Over the 1 MHz band the front end's density rises above the passive pole,
to 14.2, 14.0 and 15.0 nV/rtHz at 1 MHz. Integrated from DC to 1 MHz, with
the DAC's line taken flat, the thermal noise is 12.85, 11.98 and
14.33 uV rms at tt, slow_cold and fast_hot. This comes from a scratch copy
of the ``gmc_noise`` deck that writes the input-referred spectrum,
``signoff sim`` at the three corners on commit b441fe9 (schematic).

SNDR
----

The plan spends the 64 dB (31.7 uV rms against the 50.1 mV rms of a
-3 dBFS tone) on thermal noise 16.6 uV, quantisation 9 uV, jitter 6.3 uV and
distortion 5 uV, 20.5 uV or 67.7 dB in all.

Transient runs hold no thermal noise, so the transistors' quantisation and
distortion come from ``make spectrum`` (4096 cycles, Hann window, commit
dbdc9b4), and the thermal line is added from the integration above.

==========  ================  =========  =========  ===============
corner      tone record,      HD3        thermal    both
            no thermal noise             SNR        (estimate)
==========  ================  =========  =========  ===============
tt          67.08 dB          -67.56     71.81 dB   65.82 dB
slow_cold   64.54 dB          -65.33     72.42 dB   63.88 dB
fast_hot    66.16 dB          -68.80     70.87 dB   64.89 dB
==========  ================  =========  =========  ===============

The thermal line is within the plan's 16.6 uV at every corner. Distortion
is not: the third harmonic alone is 18 to 27 uV against the plan's 5 uV
for all distortion, so the estimate falls 0.12 dB short of 64 dB at
slow_cold. The record holds no clock jitter either. This estimate is not
the binding row, which the model will give, but it is listed in
signoff/pending with the tone. The source of the third harmonic is open
(doc/long_runs.rst).

The model with its tt design values and 11.9 nV/rtHz of white noise at the
shunt, 1 ps of jitter and no distortion gives 71.84 dB (``make model-tone``,
commit 8549bf6).

Power
-----

Active power at tt is limited to 1.3 mW, and the plan put 1.09 mW there.

==========  ==========  ==============
corner      total       of which the
                        sequencer
==========  ==========  ==============
tt          1.178 mW    0.101 mW
slow_cold   0.902 mW
fast_hot    1.540 mW
==========  ==========  ==============

Power-down with the clock stopped at fast_hot, the sequencer as its
synthesised netlist, is 8.56 uA against 10 uA (``powerdown``). With the
clock running at 250 MHz it is 4.99, 4.48 and 11.81 uA
(``powerdown_clocked``, project row of 10 uA at tt).

Wake time
---------

The plan gave the synchroniser 12 ns, the bias and CMFB under reset 160 ns
and the loop's settling 128 ns, 300 ns in all against 400 ns. The sequencer
counts 3 cycles to leave power-down, 40 of bias and 32 of settling
(``sequencer_bench``, doc/sequencer.rst), so data_valid rises 75 cycles
after enable.

==========  ==========  ==================
corner      wake        Gm-C CM start-up
==========  ==========  ==================
tt          299.20 ns   130.4 ns
slow_cold   299.28 ns   187.0 ns
fast_hot    299.17 ns   141.2 ns
==========  ==========  ==================

The Gm-C's common mode starts in 130.4 to 187.0 ns (``startup``), within
its 200 ns row.
