Sequencer design notes
======================

Figures in these notes come from ``signoff sim`` runs of the named benches on
the schematic, unless a note says otherwise.

int_reset unknown at start
--------------------------
With both pins low from time 0 there is no reset edge in simulation, so
``int_reset`` stayed unknown until the first clock. It is now gated with pd
(``int_reset = pd | int_reset_q``), so it is defined without a clock.

burst_len read late
-------------------
The RTL test found that ``burst_len`` is read eight CLK edges after
``data_valid`` rises, not at the enable edge. It must be stable from enable
until then, and the RTL says so.

Clock power read as zero
------------------------
An ideal pulse source with 50 ps edges takes the pin charge back on the
falling edge, so its mean power was about zero. ``sequencer_power`` counts
the charge taken in each high half-cycle, as a CMOS driver draws it, and
prints it apart as ``clk_pin_uw``.

Flops without a reset edge under a gated clock
----------------------------------------------
The sequencer's flops now run from a clock that the pins gate
(``run_clock_gate``), so that only that gate's latch sees CLK in power-down.
In Icarus the RTL test then showed every flop unknown after enable rose: the
pins were low from time 0, so the asynchronous reset never had an edge, and
the old design had only been cleared by the first clock edges with the reset
held. On silicon the reset is a level and holds the flops. The test now
drives the pins from unknown to low after time 0, as a power-on reset does.
Benches that run the RTL in d_cosim start from the bridges' first value,
which gives the same edge.
