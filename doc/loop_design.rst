Loop design
===========

The loop is a second-order, 1-bit continuous-time loop with one full clock of
excess delay. The passive first integrator (Rin and Cd) and the Gm-C
integrator are the two integrators. Their outputs meet at the master
preamplifier's summing nodes together with the ELD transconductor, which is
the innermost DAC.

Target
------

The discrete-time prototype is the second-order NTF with two zeros at DC and
an out-of-band gain of 1.5::

    NTF(z) = (1 - z^-1)^2 / (1 - 1.225 z^-1 + 0.4415 z^-2)

The outer DAC pulse of decision n flows from T to 3T/2 after its sampling
edge. For ideal integrators, the sampled pulse response at the quantizer is
``-e`` at the next sample (the ELD path) and ``A + B (m/2 - 5/8)`` at sample
``m >= 2``, where ``A`` is the feed-forward weight of v1 and ``B`` the weight
of v2. Matching it to ``L(z) = 1/NTF(z) - 1`` gives

=================  ===========================  =======
weight             expression                   value
=================  ===========================  =======
ELD, e             d1 + 2                       0.775
v2 path, B         2 (1 + d1 + d2)              0.433
feed-forward, A    1 - d2 + 5 B / 8             0.829
=================  ===========================  =======

with ``d1 = -1.225`` and ``d2 = 0.4415``, all in units of one quantizer step
Uv. A sampled simulation of this loop (fine time steps, leaky passive pole at
0.55 MHz, Gm-C pole at 0.3 MHz) gave 82 dB SQNR at -3 dBFS and a v2 peak of
about 1.3 Uv. It was a design calculation and is not part of the project's
runs.

Scaling
-------

One DAC pulse (125 uA for 2 ns) moves v1 differentially by
``q1 = Idac (T/2) / (2 Cd + Ccm) = 1.37 mV``. With the quantizer step Uv
referred to the master input v2, the block weights follow:

=======================  ===============================  ==========================
weight                   requirement                      value for Uv = 15 mV
=======================  ===============================  ==========================
ELD trip points          e Uv at v2                       ±11.6 mV
feed-forward             Gff / gm_m = A Uv / q1           9.1
Gm-C rate                wu = (B/2) Uv / (q1 T)           5.9e8 rad/s (94 MHz)
=======================  ===============================  ==========================

Uv is set by the comparator. The master's v2 pair has gm_m of about 65 uS and
its ELD current of 0.76 uA places the two trip points at ±11.7 mV on the
schematic and at +13.7 and -14.3 mV on the extracted comparator (``comparator``
bench, tt), so Uv = 14 / 0.775 = 18 mV with the layout. The feed-forward
transconductor gives 0.43 mS (``ff_op``, schematic, tt), and the Gm-C
integrator's C2 gives 93 MHz (``gmc_ac``, schematic, tt).

Uv is a compromise. A larger Uv asks more Gff of the feed-forward stage for
the same gm_m. A smaller Uv lets the master latch's offset, referred to v2
through the preamplifier gain of about 0.75, take a larger share of the v2
range.

Tolerance of the weights
------------------------

A 1-bit loop does not care about the scale of its quantizer input, so only
the ratios A/e and B/e matter. Their tolerance comes from a sampled-data
calculation of this loop (40 steps a clock, the passive pole at 0.55 MHz, the
Gm-C pole at 0.3 MHz, the 50 kHz coupling of the feed-forward path, a -3 dBFS
tone, 8192 cycles, Hann window, 1 MHz band), made outside the project's runs
as the prototype's was. With the design's weights it gives 77.3 dB SQNR and a
v2 peak of 1.23 Uv. Moving A/e and B/e each to 0.7 and 1.3 times their design
values gives 69.5 to 81.0 dB and v2 peaks of 1.09 to 1.76 Uv. Both ratios
must therefore stay within ±30% of their design values, which the rows
``ff_weight_ratio`` and ``v2_weight_ratio`` hold.

The ``loop_weights`` bench measures both from block simulations at each
corner: q1 from the DAC current and the capacitance at v1, the feed-forward
weight g as the ratio of the master preamplifier's gains from v1 and from v2
at 1 MHz, the Gm-C unity-gain frequency with its real load, and the trip
points from a v2 ramp through the clocked comparator. Then A = g q1 / Uv and
B = 2 wu T q1 / Uv. With the extracted comparator and the reworked DAC it
gives (``signoff sim``, outside CI):

=========  ======  ======  =========  ======  ========  =====  =====
corner     Idac    q1      g          fu      trip      A/A0   B/B0
=========  ======  ======  =========  ======  ========  =====  =====
tt         126.9   1.39    6.61       103.1   ±15.4 mV  0.56   0.84
slow_cold  115.4   1.15    7.19       100.2   ±12.7 mV  0.61   0.82
fast_hot   139.2   1.70    6.00       100.3   ±16.6 mV  0.57   0.92
=========  ======  ======  =========  ======  ========  =====  =====

Idac is in uA, q1 in mV and fu in MHz. A is about 40% below its design
value at every corner, outside the tolerance, and is listed in
signoff/pending.

In the same calculation the ideal loop holds v2's mean at ±0.97 Uv for
±70% FS, or ±0.895 Uv with A and B at 0.70 and 1.09 times their design
values.

v2 budget
---------

v2 must hold the signal, a Gm-C offset that Cac does not block within a
burst, and the comparator's own offset referred to v2, all inside the master
pair's linear range. The linear range is the v2 at which the preamplifier's
incremental gain has fallen 5% (``cmp_range``). A 4 mV step at v1, the Gm-C
offset limit, reaches v2 multiplied by the feed-forward weight g, and the
``modulator_offset`` run shows its whole effect in the loop at slow_cold, where
g is largest.

The budget at tt and slow_cold, in mV at v2. The linear range and the
comparator offset come from the schematic comparator (``cmp_range`` and 12
samples of ``cmp_offset`` at tt), the rest from the extracted comparator in
the loop (``modulator`` at tt and ``modulator_offset`` at slow_cold), all before
the DAC rework:

=============================================  ======  =========
term                                           tt      slow_cold
=============================================  ======  =========
v2 peak at ±70% FS                             33.9    not run
4 mV at v1 times g                             26.4    26 (mean shift)
comparator and ff_gm offset, 3 sigma           about 33  not run
sum                                            about 93
v2 peak at +70% FS with the 4 mV offset                81.6
linear range                                   105     85
=============================================  ======  =========

The budget does not fit. The comparator's offset referred to v2 is the
largest term, and half of it is the master latch's offset over a
preamplifier gain of only 0.23, the other half the summing-node sinks'
current mismatch over gm_m of 65 uS. Both fall as gm_m rises. A master pair
of twice the transconductance (twice the width and tail current, half the
degeneration, the sinks widened by the added tail current) doubles the
preamplifier gain to 0.45 and keeps the linear range (95 and 85 mV at tt and
slow_cold), and in a schematic trial it gave about 20 mV at 3 sigma. It halves
Uv, so the feed-forward weight g and the signal at v2 halve with it, and A is
unchanged, while B doubles unless C2 is doubled too. The sum would then be
about 17 + 13 + 20 = 50 mV against 85 mV. This change and the comparator's
layout to match are the next step, and the rows ``cmp_offset_v2`` and
``v2_peak_gmc_offset`` stay listed in signoff/pending until then.
