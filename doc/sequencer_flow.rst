Sequencer place and route
=========================

The burst sequencer (``rtl/sequencer.sv``) is placed and routed with the stock
OpenROAD flow scripts (ORFS) for ihp-sg13g2 at 250 MHz. You run it as the
command bench ``sequencer_flow``::

    signoff sim signoff/skashunt.toml sequencer_flow

or directly with ``scripts/sequencer_flow.sh``. The script runs ORFS from
``$FLOW_HOME`` (``/opt/orfs/flow`` when unset) on two cores, in a clean
``build/flow/``, from synthesis of the RTL (yosys-slang) to the routed and
filled design. It then times ``6_final.odb`` with its extracted
``6_final.spef`` in one OpenSTA session for each Liberty corner, with that
corner loaded alone, and prints the figures below. It exits non-zero if the
flow fails or if a figure cannot be read. Set ``SEQUENCER_FLOW_CORES`` to
change the core count.

Flow settings
-------------

The flow files are in ``flow/sequencer/``.

===================  ====================================================================
file                 contents
===================  ====================================================================
``config.mk``        ORFS settings: CORNERS = slow fast, hold margin 0.1 ns, 20% core utilisation
``constraint.sdc``   clock, derate, port delays, driving cell and load
``post_cts.tcl``     timing repair after the clock tree, with propagated clocks
``make_tracks.tcl``  routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5
``fastroute.tcl``    global routing layer adjustment of 0.3
``slack.tcl``        slack at one corner, run by the script
===================  ====================================================================

The stock flow repairs timing at both the slow (1.08 V, 125 C) and the fast
(1.32 V, -40 C) Liberty corners. Its own repair after the clock tree is
skipped (SKIP_CTS_REPAIR_TIMING) and run again from ``post_cts.tcl`` once the
SDC has been read with propagated clocks. Clock tree leaves are clustered in
groups of 8 at most, because Liberty limits every net, clocks included, to a
fanout of 8. Fill uses ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only.

Constraints
-----------

===========================  =======================================================
item                         value
===========================  =======================================================
clock ``clk``                4.0 ns, uncertainty 0.1 ns setup and 0.05 ns hold
derate                       0.95 early and 1.05 late, on every cell and net delay
input delay                  1.0 ns (a quarter period), setup only
output delay                 1.0 ns max, 0 ns min, load 20 fF
input drive                  ``sg13g2_buf_4``
===========================  =======================================================

The derate is set in the SDC with ``set_timing_derate``, so the flow repairs
against it and the slack report sees it. Note that ``rst_n`` and ``enable``
are asynchronous and get no hold or removal check. They clear the synchroniser
at once and are released through the run clock gate's latch and two flops.
``burst_len`` has no hold check either, because it must hold still from
``enable`` until it is first read. The outputs drive the bias, the integrator
reset switches and the output stage, which are given the last quarter of the
clock period.

Results
-------

These figures come from ``signoff sim signoff/skashunt.toml sequencer_flow``
on commit 2bdc14d (the only corner is tt, because the bench has
``no_corners``). They are from the routed layout with parasitics extracted by
the flow (OpenRCX with the platform's rules, one nominal set for both
corners).

=========================  ========  ==========
figure                     value     limit
=========================  ========  ==========
``route_violations``       0         at most 0
``setup_slack_slow_ns``    1.1415    at least 0
``hold_slack_slow_ns``     0.3825    at least 0
``setup_slack_fast_ns``    1.5842    at least 0
``hold_slack_fast_ns``     0.1322    at least 0
=========================  ========  ==========

The worst setup path at the slow corner runs from ``enable`` to the
``int_reset`` output. The worst hold paths at the fast corner are the counter
flops' own feedback. The routed block holds 104 cells, fill excluded, on a
122 um square die. The whole bench took 46 s of wall time on two cores.

The figures do not come from sign-off's own timing, which extracts the layout
afresh with its own corner parasitics, and the flow's ``make lvs`` is not used.
