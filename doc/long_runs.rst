Long runs
=========

These runs take too long for CI. ``make overload`` and ``make spectrum`` run
them at the three locked corners through ``benches/long.toml``, and their
figures, failures too, are recorded here with the run that made them.

Overload recovery
-----------------

The ``overload`` bench drives +110% of full scale for the first 512
data-valid cycles of a 1024-cycle burst, then steps the input to +50% in
10 ns. It prints the triangular-weighted mean during the overload, v2's peak
and the cycles from the step until every later 64-cycle triangular-weighted
mean of the bitstream stays within 5% of full scale of +50%. A window that
still holds bits from before the step counts, as in a decimation filter, so
a clean step of the ideal stream already takes about 56 cycles.

The runs were ``make overload`` (``signoff sim build/long/skashunt.toml
overload --corner tt,slow_cold,fast_hot -j 3``) on commit dbdc9b4, with the
comparator extracted (MEQ and MLP in its master), the other blocks schematic
and the sequencer replayed.

==========  =============  ========  ==========  ===============
corner      mean in        v2 peak   recovery    mean of the
            overload                             last 256 cycles
==========  =============  ========  ==========  ===============
tt          +1.000 FS      943 mV    194 cycles  +0.5027 FS
slow_cold   +1.000 FS      892 mV    210 cycles  +0.5074 FS
fast_hot    +1.000 FS      948 mV    190 cycles  +0.5058 FS
==========  =============  ========  ==========  ===============

The comparator before MEQ and MLP gave 195, 210 and 183 cycles (tt and
fast_hot on commit 1fccd3b, slow_cold on 1279a4a, where the run at 1fccd3b
had stopped with its time step too small).

During the overload the bitstream is all ones and v2 is driven to about
0.9 V differential, so the loop restarts from a clipped state after the
step and needs about 130 cycles more than a clean step.

An earlier run on commit 4c4f770 (the 65 uS comparator) took a plain 64-cycle
mean. It gave 152 and 176 cycles at tt and fast_hot and found no recovery at
slow_cold, because the plain mean of a second-order stream keeps about one
bit of quantisation error over 64 cycles, close to the 5% tolerance. The
measure now weights the window with a triangle (``measure.bitstream.
recovery_cycles``), and its counts are not comparable with those of the
plain mean.

Long tone
---------

The ``spectrum`` bench converts a -3 dBFS tone at bin 4 of a 4096-cycle
record (244 kHz, Hann window, 1 MHz band of 16 bins) and prints SNDR, HD2
and HD3. Transient runs hold no thermal noise, so the SNDR is that of
quantisation and distortion alone. The runs were ``make spectrum``
(``signoff sim build/long/skashunt.toml spectrum --corner
tt,slow_cold,fast_hot -j 3``) on commit dbdc9b4, with the comparator
extracted (MEQ and MLP in its master), the other blocks schematic, the
sequencer replayed and the time step capped at 50 ps. Each corner took
about 1 h 25 min, with up to five other simulations sharing the machine.

==========  =========  ==========  ==========
corner      SNDR       HD2         HD3
==========  =========  ==========  ==========
tt          67.08 dB   -72.88 dBc  -67.56 dBc
slow_cold   64.54 dB   -72.65 dBc  -65.33 dBc
fast_hot    66.16 dB   -70.98 dBc  -68.80 dBc
==========  =========  ==========  ==========

tt and fast_hot meet the 66 dB aim, fast_hot by 0.16 dB. slow_cold misses it
by 1.5 dB, and its third harmonic sets it. HD2 lies between -71 and -73 dBc
at every corner. Neither harmonic meets the -75 dBc that the SNDR budget
asks of each. The slow_cold miss is listed in signoff/pending.

The tone ran to its end at slow_cold with the 50 ps step cap, where every
earlier run stopped with its time step too small at iref.

Two suspects for the third harmonic were ruled out with scratch decks, not
kept, run through ``signoff sim`` at the three locked corners on commit
8549bf6 (schematic):

- The Gm-C integrator's cubic term. With its outputs shorted differentially
  and v1 swept over ±60 mV, the output current fits Gm (0.85 to 0.94 mS)
  with a relative cubic term of 75 to 132 /V^2. The loop model
  (doc/model.rst) with the term set to 75, 111 and 132 /V^2 gives HD3 below
  -84 dBc, and even 1e5 /V^2 gives only -80 dBc, because v1 carries little
  of the tone.
- The rppd input resistors. A 2/11.3 um resistor swept over ±50 mV has a
  cubic term of 9e-6 /V^2 and a quadratic one of 1.6e-6 /V, far too small.

Three shorter tones at slow_cold then swapped one block at a time for an
ideal one: 2048 data cycles at bin 2 (244 kHz), the same deck as
``spectrum`` otherwise, in scratch configurations on commit 8549bf6. Bin 2
lies inside the Hann window's DC lobe, so the harmonics were taken by a
least-squares fit of the tone and its second and third harmonic with Hann
weights.

================================================  ======  ==========
variant                                           HD3     tone
================================================  ======  ==========
as designed                                       -66.3   0.718 FS
DAC as an ideal 115 uA RZ source on dp, dn, clk   -66.9   0.708 FS
rppd input resistors as ideal 1628 ohm            -66.0   0.718 FS
ff_gm inputs behind ideal buffers of v1           -66.5   0.718 FS
ff_gm and Gm-C inputs behind ideal buffers of v1  -66.6   0.718 FS
================================================  ======  ==========

HD3 is in dBc. Neither the DAC nor the input resistors carry it, nor any
charge that the feed-forward stage or the Gm-C input pair kick back into v1.
The last two runs were on commit 067184c, with the same circuits.

The loop model (doc/model.rst) was then run with the slow_cold figures of
``loop_weights`` from the CI run of commit 067184c (Idac 115.4 uA, 2 (Cd +
Ccm/2) of 200.4 pF, feed-forward weight 3.09, Gm-C unity-gain 33.55 MHz,
trip points ±4.58 mV) and the Gm-C's DC gain of 607 (``gmc_ac``, commit
dbdc9b4), its other parameters at their design values and without noise or
jitter. It gives HD3 of -78.0 dBc and 76.8 dB, against -96.5 dBc and
82.3 dB with the design values. The loop's own dynamics with the weights of
slow_cold thus account for part of the harmonic, but 12 dB less than the
transistors show.

An earlier run on commit a862e28, the comparator before MEQ and MLP, gave
64.16 dB at tt (HD2 -69.16, HD3 -65.60 dBc) and 68.50 dB at fast_hot
(HD2 -70.42, HD3 -68.97 dBc), and stopped at slow_cold at 1.0777 us, and
again at 2.7057 and 2.0006 us with the bench's reference fixture changed
(doc/notes/modulator.rst). Between the two runs the comparator gained MEQ
and MLP with MES cut to 0.42 um, the bench's reference copy gained its
low-pass, and the step was capped at 50 ps. tt rose by 2.9 dB, with both
harmonics lower, and fast_hot fell by 2.3 dB. Which change moved which
figure was not run apart.
