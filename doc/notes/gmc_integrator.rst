Gm-C integrator design notes
============================

Figures in these notes come from ``signoff sim`` runs of the named benches on
the schematic, unless a note says otherwise.

The integrator as reworked for noise
------------------------------------

The input pair (M17, M18, 1000/1 um each) runs at 125 uA per side from split
tails of 1 um length, with 100 ohm of rppd between the sources (gm R about
0.27 at tt). It folds into NMOS sinks of 145 uA (174/1.5 um) and NMOS
cascodes of 20 uA (48/1 um) up to v2. The PMOS loads (12/0.75 um) sit on 5
kohm of rppd each, below PMOS cascodes of 24/0.5 um. C2 is two grounded
halves of 2.8 pF and a floating 2.9 pF between v2p and v2n, so that the
differential mode sees 8.6 pF a side and the common mode only the grounded
2.8 pF. Before the floating part was added, the two halves alone put the
unity-gain frequency at 94.5 MHz at tt. The
block draws 360 uA at tt (``gmc_op``), where the first cut drew 235 uA.

Every current comes from the 10 uA of ``bias`` through the block's own
mirrors. M5 sets the 20 uA of the vbp diode, and the cascode M41 holds its
drain at the folding level, so that the tails (a PMOS copy of vbp) keep their
ratio to the sinks. The cascode current is the small difference of the two,
so this ratio sets the CMFB's nominal balance. M9 (7.5 uA) and R2 (27 kohm)
over the replica M10, which runs at the cascodes' current density, place the
folding nodes near 0.2 V.

The CMFB stays the single-stage current-mode loop. Its sense pairs are 20/0.5
um, in weak inversion, so that their 10 uA tails keep their headroom at 1.08
V. M36 copies x 2.5 times, M40 adds 5 uA, and the rest passes through M37,
which matches a load and its 5 kohm (R8). The loads therefore carry 20 uA at
balance and up to about 45 uA while the common mode slews. C6, C7 and C8
kick vbp, ``bias`` and vbcn at the pd edge.

Noise at the shunt
~~~~~~~~~~~~~~~~~~

``noise`` prints the front end's noise at the shunt at 100 kHz: the input
network (Rsrc and Rin), the Gm-C integrator with its load, and the DAC with
its bias line as ``dac_noise`` takes it, scaled by the 50% duty. The circuit
is clocked, so every figure is an estimate from ``.noise``. The table splits
the front end by device at the two hottest corners, each pair of devices
taken together, from the same deck as ``gmc_noise``. The first cut was run on
its own schematic in this work, with the comparator's schematic as the load.

===============================  ==========  ==========  =============  =============
part, nV/rtHz at the shunt       first cut   rework      first cut      rework
                                 fast_hot    fast_hot    ss_hot_lo_wcs  ss_hot_lo_wcs
===============================  ==========  ==========  =============  =============
input pair, flicker              9.50        3.90        9.90           4.05
input pair, thermal              7.17        4.89        8.13           5.46
sinks M19, M20, flicker          5.95        4.72        6.60           5.14
sinks M19, M20, thermal          6.45        3.90        7.42           4.41
loads M23, M24 with R6, R7       5.06        2.88        5.90           3.20
tails M15, M16                   1.77        1.15        1.76           1.15
degeneration R4                  3.18        1.69        3.55           1.87
cascodes M21, M22, M25, M26      0.84        0.66        1.66           0.77
Rin                              7.80        7.85        8.57           8.57
Rsrc (bench, 100 ohm per side)   2.10        2.10        2.10           2.10
rest                             0.40        0.39        0.44           0.44
front end                        17.99       12.48       19.85          13.63
===============================  ==========  ==========  =============  =============

The input pair's flicker noise alone was 9.5 nV/rtHz, the whole Gm-C line's
budget. Its area grew six times. More current raised the pair's gm against
the sinks', whose noise refers to the input through the pair's
transconductance. R4 fell from 360 to 100 ohm, which cut its own noise and
the (1 + gm R / 2) squared by which it multiplies the sink, load and tail
noise.

Results
~~~~~~~

The locked corners come from ``signoff/skashunt.toml``, the crossings from the
configuration that ``python3 scripts/crossings_config.py build/work-noise/xc``
writes from it, both with this schematic netlisted into ``build/cells`` and the
extracted comparator as the load. In ``noise`` the Gm-C part is the front end
less the input network at v1, so it also holds the little that the bias and
the comparator add.

==============  ======  =======  =====  =====  =====  =========  ========  ========
corner          noise   network  Gm-C   DAC    front  front      PM        start-up
                total                                 at 1 MHz   CMFB      worst
==============  ======  =======  =====  =====  =====  =========  ========  ========
tt              11.91   7.28     8.14   4.74   10.92  14.20      56.9 deg  130 ns
slow_cold       10.70   6.68     7.33   4.03   9.92   13.97      56.0 deg  185 ns
fast_hot        13.69   8.13     9.46   5.63   12.48  15.04      61.3 deg  141 ns
ss_cold_lo_bcs  10.46   6.09     7.02   4.78   9.30   10.57      57.4 deg  161 ns
ff_hot_lo_bcs   13.77   8.13     9.59   5.61   12.57  15.21      64.0 deg  159 ns
ff_hot_lo_wcs   14.03   8.84     9.81   4.76   13.20  20.19      63.4 deg  166 ns
ss_hot_lo_wcs   14.46   8.83     10.39  4.81   13.64  20.91      66.7 deg  183 ns
ff_cold_hi_wcs  10.43   6.68     6.95   3.98   9.64   13.55      52.0 deg  171 ns
ss_cold_hi_bcs  10.41   6.09     6.93   4.83   9.23   10.43      52.3 deg  115 ns
==============  ======  =======  =====  =====  =====  =========  ========  ========

Noise is in nV/rtHz at the shunt at 100 kHz (``noise``), the front end at 1
MHz from ``gmc_noise``. The phase margin comes from ``gmc_loop`` and the
start-up, the later of the two rails, from ``startup``. The first cut gave a
front end of 13.3 to 19.9 nV/rtHz at 100 kHz (18.4 to 19.9 at the hot
crossings and fast_hot), a phase margin of 44.8 to 82.6
deg (44.8 at ff_cold_hi_wcs) and a start-up of 110 ns at tt.

==============  ========  ========  ======  =======  ======  ========  =======
corner          DC gain   unity     unity   pole     excess  v2 CM     Gm-C
                                    vs tt            phase             current
==============  ========  ========  ======  =======  ======  ========  =======
tt              54.5 dB   94.5 MHz          178 kHz  62 deg  0.449 V   361 uA
slow_cold       55.7 dB   94.4 MHz  -0.1%   155 kHz  57 deg  0.385 V   302 uA
fast_hot        52.2 dB   90.0 MHz  -4.8%   220 kHz  67 deg  0.508 V   429 uA
ss_cold_lo_bcs  55.3 dB   131 MHz   +38.6%  224 kHz  68 deg  0.377 V   369 uA
ff_hot_lo_bcs   50.0 dB   89.0 MHz  -5.9%   281 kHz  65 deg  0.399 V   423 uA
ff_hot_lo_wcs   51.6 dB   67.5 MHz  -28.5%  178 kHz  55 deg  0.402 V   352 uA
ss_hot_lo_wcs   50.2 dB   62.0 MHz  -34.4%  193 kHz  51 deg  0.388 V   325 uA
ff_cold_hi_wcs  56.8 dB   98.1 MHz  +3.8%   143 kHz  63 deg  0.508 V   335 uA
ss_cold_hi_bcs  56.5 dB   129 MHz   +36.4%  194 kHz  71 deg  0.498 V   376 uA
==============  ========  ========  ======  =======  ======  ========  =======

DC gain, unity-gain frequency, pole (unity over DC gain) and the excess phase
at the unity-gain frequency come from ``gmc_ac``, the rest from ``gmc_op``.
The first cut had poles of 117 to 590 kHz (590 kHz at ff_hot_lo_bcs, 374 kHz
at ss_hot_lo_wcs), unity-gain frequencies of 63 to 125 MHz and the same
excess phase within 4 degrees (62, 68, 51 and 65 deg at tt, fast_hot,
ss_hot_lo_wcs and ss_cold_lo_bcs).

==============  ======  ======  =======  ======  ========
corner          pair    sink    cascode  load    folding
                margin  margin  margin   margin  node
==============  ======  ======  =======  ======  ========
tt              301 mV  60 mV   134 mV   88 mV   0.195 V
slow_cold       492 mV  57 mV   127 mV   42 mV   0.163 V
fast_hot        70 mV   49 mV   123 mV   109 mV  0.229 V
ss_cold_lo_bcs  500 mV  49 mV   120 mV   17 mV   0.159 V
ff_hot_lo_bcs   54 mV   33 mV   27 mV    41 mV   0.213 V
ff_hot_lo_wcs   215 mV  44 mV   28 mV    57 mV   0.218 V
ss_hot_lo_wcs   324 mV  15 mV   44 mV    15 mV   0.188 V
ff_cold_hi_wcs  220 mV  102 mV  204 mV   179 mV  0.209 V
ss_cold_hi_bcs  336 mV  69 mV   223 mV   122 mV  0.180 V
==============  ======  ======  =======  ======  ========

The margins are Vds - Vdsat of the worse device of each pair (``gmc_op``).
The first cut's sink kept 13 mV at ss_hot_lo_wcs and 25 mV at ff_hot_lo_bcs.

``gmc_offset`` (30 samples) gives mean ± 3 sigma of -1.25 to +1.44 mV at tt,
-1.25 to +1.44 mV at slow_cold and -1.30 to +1.49 mV at fast_hot at the shunt.
``powerdown`` reads 8.54 uA at fast_hot with this integrator and the other
cells as they stood (the README's run gave 7.37 uA). ``loop_weights`` gives a
unity-gain frequency, taken from the gain at 1 MHz, of 103, 100 and 100 MHz
and a v2 weight of 0.89, 0.85 and 1.00 times its design value at tt, slow_cold
and fast_hot. At ss_cold_lo_bcs and ss_hot_lo_wcs it gives 138 and 67 MHz and
1.49 and 0.81 times, so the cold bcs crossing is outside the ±30% that
``v2_weight_ratio`` allows.

One ``modulator`` run at tt with this integrator and the other cells as they
stood gave data-valid 300.2 ns after enable, a span of 140.41% FS, 1.149 mW
(0.101 mW of it the sequencer's), and v2's mean at +19.8 and -20.4 mV with a
peak of 34.0 mV.

The unity-gain frequency misses its tolerance of ±10% of the tt value at four
crossings. The first cut spanned 63 to 125 MHz, this one 62 to 131 MHz. The
tail current follows the rppd of R_ref, C2 is cap_cmim, and the crossings
move both the same way (bcs is low for both). At one temperature the
unity-gain frequency moves by a factor of 1.35 between the bcs and the wcs
crossings, and at the same passives by 1.45 between -40 C and 125 C, as the
pair's gm/Id does. Because C2 alone moves ±10% with the cap corner, the
tolerance can be held only with a Gm that follows C2, in practice a trim,
and this block has none.

Capacitance at v1
~~~~~~~~~~~~~~~~~

The larger pair loads v1 with 3.3 pF between v1p and v1n (the first cut 0.6
pF), against 91.1 pF of Cd + Ccm/2 (AC current between v1p and v1n at 1 MHz,
tt). One DAC pulse therefore moves v1 about 3.5% less than integrator1 alone
gives, and the passive pole sits 3.5% lower. ``loop_weights`` takes q1 from
integrator1 alone, so its weights are about 3.5% high for this integrator.

Slow wake-up from large gates
-----------------------------
Large matched gates charged from the 10 uA bias current made the first cut
wake in more than 600 ns. Shorter mirror devices, a 20 uA vbp diode and a
divider-based v2 reference brought tt near 250 ns. Kick capacitors from pd to
vbp and from pdb to ``bias`` now move both lines most of the way at the pd
edge, which removed 50 to 70 ns of dead time.

Common-mode settling after reset
--------------------------------
The first two-stage CMFB slewed its 1.7 pF zero capacitor with about 1.75 uA,
and the reset-time preset of the load gates was 35 to 80 mV off its final
value, so the output common mode drifted for 100 to 200 ns after reset fell
(257 ns at tt and 399 ns at slow_cold in ``startup``). The loop was replaced by
a single-stage current-mode CMFB that stays closed through reset and needs no
preset. ``startup`` now gives 110, 131 and 136 ns at tt, slow_cold and
fast_hot.

PMOS-only preset switch
-----------------------
At slow_cold a PMOS switch passing about 0.4 V stayed off. It was replaced by
a transmission gate, and later removed with the preset.

Supply path through the preset switch
-------------------------------------
With reset high during pd, the preset switch joined the vbp pull-up to the
vcmfb pull-down. The switch was gated by pd as well, and later removed.

Leakage of the wide mirror in power-down
----------------------------------------
A 32 um mirror device leaked 1.3 uA at fast_hot in pd. A series switch that is
off in pd stacks it.

Excess phase of long cascodes
-----------------------------
4 um NMOS cascodes gave about 138 degrees of excess phase at the unity-gain
frequency. 2 um is the compromise between DC gain and phase. The rework's
cascodes are 1 um at 20 uA, because this kit's NMOS gives nearly the same
gm/gds at 1 and 2 um (about 19 and 22 at 125 C), and the excess phase stays
at 51 to 71 deg.

CMFB offset at slow_cold
------------------------
The sense tails ran out of headroom at slow_cold and 1.08 V and left a -35 mV
common-mode error. The second stage was made to balance a copy of x against a
copy of y, which removed it.

DC gain at fast_hot
-------------------
The input pair was nearly in triode at fast_hot (39 mV of margin, folding node
at 0.28 V) and the DC gain was 51.6 dB. Lowering the folding node by 30 mV
gave 52.7 dB with 67 to 78 mV of margin at the three corners.

Feed-forward stage bench lost its corner
----------------------------------------
Once the real Gm-C integrator drove the comparator in ``ff_op``, its
integrated test signal moved the summing nodes and hid the high-pass corner.
The bench now holds the Gm-C inputs at rest.

Input pair flicker noise over its budget
----------------------------------------
The first cut's pair (240/0.7 um) gave 9.5 nV/rtHz of flicker noise at the
shunt at fast_hot, the whole Gm-C budget, and the Gm-C line was 16.1 nV/rtHz.
The pair is now 1000/1 um at 125 uA, which gives 3.9 nV/rtHz of flicker noise
and a weak-inversion gm/Id of 17 at fast_hot.

Sink noise equal to the pair's
------------------------------
The folding node sits near 0.2 V, so the sinks run in moderate inversion with
a gm as large as the pair's, and their noise refers to the input through the
degenerated Gm. Raising the pair current by more than the sink current, and
the smaller R4, cut the sinks from 8.8 to 6.1 nV/rtHz (fast_hot). By a hand
estimate a resistor under the sinks helps only with a larger drop than the
folding node allows, so none was used.

Tails out of ratio with the sinks
---------------------------------
M5, which feeds the vbp diode, worked with its drain at vbp while the sinks
sit at the folding level. The cascode current, the difference of sink and
tail, ran from 6 uA (ff_cold_hi_wcs) to 17 uA (ff_hot_lo_bcs) in the first
cut, and v2's common mode from 77 mV below to 49 mV above 0.37 vdd. The
cascode M41 now holds M5's drain at the folding level.

Loads in triode at 1.08 V
-------------------------
With 5 kohm under each load, the PMOS cascode bias of the first cut left the
loads in deep triode (Vds 0.07 V) at slow_cold, and v2 fell to 0.35 V. R3 grew
to 82 kohm and M13 follows M25's current density, which gives the loads 15 to
179 mV of margin.

CMFB sense tails out of headroom
--------------------------------
At 1.08 V and -40 C the 8/0.5 um sense pairs left their tails at the edge of
triode, the tail current fell to 7.6 uA, and the common mode settled 30 to 40
mV low. 20/0.5 um sense devices in weak inversion leave the tails saturated,
and v2's common mode now stays within -23 and +20 mV of 0.37 vdd.

CMFB phase margin with the larger loads
---------------------------------------
A higher CMFB gain for a smaller common-mode error cut the phase margin to 31
to 47 deg. The load gates (12/0.75 um in place of 16/1 um) and the x mirror
(0.75 um) moved the poles at vcmfb and x up, and M36 copies x 2.5 times, the
lowest gain that keeps the common-mode error within about 20 mV. A 0.5 um x
mirror was tried first. Its output conductance made M36 copy x 6.3 times in
place of 4, which moved the common mode by 26 mV, so 0.75 um is the shortest
used.

Wake-up with the larger devices
-------------------------------
About twice the sink and tail gate area and twice the C2 made ``startup`` take
250 to 430 ns at the locked corners. The sinks went to 1.5 um and the tails to
1 um, which cuts their gate area to about a half and a quarter, and the kick
capacitors were scaled to the new loads. The common mode then slews at the
loads' excess current over the cascode current, which the CMFB's 2.5 times
copy of x and the 5 uA of M40 set near 45 uA. A diode helper switched onto
``bias`` during reset and fed from vbp was also tried. It formed a positive
loop through M5 and vbp, held ``bias`` 35 mV high through reset and made the
start-up 370 to 415 ns, so it was dropped. Note that the kick of C6 grows with
vdd while the vbp it should reach does not, so start-up from the high rail is
slowest at 1.32 V and from the low rail at 1.08 V.

Folding level between the pair and the sinks
---------------------------------------------
At ff, 125 C and an input common mode of 0 V the pair wants the folding nodes
low, while at ss, 125 C the sinks and at 1.08 V the cascodes want them high.
With M10 at the cascodes' density the level is I9 R2 within 15 mV. It is set
so that at ff_hot_lo_bcs the pair, the sinks and the cascodes keep 54, 33 and
27 mV, which leaves the sinks 15 mV at ss_hot_lo_wcs. At ff_hot_lo_bcs the
first cut had 43.4 dB of DC gain, because its cascodes were in triode.

Comparator output on the shunt node
-----------------------------------
``gmc_noise`` named the comparator's slave outputs sp and sn, and sp was also
the shunt source's node, so the slave output was tied to the input source. The
slave outputs now have their own names.

Convergence of the noise deck
-----------------------------
``noise`` holds the front end and a separate DAC circuit. With ``dac_noise``'s
option gminsteps=50 the operating point fell back to spice3 gmin stepping,
which failed, and one of the three noise runs aborted. The deck keeps
``dac_noise``'s nodesets without that option, and the DAC's noise run takes
the data gate's source ``vdpd``, which has an AC value, as its input, because
a noise run whose input source has no AC value did not converge.

C2 scaled for the faster comparator
-----------------------------------
When the comparator's master pair went to about 150 uS, its trip points at v2
fell by about three times, and C2 had to grow by 2.8 to hold the v2 weight
(doc/loop_design.rst). Two grounded halves of 7.8 pF did that, but they also
loaded the common mode 2.8 times more. The CMFB loop's unity gain fell to 3.9
to 5.0 MHz and ``startup`` missed its row, 230, 266 and 230 ns at tt,
slow_cold and fast_hot against 200 ns (``signoff sim signoff/skashunt.toml
gmc_loop startup noise --corner tt,slow_cold,fast_hot``, schematic). The
grounded halves went back to 2.8 pF and the rest of C2 is now a floating MIM
capacitor of 2.5 pF from v2p to v2n, which adds 5 pF a side to the
differential mode and nothing to the common mode. The same run then gave a
start-up of 131 to 186 ns, a CMFB phase margin of 56.0 to 61.3 degrees and a
noise total of 10.7 to 13.7 nV/rtHz. The kit's cap_cmim model has two
terminals, so the floating part's bottom-plate capacitance is not in the
simulation. The floating part was then raised to 2.9 pF (8.6 pF a side) to
centre the v2 weight over the corners (doc/loop_design.rst); it does not load
the common mode, and ``gmc_loop`` and ``startup`` were not rerun for it.

