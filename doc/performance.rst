Simulation cost
===============

The cost of a transient of the whole modulator (schematic) was measured at tt
on this project's 8-core machine, one thread per ngspice run.

===============================================  ================  ==============
run                                              time points/cycle  seconds/cycle
===============================================  ================  ==============
reltol 1e-4, tstep 50 ps, sequencer from sources  160               2.1
reltol 1e-3, tstep 200 ps, sequencer from sources 75                0.85
reltol 1e-3, sequencer in d_cosim                 130               1.9
reltol 1e-3, sequencer as transistors             75                6.2
===============================================  ================  ==============

The first two rows are 50-cycle trials with the sequencer replaced by bench
sources, run while other simulations shared the machine. The last two are
25-cycle trials cut from the modulator bench's own deck. With d_cosim each
clock event restarts the analog time step just after the edge, which doubles
the cost. The long transients (``modulator``, ``sine``, ``powerdown``) run at
reltol 1e-3. The block benches keep reltol 1e-4.

Wall time of each bench
=======================

A whole run of ``.ci/run`` in a fresh clone with an empty HOME, on this
8-core machine, took 1557 s, of which the spec check took 1551 s with every
bench sharing the machine. CI prints the wall time of each bench
(``scripts/bench_times.py``) and its own total at the end of its log. In that
run:

============  ===========================  ==========
bench         corners                      wall time
============  ===========================  ==========
modulator     tt, slow_cold, fast_hot      26 min each, in parallel
sine          tt                           24 min
powerdown     fast_hot                     8 min
comparator    tt, slow_cold, fast_hot      4.5 min each
dac_offset    30 samples at each corner    11 to 13 CPU-min a corner
gmc_offset    30 samples at each corner    1 to 1.2 CPU-min a corner
startup       tt, slow_cold, fast_hot      1.3 min each
gmc_loop      tt, slow_cold, fast_hot      3 s each
============  ===========================  ==========

The whole of CI meets its 30-minute aim. The sine run misses its 15-minute
aim, which is listed in signoff/pending.

Benches added since
===================

The modulator bench now makes three runs a corner side by side (340, 340 and
460 clock cycles) with the sequencer's power run beside them,
``modulator_offset`` two more at slow_cold, and ``cmp_offset`` 30 mismatch
samples of a 200-cycle comparator ramp. A trial of the modulator deck with
the sequencer's clock from a digital source in place of its analog-to-digital
bridge kept the same 124 time points a cycle, and saving only the vectors the
figures need did not change the run time, so the cost per cycle is set by the
analog circuit itself.

The project's CI ran commit 4c4f770 in 5252 s and failed. Its longest
benches, wall time each with every bench sharing the machine:

=================  ===========  ==========================
bench              corners      wall time
=================  ===========  ==========================
modulator          each corner  48 to 50 min, in parallel
sine               tt           58 min
cmp_offset         30 samples   68 CPU-min
dac_offset         30 samples   25 to 38 CPU-min a corner
powerdown          fast_hot     18 min
powerdown_clocked  each corner  6 to 18 min
comparator         each corner  15 to 17 min
loop_weights       each corner  8 to 9 min
=================  ===========  ==========================

The modulator bench failed at slow_cold because its sequencer power run
passed a 25-minute time-out. That run takes 5 minutes at tt and 15 at
slow_cold on an idle machine (``signoff sim signoff/skashunt.toml
sequencer_power``). It now has the bursts' 70 minutes, which adds no wall
time because it runs beside them, and ``modulator_offset`` no longer makes
it. A whole ``.ci/run`` in a fresh clone of commit b95f0a3 with an empty HOME, on
this 8-core machine, passed in 4820 s. Two long runs shared the machine
during its first 15 minutes.
Its longest benches, wall time each:

=================  ===========  ==========================
bench              corners      wall time
=================  ===========  ==========================
modulator          each corner  46 to 47 min, in parallel
sine               tt           54 min
cmp_offset         30 samples   58 CPU-min
dac_offset         30 samples   27 to 39 CPU-min a corner
modulator_offset   slow_cold    20 min
powerdown          fast_hot     16 min
comparator         each corner  15 min
=================  ===========  ==========================

The whole of CI misses its 30-minute aim, which is listed in
signoff/pending.

Sequencer replay
================

The sequencer's inputs (clk, rst_n, enable, burst_len) are all bench
sources, so its outputs can be found before the analog run. The long
transients (``modulator``, ``modulator_offset``, ``sine``, ``spectrum``,
``overload``) now take the sequencer as its RTL run in Icarus on the bench's
own clock and pin edges and played back from PWL sources through the same
kit gating cells (``scripts/sequencer_replay.py``), in place of d_cosim.
The RTL and its synthesised netlist are unchanged, and the powerdown and
sequencer power benches still run the synthesised transistor netlist.

A 200-cycle trial of the tone deck at tt (extracted comparator, other blocks
schematic, commit a862e28, both runs side by side while other runs shared the
machine) gave:

==============  ================  ===========
sequencer       time points/cycle  wall time
==============  ================  ===========
d_cosim         152               7.9 min
replay          80                4.5 min
==============  ================  ===========

d_cosim delivered each output 1.000 ns after the clock edge that made it,
the replay at the edge. The synthesised netlist at transistor level gave its
outputs 0.16 to 0.30 ns after the replay's at tt and fast_hot (a trial deck
of the sequencer alone; its slow_cold run did not finish within 30 minutes).
With the replay delayed by 1 ns to match d_cosim, the first 11 data-valid
bits of the trial were the same, and the streams then parted, because the
edges of the two runs still differ by about 10 ps and the loop follows any
small difference. Wake-time figures taken with the replay are therefore
about 1 ns shorter than those taken with d_cosim.
