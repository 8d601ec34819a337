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
