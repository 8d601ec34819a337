Comparator: the previous decision against the ELD at 125 C and 1.08 V
=====================================================================

Figures in this note come from ``signoff sim`` and ``signoff run`` on the
comparator extracted from its layout, with the other blocks schematic. Each
table names its runs.

The ELD pair steers about 0.7 uA from one summing node to the other while
CLK is low, following the slave's last decision, so the next decision is
taken against a threshold of about ±4.5 mV at v2. Anything that is still
left of the previous decision on the master at the next CLK rise acts the
other way and favours a repeat. Two devices clear it:

- MEQ (2/0.13 um) shorts sump to sumn while CLK is high. The latch then
  pulls both summing nodes alike, and the differential on them starts from
  zero when tracking begins.
- MLP (PMOS 1/0.13 um) pulls lt to vdd while CLK is low. The latch pair is
  then off, and the device whose gate sits on the high output lifts the low
  output until the two are within a threshold voltage. Without it lt floats
  near 0.2 V at the end of the latch phase and is charged through the latch
  pair, mostly from the low output, which held that output back.

MES was cut from 0.5 to 0.42 um, which scales its 0.82 uA at tt to about
0.7 uA. With the previous decision cleared, the full current had put the
trip points at ±5.8 mV in ``loop_weights`` at tt, and A fell to 0.61 to
0.67 of design at the locked corners and B to 0.63 at slow_cold (a run of
the same layout before the cut).

Cause
-----
The ELD pair was not short of headroom. At the end of CLK low (8.95 ns in
the ``comparator`` bench, previous decision +1, v2 at zero) the on device
of the pair works as a switch and its tail is saturated at every corner.
The table is from a scratch deck of the bench on commit 5092c3f (the design
of 003e721), with the ELD tail's gate also tied to vss in a second run to
split the ELD from what is left of the previous decision.

====================================  ========  =============  =============
quantity                              tt        ff_hot_lo_wcs  ss_hot_lo_wcs
====================================  ========  =============  =============
ELD current (ME1)                     0.91 uA   0.95 uA        0.76 uA
MES vds - vdsat                       +136 mV   +97 mV         +69 mV
ME1 vds (on, triode by design)        3.8 mV    7.4 mV         5.8 mV
ME2 vgs (off)                         +3 mV     -56 mV         -33 mV
sinks vds - vdsat, CLK low            +108 mV   +67 mV         +34 mV
cascodes vds - vdsat, CLK low         +628 mV   +458 mV        +518 mV
latch pair, CLK low, each finger      60 nA     83 to 110 nA   61 to 87 nA
sumn while latched (6.9 ns)           0.253 V   0.246 V        0.235 V
mn while latched (6.9 ns)             0.280 V   0.239 V        0.254 V
cascode MCN vds - vdsat, latched      -105 mV   -169 mV        -143 mV
sink MSN vds - vdsat, latched         +53 mV    -6 mV          -15 mV
sump - sumn, latched                  +16 mV    +36 mV         +27 mV
mp - mn at 8.95 ns                    -2.1 mV   +14.1 mV       +16.5 mV
mp - mn at 8.95 ns, ELD tail off      +6.5 mV   +22.7 mV       not run
sump - sumn at 8.95 ns, ELD tail off  +0.5 mV   +4.3 mV        not run
====================================  ========  =============  =============

The ELD moves mp - mn by about -8.6 mV at both tt and ff_hot_lo_wcs, so it
works as designed. What differs is the rest of the previous decision:
+6.5 mV at tt but +22.7 mV at ff_hot_lo_wcs.

The mechanism is the latched low output. At 1.08 V it falls to 0.24 to
0.25 V, at or just below its summing node, because the summing nodes were
raised to give the long sinks headroom. The cascode on that side is then in
deep triode and stops feeding its summing node, and at ff_hot_lo_wcs it even
conducts backwards, with mn 7 mV below sumn and a cascode threshold of only
0.2 V at 125 C. The sink there pulls the node down until it leaves
saturation itself, so the summing nodes come out of the latch phase 27 to
36 mV apart, against 16 mV at tt. While the low output recovers at the
start of CLK low its cascode stays in triode for a while, and the gap grows
again. The summing nodes settle through the cascodes' gm at 8 to 10 uA a
side, with a time constant of 0.55 to 0.6 ns at 125 C and 1.08 V against
0.3 ns at tt, so part of the previous decision is still there at the next
edge. A second share came from lt, which the latch pair charged from the low
output during CLK low.

Fix
---
MEQ removes the latch phase's share, and MLP removes lt's and speeds the
low output's first 0.3 V. Scratch runs of the bench on the extracted
comparator of 5092c3f, with the devices added to its netlist, showed each
part. MEQ alone left tt at +4.08 / -4.48 mV and brought ff_hot_lo_wcs to
+0.89 / -1.11 mV, and MEQ with a 0.5 um PMOS on lt brought ff_hot_lo_wcs to
+4.45 / -4.02 mV.

Other changes were tried in the same scratch decks and dropped:

- Master loads of 10 kohm in place of 13 kohm kept the trip points apart
  (+1.55 / -1.75 mV at ss_hot_lo_wcs), but the latched swing fell to
  0.68 V and the output never reached 0.6 V there.
- An NMOS precharge of lt from clkb was too weak (+0.14 / -0.24 mV at
  ss_hot_lo_wcs).
- A larger latch pair (1.5 times) crossed the trip points again at
  ss_hot_lo_wcs, and a PMOS on lt of 2 um or more, or a smaller latch,
  kept the 1 mV case from reaching 0.6 V within the bench at
  ss_hot_lo_wcs.
- Sinks 20% wider, for more cascode current, took the trip points to about
  ±7 mV at tt and the regeneration out of the bench at ss_hot_lo_wcs.

Layout
------
MEQ stands on the axis in the gap between the sinks, with its gate tapped on
both sides so that clk couples 0.127 fF into each summing node. Its gate
runs down the axis to the clk track, which now reaches as far on both sides
of the axis as et, lt, lx and clkb do. The sbias tap of the sinks moved to
x = -0.9 um to make room. MLP has its own n-well right of MLT, with its
source and well tap on the vdd riser.

Results
-------
The locked corners come from ``signoff run signoff/comparator.toml``
(SIGNOFF PASS, trip points and regeneration) and ``signoff sim
signoff/skashunt.toml loop_weights --corner tt,slow_cold,fast_hot``, the
crossings from ``signoff sim build/crossings/skashunt.toml comparator`` and
``... loop_weights`` with the six crossing corners, all on commit aa23a9d
with the extracted comparator. The regeneration limit is 1.5 ns, and a_rel
and b_rel must lie within 0.7 to 1.3 at the locked corners.

================  ==============  ============  ======  ======
corner            trip points     regeneration  a_rel   b_rel
                  (mV)            (ns)
================  ==============  ============  ======  ======
tt                +4.40 / -3.99   0.80          0.76    0.89
slow_cold         +4.18 / -3.68   0.95          0.73    0.76
fast_hot          +4.24 / -4.48   0.88          0.79    1.01
ss_cold_lo_bcs    +4.72 / -4.17   0.88          0.90    1.33
ff_hot_lo_bcs     +3.85 / -3.30   1.10          0.92    1.18
ff_hot_lo_wcs     +3.61 / -3.04   1.18          0.72    0.68
ss_hot_lo_wcs     -0.34 / +1.19   1.35          26.48   22.82
ff_cold_hi_wcs    +6.41 / -6.39   0.65          0.50    0.54
ss_cold_hi_bcs    +4.17 / -3.87   0.66          1.06    1.53
================  ==============  ============  ======  ======

At ss_hot_lo_wcs the weights mean nothing, because the trip points there
are crossed in the ``comparator`` bench and 0.2 mV apart in
``loop_weights``. Elsewhere B is outside ±30% at ff_hot_lo_wcs,
ss_cold_lo_bcs and ss_cold_hi_bcs, and both are outside at ff_cold_hi_wcs.

Before the change the same benches gave +4.0 / -4.4, +3.5 / -3.7 and
+3.3 / -3.9 mV at the locked corners, with regeneration of 0.72, 0.84 and
0.80 ns, and the trip points crossed at ff_hot_lo_wcs (-2.18 / +1.87 mV)
and ss_hot_lo_wcs (-3.19 / +2.97 mV) (doc/crossings.rst, commit 003e721).

The regeneration rises by 0.07 to 0.11 ns at the locked corners, because the
latch starts from lt at vdd, and the offset of the pair of trip points moved
by about +0.4 mV. ss_hot_lo_wcs is still crossed, by 0.77 mV against
3.1 mV before. In scratch runs of that crossing with MES at 0.5 um, the
trip points lay 0.3 mV apart, and 3.2 mV apart with 25% more ELD current,
so what is left of the previous decision there is about 5.6 mV at v2. Its
source is not found yet. The slave's kick into mp and mn when it leaves its
latched state at CLK rise favours the previous decision
(comparator_slave_kickback.rst), and it lands while the slow latch at ss and
125 C has barely started, so it is the next suspect. That has not been
checked.

The ``comparator`` bench printed a regeneration of 0 ns when the master
output never reached 0.6 V within its window, because the failed measurement
left the time at its start value, and the row then passed. Several scratch
variants above hit this. The bench now reports such a case and prints a
regeneration of 1000 ns, which fails the row (commit 1279a4a).

What is left at ss_hot_lo_wcs
-----------------------------
The figures in this section come from scratch copies of the ``comparator``
bench (the same bisection, 12 steps over ±20 mV, so 0.01 mV resolution) on
the Magic-extracted comparator that ``signoff sim
build/crossings/skashunt.toml comparator --corner ss_hot_lo_wcs`` wrote on
commit dbdc9b4, with the other blocks schematic. Each row changes the
netlist as named. With the ELD tail off, half the distance between the trip
points is the previous decision that is left, referred to v2.

============================================  ================  ================
netlist change                                ss_hot_lo_wcs     tt
                                              (mV)              (mV)
============================================  ================  ================
none                                          -0.35 / +1.20     not run
ELD tail off (MES gate to vss)                -5.08 / +5.93     -0.19 / +0.60
slave inputs fed by ideal buffers of mp, mn   +2.24 / -1.47     not run
both                                          -2.48 / +3.26     +1.50 / -1.16
ELD gates at fixed levels, ELD tail off       -8.90 / +9.78     not run
MEQ held 0.3 ns past CLK fall, ELD tail off   -0.53 / +1.25     +2.29 / -1.94
============================================  ================  ================

At ss_hot_lo_wcs 5.5 mV of the previous decision is left, against 0.4 mV at
tt. It has two parts:

- The slave's kick when it leaves its latched state at CLK rise, through its
  input devices into mp and mn. It is worth 2.6 mV at ss_hot_lo_wcs and
  1.7 mV at tt, and it favours a repeat at both.
- The summing nodes after the latch phase, 2.9 mV at ss_hot_lo_wcs. At tt
  the same part is -1.3 mV, so it favours a change there.

The second part is the one that differs between the corners. With v2 at zero,
a previous decision of +1 and the ELD tail off, sump - sumn is 2.4 mV while
MEQ is on. When MEQ opens at CLK fall, the low output is still near 0.25 V,
its cascode stays in triode, and the sink pulls that summing node down, so
sump - sumn grows to 19 mV about 0.4 ns later. It then decays with a time
constant of about 0.65 ns and is still 3.2 mV at 8.95 ns, where mp - mn is
11.8 mV. The ELD moves mp - mn by -5.4 mV at the same time. Fixed levels on
the ELD gates make it worse. During CLK high the slave's outputs are both
high (1.08 and 0.94 V), so both ELD devices are on and join the summing nodes
through et, which the fixed levels take away.

Holding MEQ past CLK fall
-------------------------
Holding MEQ on until the low output has recovered removes the summing-node
part at ss_hot_lo_wcs, but at tt and slow_cold it leaves a term of 2 to 4 mV
that favours a change. Its source was not found. These variants were tried
and dropped. The rows with a 0.3 um pull-down use the extracted netlist of a
drawn variant (DRC clean, LVS matched), with the pull-down's or MES's length
then edited in the netlist. The others add the devices to the extracted
netlist without layout. n.r. is not run.

======================================================  ==============  ==============  ==============
MEQ gate                                                tt (mV)         slow_cold (mV)  ss_hot_lo_wcs
                                                                                        (mV)
======================================================  ==============  ==============  ==============
inverter of clkb, pull-down 0.15/0.3 um                 +5.23 / -4.88   n.r.            +1.12 / -0.40
inverter of clkb, pull-down 0.15/1.5 um                 +6.69 / -6.41   +6.65 / -6.29   +4.58 / -4.00
the same, MES 0.21/2 um                                 n.r.            n.r.            +2.29 / -1.71
inverter, pull-down 0.3/1.5 um, MES 0.3/2.9 um          +5.77 / -5.54   n.r.            +3.82 / -3.33
inverter, pull-down 0.3/1.0 um, MES 0.3/2.9 um          +5.10 / -4.86   n.r.            +2.22 / -1.69
inverter, pull-down 0.3/1.2 um, MES 0.3/4.4 um          +4.72 / -4.49   +5.72 / -5.42   n.r.
pull-down from a 5 uA mirror of bias, MES 0.3/4.4 um    +5.52 / -5.26   +6.59 / -6.29   n.r.
NAND of clkb, mp and mn                                 +6.70 / -6.49   n.r.            +4.48 / -4.06
the same, MES 0.3/2.9 um                                +4.83 / -4.62   +6.05 / -5.64   n.r.
pull-down 0.15/1.5 um, mp and mn joined in the hold     +7.39 / -7.11   +7.29 / -6.64   n.r.
======================================================  ==============  ==============  ==============

The inverter with the 0.15/1.5 um pull-down holds MEQ 280 ps at tt and
489 ps at ss_hot_lo_wcs. In the variants with the ELD current cut, tt lies
at ±4.6 to ±5.7 mV, ss_hot_lo_wcs at ±2.0 to ±3.6 mV and slow_cold at ±5.6
to ±6.4 mV, against ±3.9 mV now. Because A scales with the inverse of the
trip points, a_rel at slow_cold would fall from 0.73 to about 0.5, below the
locked 0.7, so none of these was kept. The NAND releases MEQ on the outputs'
own recovery and still moves slow_cold by a similar amount, which points to
the hold itself rather than its timing. Joining mp and mn during the hold as
well makes the opposite term larger, so the outputs being apart when MEQ
opens does not explain it. In that row mp and mn are joined through three
0.5/0.13 um NMOS in series, gated by eq, clkb and eq.

By the first table, cutting the slave's kick alone does not help. It would
raise the trip points by 1.7 mV at tt and by 2.6 mV at ss_hot_lo_wcs, so once
the ELD current is cut back to hold tt, ss_hot_lo_wcs would gain less than
0.9 mV. This estimate was not run.

The design is unchanged, so the Results table above still holds, with
ss_hot_lo_wcs crossed. Its fast_hot row read +4.68 mV and 0.87 ns before. A
``signoff run signoff/comparator.toml`` of this design gives +4.24 / -4.48 mV
and 0.88 ns there, as the README does, and the row now shows that.

The next candidate is to keep the cascode of the latched low output
conducting during the latch phase, so that no summing node is starved when
MEQ opens. It has not been tried.
