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

Uv is set by the comparator. The first master pair had gm_m of about 65 uS,
and its ELD current of 0.76 uA placed the two trip points at ±11.7 mV on the
schematic and at +13.7 and -14.3 mV on the extracted comparator (``comparator``
bench, tt), so Uv was 14 / 0.775 = 18 mV with the layout. The master pair now
has about 150 uS for a smaller offset at v2 (see the v2 budget below), and the
extracted comparator's trip points are +4.4 and -4.0 mV at tt, so Uv is about
5.4 mV. They hold that value with MEQ and MLP, which clear the previous
decision from the master, and an ELD current cut to about 0.7 uA
(doc/notes/comparator_eld_memory.rst). Before them the trip points were
+4.0 and -4.4 mV and a share of the previous decision offset the ELD. The
feed-forward transconductor gives 0.43 mS (``ff_op``, schematic, tt), and C2
was scaled with Uv to hold the v2 weight.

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

The master pair now has gm_m of about 150 uS (20 uA tails, 4 kohm of
degeneration, 8 um per side), its summing-node sinks are 3 um long on a diode
of their own length (doc/notes/comparator_layout.rst), and C2 is 8.6 pF a side
for the differential mode, made of two grounded halves of 2.8 pF and a
floating 2.9 pF (doc/notes/gmc_integrator.rst). The comparator draws 30.6 uA more at tt
than before (operating point of the schematic, clocks low). The budget at tt and
slow_cold, in mV at v2, from the extracted comparator:

=============================================  ==========  =========
term                                           tt          slow_cold
=============================================  ==========  =========
v2 peak at ±70% FS                             9.5         7.9
4 mV at v1 times g                             11.4        12.4
comparator and ff_gm offset, 3 sigma           19.1        not run
sum, with the offset's mean                    about 42
v2 peak at ±70% FS with the 4 mV offset                    20.0
linear range                                   95          85
=============================================  ==========  =========

The runs are these:

- Linear range: ``signoff sim signoff/skashunt.toml cmp_range --corner
  tt,slow_cold,fast_hot -j 3`` (100 mV at fast_hot).
- Comparator offset: ``signoff sim signoff/skashunt.toml cmp_offset --corner
  tt --samples 30 -j 3``. The 30 samples lie from -7.9 to +16.4 mV, with a
  mean of +1.9 mV and a sigma of 6.38 mV, so the 3-sigma band is -17.2 to
  +21.0 mV.
- g: ``signoff sim signoff/skashunt.toml loop_weights`` at each corner
  (2.84, 3.09 and 2.58 at tt, slow_cold and fast_hot).
- v2 peak at ±70% FS: ``modulator`` in the CI run of commit b95f0a3, with C2
  at 8.6 pF a side (10.5 mV at fast_hot).
- v2 peak with the offset: ``signoff sim signoff/skashunt.toml
  modulator_offset --corner slow_cold``, with C2 then 7.8 pF as two grounded
  halves. v2 peaks at 20.0 mV (81.6 mV
  before), its mean sits at +16.8 and +4.7 mV at +70% and -70% FS, and the
  span is 141.52% FS (row 137.5 to 142.5% FS). With C2 at 8.6 pF a side the
  CI run of commit b95f0a3 gave 20.0 mV and 141.41% FS.

The budget does not fit. The sum stays well inside the linear range at tt,
and at slow_cold the peak with the offset plus the comparator's 21.0 mV is
41 mV against 85 mV, so ``v2_peak_gmc_offset`` is met. The comparator's
offset, however, misses its own row, 19.1 mV at 3 sigma (21.0 mV
on the positive side) against ±12 mV, so ``cmp_offset_v2`` stays open. It was
about 33 mV before (12 schematic samples).

With MEQ and MLP added to the master (doc/notes/comparator_eld_memory.rst)
and the offset ramp at 0.6 mV a step, the CI run of commit b2972e7 gave a
mean of +2.0 mV and a sigma of 6.67 mV at tt (up to +22.0 mV at 3 sigma),
and at slow_cold a v2 peak of 20.1 mV and a span of 142.02% FS with the
4 mV offset. The budget's conclusions stand.

Trial decks of the schematic comparator, with mismatch on one group of
devices at a time, split the sigma at v2 as follows: the master latch about
5.8 mV, the sinks 2 to 3 mV, the v2 pair about 1.6 mV, the feed-forward
stage about 1.2 mV, and the cascodes and loads about 0.6 mV together. The
sinks' share fell from about 10 mV. The latch's share did not fall with
gm_m, because its offset reaches v2 through a gain of only about 1.3 (a 10 mV
threshold step on ML1 moved the offset at v2 by 7.5 mV), well below gm_m RL.
A latch of twice the gate area would cut that share by about 40%, but on the
extracted comparator it cancelled the ELD (doc/notes/comparator_layout.rst),
and a gm_m above about 160 uS takes the linear range below 80 mV at slow_cold
(75 mV at 180 uS in a trial). The row therefore needs the latch's offset
removed in another way, for example by a trim or a gain stage before the
latch.

With the trip points now at about ±4.9 mV in ``loop_weights`` at tt (±15.4 mV
before), the weights over their design values are as follows, with C2 at
7.8 pF a side (first row of each corner) and at 8.6 pF a side, the present
design (second row). The runs are ``signoff sim signoff/skashunt.toml
loop_weights --corner tt,slow_cold,fast_hot`` with the extracted comparator.

=========  ======  ======  ======  ======  ======
corner     C2      g       fu      a_rel   b_rel
=========  ======  ======  ======  ======  ======
tt         7.8     2.84    38.3    0.76    0.98
tt         8.6     2.84    34.8    0.76    0.89
slow_cold  7.8     3.09    37.0    0.78    0.89
slow_cold  8.6     3.09    33.6    0.78    0.81
fast_hot   7.8     2.58    37.8    0.89    1.26
fast_hot   8.6     2.58    34.3    0.89    1.14
=========  ======  ======  ======  ======  ======

C2 is in pF a side for the differential mode and fu is the Gm-C unity-gain
frequency in MHz with its real load. The trip points moved in by a factor of
3.0 to 3.6 against about 2.3 in gm_m, so C2 was scaled by 2.8 to hold b_rel,
and a_rel came inside its ±30% as well. At 7.8 pF b_rel at fast_hot kept only
3% of margin, so C2 went to 8.6 pF a side, which centres the three corners.

Feed-forward weight over the crossings
--------------------------------------

q1 scales with the DAC current, and both the DAC current and the ELD current
are copies of iref, so A follows Gff over the MIM capacitance at v1 and not
Gff over the ELD current. The ff_gm pair works in weak inversion with light
degeneration, so Gff follows 1/T (0.30 to 0.56 mS over the crossings,
doc/crossings.rst) while the capacitance does not. A Gff set by rppd alone
would not track either, because rppd and MIM both rise at wcs and fall at
bcs, so their product moves A by -17% to +23% at the passive corners (a
calculation from the kit's corner values, outside the project's runs).

A feed-forward stage of 0.66 mS was tried on the earlier comparator (65 uS
master pair): a 240/0.5 um pair at 48 uA a side, 770 ohm of degeneration, and
the surplus current taken out behind PMOS cascodes so that the summing nodes
keep their 20 uA. With it, ``loop_weights`` gave a_rel of 0.85, 0.92 and 0.92
at tt, slow_cold and fast_hot, and 0.66 to 1.20 at the six crossings, where
ff_cold_hi_wcs missed with 0.66 because its ELD trip point is large against
a small q1 (ff_gm schematic, extracted comparator of that time). It drew
56 uA more at tt. The faster master pair then brought a_rel to 0.76 to 0.89
at the locked corners by itself, and both together would put A near or above
1.3 at fast_hot (an estimate from the two sets of figures, not a run), so the
trial was not taken. The weight over the crossings with the present design
has not been run and stays listed in signoff/pending.

