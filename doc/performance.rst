Simulation cost
===============

The cost of a transient of the whole modulator (schematic) was measured at tt
on this project's 8-core machine, one thread per ngspice run.

==================================================  =================  =============
run                                                 time points/cycle  seconds/cycle
==================================================  =================  =============
reltol 1e-4, tstep 50 ps, sequencer from sources    160                2.1
reltol 1e-3, tstep 200 ps, sequencer from sources   75                 0.85
reltol 1e-3, sequencer in d_cosim                   130                1.9
reltol 1e-3, sequencer as transistors               75                 6.2
==================================================  =================  =============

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

The whole of CI met its 30-minute aim in that run, and the sine run missed
its 15-minute aim.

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

==============  =================  ===========
sequencer       time points/cycle  wall time
==============  =================  ===========
d_cosim         152                7.9 min
replay          80                 4.5 min
==============  =================  ===========

d_cosim delivered each output 1.000 ns after the clock edge that made it,
the replay at the edge. The synthesised netlist at transistor level gave its
outputs 0.16 to 0.30 ns after the replay's at tt and fast_hot (a trial deck
of the sequencer alone; its slow_cold run did not finish within 30 minutes).
With the replay delayed by 1 ns to match d_cosim, the first 11 data-valid
bits of the trial were the same, and the streams then parted, because the
edges of the two runs still differ by about 10 ps and the loop follows any
small difference. Wake-time figures taken with the replay are therefore
about 1 ns shorter than those taken with d_cosim (299.2 against 300.2 ns in
the modulator bench at tt).

The replayed transients now also cap the time step at 50 ps, because with
larger steps ngspice stopped at slow_cold with its time step too small at
iref (doc/notes/modulator.rst). In a 4 us trial of the tone at slow_cold
this took 109 time points a cycle against 80.

Mismatch benches
================

``cmp_offset`` ramps v2 over the same -30 to +30 mV in 100 steps of 0.6 mV
in place of 200 steps of 0.3 mV, so its transient ends at 405 ns in place of
805 ns. The step sets how finely each sample's offset is resolved, about
0.2 mV rms against a sigma of 6.4 mV. The run saves only mp, mn, v2p and v2n,
which cuts its memory by a factor of four but not its time. The 100 ps
maximum time step stays. With 1 ns a sample took 26% fewer time points, but
its trip points moved by about 5 mV.

``dac_offset`` settles for 16 ns in place of 32 ns, ends at the close of its
eight-cycle window (51 ns in place of 68 ns) and allows a 500 ps time step in
place of 100 ps. In trials of four samples at tt the pair's offset had
settled after 8 ns, and after 16 ns the common-mode charge of a cycle was
within its own cycle-to-cycle scatter of 0.05%. The bench clock carries
jitter, so the earlier window shifts every sample by about the same small
amount. A reltol of 1e-3 would have halved the time points again, but it
moved one sample by 0.057 mV, twice the sigma, so the bench keeps 1e-4.

A single sample at tt now takes 8114 time points in place of 16114
(``cmp_offset``) and 2420 in place of 3522 (``dac_offset``). The runs below
are ``signoff sim signoff/skashunt.toml BENCH --corner CORNER -j 3 --samples
30``, with the extracted comparator in ``cmp_offset`` and schematics
elsewhere. Simulations of other worktrees shared the machine (load average 3
to 14 on 8 cores), so the CPU time is the steadier measure.

==========  =========  =====  =========  ========  ========================================
bench       corner     deck   wall time  CPU time  offset_mv, 3-sigma band (mean)
==========  =========  =====  =========  ========  ========================================
cmp_offset  tt         old    14.1 min   41.4 min  -17.23 to +21.03 mV (+1.90)
cmp_offset  tt         new    8.8 min    23.6 min  -17.14 to +21.06 mV (+1.96)
cmp_offset  slow_cold  new    9.1 min    24.2 min  -16.57 to +20.12 mV (+1.77), 28 samples
cmp_offset  fast_hot   new    7.6 min    19.7 min  -19.29 to +24.14 mV (+2.43)
dac_offset  tt         old    4.3 min    11.5 min  -0.089 to +0.069 mV (-0.010)
dac_offset  tt         new    3.4 min    8.9 min   -0.100 to +0.053 mV (-0.023)
dac_offset  slow_cold  old    4.2 min    10.9 min  -0.067 to +0.032 mV (-0.017)
dac_offset  slow_cold  new    3.2 min    9.1 min   -0.082 to +0.015 mV (-0.034)
dac_offset  fast_hot   old    4.6 min    12.0 min  -0.078 to +0.059 mV (-0.010)
dac_offset  fast_hot   new    3.2 min    8.3 min   -0.090 to +0.039 mV (-0.026)
==========  =========  =====  =========  ========  ========================================

Compared sample by sample, ``cmp_offset`` moved by -0.39 to +0.51 mV
(0.20 mV rms) at tt, against a row that it misses by 9 mV. ``dac_offset``
moved by -0.002 to -0.032 mV at every corner, against a margin of 3.9 mV.

At slow_cold, samples 4 and 9 of ``cmp_offset`` stop with "Timestep too
small" at node iref with v2 at about +15 mV, after both trip points have been
found, so signoff gives the row no value there. The band in the table is
taken from the other 28 run logs. The old deck stops on sample 9 in the same
way with v2 at about +17 mV (627 ns, in a run of samples 1 to 9 with
``--samples 9``), so the shorter ramp did not cause it, and it remains open.
On samples 1 to 8 the new deck moved the offset by -0.09 to +0.21 mV. The old
deck was not run at fast_hot.

CI after the replay
===================

A whole ``.ci/run`` in a fresh clone of commit 1279a4a with an empty HOME,
on this 8-core machine, passed in 2482 s, against 4820 s for commit b95f0a3.
It had the sequencer replayed without the 50 ps step cap, and the shorter
mismatch benches. Two long tones, an overload run, the modulator at two
crossings and two trial runs shared the machine for most of it. Its longest benches, wall time each:

=================  ===========  ==========================
bench              corners      wall time
=================  ===========  ==========================
modulator          each corner  21 to 26 min, in parallel
sine               tt           26 min
cmp_offset         30 samples   24 CPU-min
dac_offset         30 samples   9 to 20 CPU-min a corner
powerdown_clocked  slow_cold    14 min
powerdown          fast_hot     14 min
comparator         each corner  10 to 11 min
=================  ===========  ==========================

The modulator bench at slow_cold waits for its sequencer power run, the
synthesised netlist at transistor level, which now outlasts the bursts.

With the 50 ps step cap, a whole ``.ci/run`` in a fresh clone of commit
b2972e7 with an empty HOME passed in 2212 s, with nothing else running on the
machine:

=================  ===========  ==========================
bench              corners      wall time
=================  ===========  ==========================
sine               tt           24 min
modulator          each corner  19 to 22 min, in parallel
cmp_offset         30 samples   20 CPU-min
dac_offset         30 samples   9 to 14 CPU-min a corner
powerdown_clocked  slow_cold    12 min
powerdown          fast_hot     11 min
comparator         each corner  9 min
=================  ===========  ==========================

In that run the whole of CI missed its 30-minute aim, and the sine run its
15 minutes.

Cost of a replayed cycle
========================

The figures below come from runs of commit dbdc9b4 with the extracted
comparator and the other blocks schematic, one thread per ngspice run, while
simulations of other worktrees shared the machine. Wall and CPU times moved
by up to 25% from run to run under that load, so time points and Newton
iterations are the measures to compare.

Profile
-------

A 600 ns cut of the tone deck (``benches/sine.sp`` with its stop time at
600 ns and ``rusage all``, added as a bench to a copy of
``signoff/skashunt.toml`` and run with ``signoff sim ... --corner tt -j 1``)
took 17468 accepted and 2725 rejected time points and 72189 Newton
iterations, 145 s in all. Loading the matrix, which is the evaluation of the
devices, took 127 s (88%), its factorisation 9.5 s, the solves 2.7 s and the
truncation error 2.4 s. That is 116 time points, 481 iterations and about
1 s a clock cycle. After the 300 ns wake the run took 117.6 time points a
cycle, 56.5 of them at the 50 ps cap and 62.2 within 0.75 ns after either
clock edge.

The netlist that signoff hands ngspice holds these devices in the DUT:

================  ====  ====  ====  =============  =============
block             nmos  pmos  rppd  capacitors     other
================  ====  ====  ====  =============  =============
xseq (replay)     18    18                         3 PWL sources
xbias             2     9     9     2 MIM
xclock            14    13          2 wire
xint1             1           2     6 MIM
xgmc              20    24    6     6 MIM          2 rhigh
xff               11    12    4     2 MIM          2 rhigh
xcmp (extracted)  71    20    8     277 C          8 R
xhold             51    51
xdac              7     11    2     3 MIM, 2 wire
================  ====  ====  ====  =============  =============

The device evaluation therefore sets the cost of an iteration, and the
count of iterations sets the cost of a cycle. The hold block is made of kit
standard cells and holds 29% of the MOS devices.

Without the cap, the tone at slow_cold took 75.6 time points a cycle (the
spectrum deck without ``50p``, 1.2 to 2.0 us). Its node voltages show what
sets the step. At each clock edge it is the clock source's 50 ps ramp, whose
corners are breakpoints, and the nodes of clockgen (a1, a2, cin and its
gates). Between the edges it is the hold block, where the delay gate, the
blanking gate and the retiming flip-flop switch 0.5 to 1.5 ns after each
edge. The node was taken as the one with the largest third difference of its
voltage against its tolerance at each accepted point, which is how a
second-order method's truncation error scales.

Trials
------

Each trial changed one thing in the 600 ns cut at tt, with the cap kept.

=====================  ========  ========  ==========
option                 accepted  rejected  iterations
=====================  ========  ========  ==========
none                   17468     2725      72189
KLU                    17468     2724      72187
trtol=20               14989     993       58865
method=trap            15273     996       61013
save of five vectors   17468     2725      72189
=====================  ========  ========  ==========

KLU took 8.6 s for factorisation and solves against 12.2 s with Sparse 1.3,
about 2.5% of the run. Saving only the five vectors that the deck uses gave a
bit-identical ``sine.dat`` and cut the program size from 249 MB to 50 MB.

The full runs compare the tone (``signoff sim signoff/skashunt.toml sine``)
and the two long-sleep runs of the modulator bench. The latter were made one
after the other, to keep within two ngspice runs, by a trial driver that
calls ``convert`` of ``benches/modulator.py`` and prints its figures (it is
not kept in the project). The rows marked saved vectors are the decks as
they are now, the others the decks of commit dbdc9b4. Moving the fixture's
instance below the modulator's changes nothing but ngspice's node order, and
KLU nothing but the rounding, so those runs show the scatter of the figures.

=============  =========  ==========  =========  ========  =========
deck           corner     amplitude   error      v2 peak   wall time
=============  =========  ==========  =========  ========  =========
as is          tt         0.71534 FS  0.740% FS  9.39 mV   12.5 min
node order     tt         0.71497 FS  0.702% FS  8.93 mV   11.1 min
trtol=20       tt         0.71618 FS  0.823% FS  8.37 mV   10.3 min
saved vectors  tt         0.71534 FS  0.740% FS  9.39 mV   13.7 min
as is          slow_cold  0.72215 FS  1.421% FS  8.30 mV   11.4 min
saved vectors  slow_cold  0.72215 FS  1.421% FS  8.30 mV   12.7 min
=============  =========  ==========  =========  ========  =========

=============  =========  ========  =========  =========  ==========  ==========  =========
deck           corner     wake      +70% mean  -70% mean  span        iterations  wall time
=============  =========  ========  =========  =========  ==========  ==========  =========
as is          tt         297.2 ns  +0.70385   -0.70361   140.75% FS  327281      13.2 min
KLU            tt         297.2 ns  +0.70397   -0.70361   140.76% FS  327344      13.6 min
trtol=20       tt         297.2 ns  +0.70470   -0.70482   140.95% FS  268251      10.8 min
saved vectors  tt         297.2 ns  +0.70385   -0.70361   140.75% FS  327281      14.0 min
as is          slow_cold  297.3 ns  +0.71003   -0.71003   142.01% FS  309705      13.4 min
saved vectors  slow_cold  297.3 ns  +0.71003   -0.71003   142.01% FS  309705      13.9 min
=============  =========  ========  =========  =========  ==========  ==========  =========

trtol=20 cut the iterations by 18%, but it moved both means outward by
0.085 and 0.121% FS, the span by 0.20% FS and the tone's amplitude by
0.084% FS, all the same way, against 0.012% FS and 0.037% FS for the
rounding and node-order runs. That looks like a gain error of about 0.1%
from the looser truncation control, so the decks keep the default trtol.
method=trap, which also changes the truncation control, was not run in
full. KLU saves too little
to be told from the machine's load, and the kit's start-up file warns that
it does not suit every simulation, so Sparse 1.3 stays.

What changed
------------

The long decks (``sine``, ``spectrum``, ``overload`` and the bursts of
``modulator``) now save only the vectors that their measures read. ngspice
keeps every vector of a transient in memory, about 12 kB a time point for
this netlist. A modulator burst run now takes 52 MB in place of 503 MB, and
a ``spectrum`` run at tt would have held about 5.8 GB by the end of its
490 000 time points. The data that the measures read is bit-identical in the
runs above, and the time per cycle is unchanged.

The 50 ps cap stays, because the cause of the stop at slow_cold has not been
found (doc/notes/modulator.rst). It costs less than its time points suggest.
Without it the 600 ns cut at tt took 81.6 time points a cycle after the wake
against 117.6, but 63030 iterations against 72189, 13% fewer, because the
longer steps took more iterations each and 3314 time points were rejected.

CI with saved vectors
=====================

A whole ``.ci/run`` in a fresh clone of commit 973d543 with an empty HOME,
with nothing else running on this 8-core machine, exited 0 after 1748 s,
within the 30-minute aim (comparator SIGNOFF PASS, skashunt SIGNOFF OPEN
with every failing row on the pending list). Its longest benches, as CI
printed them:

=================  ===========  ====  ==============
bench              corner       runs  wall time
=================  ===========  ====  ==============
sine               tt           1     1158 s
modulator          slow_cold    1     1123 s
modulator          tt           1     1005 s
modulator          fast_hot     1     951 s
cmp_offset         tt           30    841 s
dac_offset         tt           30    751 s
powerdown          fast_hot     1     620 s
dac_offset         slow_cold    30    605 s
powerdown_clocked  slow_cold    1     530 s
comparator         each corner  1     458 to 469 s
=================  ===========  ====  ==============

The sine run missed its 15 minutes there (19.3 min). Alone on the machine
it takes 12.5 to 13.7 min (section above), so the rest comes from sharing
the cores with the other benches.

A later run of commit 067184c, which adds the sequencer's flow, testbench
and reset test, exited 0 after 1771 s while three trial simulations shared
the machine. Its sine run took 1029 s and its modulator runs 813 to 1019 s.

The run of commit 1b34063 (reference fixture at 2.000 uA, the DAC with
MBAL, ``dac_pulse`` with its wake case) exited 0 after 1599 s with nothing
else running. Its sine run took 831 s (13.9 min), within its 15 minutes,
its modulator runs 691 to 828 s, ``cmp_offset`` 727 s, ``dac_offset`` 285
to 588 s a corner and ``dac_pulse`` 96 to 104 s a corner, twice its old
time because it now runs twice. An earlier run of commit 19ada1c took
1708 s and failed on one ``dac_offset`` sample whose operating point did
not converge; commit 1b34063 gives that bench nodesets.
