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
and the cycles from the step until every later 64-cycle mean of the
bitstream stays within 5% of full scale of +50%.

The runs were ``signoff sim build/long/skashunt.toml overload --corner tt``
and ``--corner slow_cold,fast_hot``, the commands that ``make overload``
gives, on the circuit of commit 4c4f770 (the 65 uS comparator, extracted,
with the other blocks schematic), before the faster comparator and the split
C2.

==========  =============  ========  ==========  ===============
corner      mean in        v2 peak   recovery    mean of the
            overload                             last 256 cycles
==========  =============  ========  ==========  ===============
tt          +1.000 FS      939 mV    152 cycles  +0.501 FS
slow_cold   +1.000 FS      887 mV    none found  +0.504 FS
fast_hot    +1.000 FS      945 mV    176 cycles  +0.504 FS
==========  =============  ========  ==========  ===============

The recovery count includes the 64 cycles of the first full window after the
step. During the overload the bitstream is all ones and v2 is driven to about
0.9 V differential, so the loop restarts from a clipped state after the step.

At slow_cold the measure found no recovery, because the plain 64-cycle mean
of the settled stream still leaves ±5% of full scale near the end of the
record, although the mean of the last 256 cycles is +0.504 FS and 64-cycle
means taken every 32 cycles lie within 0.032 FS of +0.5 from 128 cycles after
the step onward (a read of the bench's own ``overload.dat``). A plain mean over
64 cycles carries about one bit of quantisation error, which is close to the
tolerance, so the measure needs a weighted window before it can state the
recovery at every corner. This is listed in signoff/pending.

Long tone
---------

The ``spectrum`` bench converts a -3 dBFS tone at bin 4 of a 4096-cycle
record (Hann window, 1 MHz band) and prints SNDR, HD2 and HD3. A run at tt
on the circuit of commit 4c4f770 (``signoff sim build/long/skashunt.toml
spectrum --corner tt``) was stopped after 139 CPU-minutes, because it would have passed its
240-minute time-out with CI sharing the machine. Scaled from the overload
run (68 CPU-minutes for about 1100 cycles at tt), the tone's 4200 cycles take
about 4.5 CPU-hours a corner, so the time-out is now 600 minutes. No SNDR
figure exists yet for the present design, and the row stays listed in
signoff/pending.
