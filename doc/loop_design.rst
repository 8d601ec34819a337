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

Uv is set by the comparator. The master's v2 pair has gm_m of about 58 uS and
its ELD current of 0.76 uA places the two trip points at ±11.6 mV with the
feed-forward stage on the summing nodes (``comparator`` bench, schematic,
tt), so Uv = 11.6 / 0.775 = 15 mV. The feed-forward transconductor then
needs Gff of about 0.53 mS and gives 0.43 mS (``ff_op``, schematic, tt), a weight about
20% low. The Gm-C integrator's C2 is sized for the rate above and gives
93 MHz (``gmc_ac``, schematic, tt). In the sampled calculation the v2 swing at +70% of
full scale is 8 to 19 mV. The transistor loop (schematic, trial transients at
tt) holds v2 near 40 mV at ±70%,
for a reason that is still open (doc/notes/modulator.rst).

Uv is a compromise. A larger Uv asks more Gff of the feed-forward stage for
the same gm_m. A smaller Uv lets the master latch's offset, referred to v2
through the preamplifier gain of about 0.75, take a larger share of the v2
range.
