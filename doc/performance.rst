Simulation cost
===============

The cost of a transient of the whole modulator was measured at tt on this
project's 8-core machine, one thread per ngspice run.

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

In the first whole ``signoff run`` (all benches at once on 8 cores, so every
run shared the machine) the spec check took 1576 s. The modulator bench ran
about 25 minutes a corner, with the sequencer's power run beside it, and the
sine bench about 25 minutes. Both are over their targets (30 minutes for the
whole of CI, 15 minutes for the sine run), and the overrun is listed in
signoff/pending. CI prints its own wall time at the end of its log.
