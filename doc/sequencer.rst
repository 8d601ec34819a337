Sequencer verification
======================

The burst sequencer (``rtl/sequencer.sv``) is checked in Icarus by two
testbenches under ``tests/sequencer/``. Both compile the RTL with the kit's
clock gate ``sg13g2_lgcp_1`` taken out by ``make sequencer``, and both drive
the pins from unknown to low after time 0, as a power-on reset does (see
doc/notes/sequencer.rst for why).

You run them through signoff, once each, since no process corner bears on
them::

    make sequencer
    signoff sim signoff/skashunt.toml sequencer_bench sequencer_reset

or alone, with the transcript in ``build/sequencer_tests/``::

    python3 tests/sequencer/run.py sequencer_bench
    python3 tests/sequencer/run.py sequencer_reset

The runner exits non-zero and prints no figure when Icarus cannot compile or
run the bench, or when the closing line is missing.

Self-checking testbench
-----------------------

``sequencer_tb.sv`` drives the pins and compares the three outputs with
``sequencer_expect.sv``, a reference that counts CLK rising edges from the
moment both ``rst_n`` and ``enable`` are high. The comparison is made
50 ps after every CLK edge and every pin change. Each output that disagrees
is reported once in each scenario, with the cycle and the edge count, and
each burst is also measured on its own and its phases checked by name.

The loop model (doc/model.rst) runs on the same pins with 10 mV at its
input. Its data_valid must equal the RTL's after every CLK rise and pin
change, and its dout must be known while data_valid is high. The model adds
about 2 minutes to the run. What the model converts is not checked here.

The reference holds the RTL to the following timing, counted in CLK rising
edges from the release of the pins.

==========================  ==================  ===============================
event                       edge                rule
==========================  ==================  ===============================
``pd`` falls                3                   two synchroniser flops, then
                                                the phase register
``int_reset`` falls         43                  bias phase of 40 cycles
``data_valid`` rises        75                  settle phase of 32 cycles
                                                (wake 300 ns at 250 MHz)
``burst_len`` is read       83                  it may change after this edge
``data_valid`` falls,       75 + 64             burst of 64 (burst_len + 1)
``pd`` and ``int_reset``    (burst_len + 1)     cycles
rise
==========================  ==================  ===============================

While either pin is low, ``pd`` and ``int_reset`` must be high and
``data_valid`` low, at once and with or without a clock. After a burst the
outputs stay in power-down for as long as ``enable`` stays high.

The scenarios are:

- every burst length from 0 to 63, with ``enable`` rising at six points of
  the cycle and ``burst_len`` changed just after the edge that reads it,
- ``enable`` held high for 1000 cycles past the end of bursts of length 0
  and 63,
- back-to-back bursts, with ``enable`` falling on the edge that ends a burst
  and rising again in the same cycle or one to three cycles later,
- ``enable`` low, then ``rst_n`` low, after each of 16 edges that cover every
  phase (synchroniser, first, middle and last cycles of bias, settle and
  data valid, the read edge and power-down after the burst), with CLK running
  and with CLK stopped high or low, each followed by a whole burst,
- ``enable`` rising with CLK stopped, which must start nothing until the
  clock runs,
- ``rst_n`` pulses in power-down,
- 3000 random pin events (``enable``, ``rst_n``, ``burst_len`` and the clock
  stopping and starting) from a fixed seed, against the reference.

Note that releasing ``rst_n`` while ``enable`` is high starts a burst, as a
rising ``enable`` does. The README does not say what must happen there, and
the bench holds the RTL to what it does.

The gating of ``pd`` and ``data_valid`` by the pins cannot be seen in the
RTL, because the same pins clear the flops asynchronously in the same time
step, so a fault that removes that gating passes this bench.

Reset test
----------

``sequencer_reset_tb.sv`` counts every unknown (``x`` or ``z``) output from
the first reset on. It looks 50 ps after each CLK edge and each pin event
and at every output change. The pin events are ``enable`` and ``rst_n``
toggles, ``burst_len`` changes and the clock stopping and starting, applied
first at 12 points of a burst in six combinations and then 3000 times at
random from a fixed seed. It prints ``unknown_outputs``.

Planted fault
-------------

``tests/faults/sequencer_phase_lengths_swapped.patch`` swaps the bias and
settle loads of the phase counter. The wake time stays 75 cycles, so only
the phase checks see it, and ``sequencer_bench`` must fail.

Results
-------

The figures come from the whole ``.ci/run`` of commit 067184c in a fresh
clone, where both benches run once as the rows ask (reported at tt), with
the loop model beside the RTL in ``sequencer_bench``. Without the model, on
commit d4a63f0, the testbench made 804486 checks with 0 failures. With the
planted fault applied to a scratch copy of commit d4a63f0,
``signoff sim signoff/skashunt.toml sequencer_bench`` gives 288 failures.
Of these, 278 are bias phases of 32 cycles and settle phases of 40, and 10
are outputs against the reference. No wake check fails, because the wake
stays 75 cycles.

=================  ===============  ==========  ===========================
row                figure           limit       checks made
=================  ===============  ==========  ===========================
sequencer_bench    0 failures       at most 0   1207479
sequencer_reset    0 unknown        at most 0   387851, after 3180 pin
                   outputs                      events
=================  ===============  ==========  ===========================
