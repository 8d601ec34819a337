Comparator layout notes
=======================

Figures in these notes come from ``signoff`` runs of the ``comparator`` bench
in ``signoff/comparator.toml`` on the netlist that signoff extracts from the
layout (capacitance only), unless a note says otherwise.

The comparator (master, slave and ELD pair) is drawn by
``layout/comparator.tcl`` in Magic with the kit's own device generators.
``make layout`` runs the script and writes ``build/layout/comparator.gds``,
and ``make layout-png`` redraws ``doc/comparator_layout.png``. Every device
size is in the table at the top of the script, so you change a size there and
rebuild. Magic writes rppd without EXTBlock (111/0), so ``layout/extblock.py``
copies each resistor's pSD onto that layer before the GDS is used.

Floorplan
---------
The cell is 44.2 um wide and 74.1 um tall (3273 um2). Devices stand in rows
that are mirrored about x = 0, apart from the bias devices at the ends, and the channels between the rows carry the
nets. Metal1 stays in the devices and the rails, Metal2 runs vertically from a
pin to its channel, Metal3 runs along each channel and Metal4 carries a net
from one channel to another.

.. list-table::
   :header-rows: 1

   * - Row, bottom to top
     - Devices
   * - Resistor bank
     - RSP, RLP, RLN, RSN and RCB as three segments (25.66, 25.68 and
       25.66 um), all along x
   * - Slave tails
     - MST, MSLS (16 fingers), MSLT, over the lower vss rail
   * - Slave preamp and latch
     - MS2, MSL1 | MSL2, MS1
   * - Master cascodes, ELD pair and latch
     - MCP, ME1, ML1 | ML2, ME2, MCN, and MCB
   * - Master tails
     - MET, MES, MLS (15 fingers), MLT, under the middle vss rail, and MLP in
       its own n-well on the right
   * - Master sinks and bias
     - MN1, MB, MSP | MEQ | MSN, MBOFF, MIN, MSOFF, MBS
   * - v2 pair
     - dummy, A | B, B | A, A | B, B | A, dummy
   * - Degeneration
     - RDEG, along x under the channel of sa and sb
   * - PMOS tails and bias
     - MIP, MP1, MTA | MTB, MP2, MPOFF, MP3, under the vdd rail

The v2 pair is a common-centroid A B B A A B B A row with a dummy at each
end, A being MIA and B being MIB, four 2 um fingers each. Each group of
fingers on one source sits in its own n-well, tied to its source as the
schematic's body is, so the five wells are 1.92 um apart (NW.b1 asks for
1.8 um). Each dummy has its gate, drain and source on sa, and LVS drops it.

The sinks MSP and MSN are four 5.8 um fingers at L = 3 um each, which makes
their row 3.8 um taller than the other rows. Their gates are on sbias, the
diode MBS of the same length, which MP3 feeds from pb. The sink drains are
placed between the drains of the v2 pair, because a sink drain under a pair
drain of the other summing node would overlap it on Metal2. The summing-node
equalizer MEQ stands on the axis in the gap between the two sinks, and its
gate drops to the clk track on the axis between the drain columns of MLS, so
the sinks' sbias tap sits at x = -0.9 um. MLP, which holds lt at vdd while
CLK is low, has its own n-well right of MLT, with its source and well tap on
the vdd riser (doc/notes/comparator_eld_memory.rst).

The loads sit in the bank under the lower vss rail, nearest the core, and
Metal4 risers take mp, mn, sp and sn up to their tracks. A vdd riser runs
between the mp and sp risers, and another between mn and sn.

The ports are labelled on their tracks in the top cell (Metal3, and Metal1
for vdd and vss), not at the cell edge, since the top level is SPICE.

Symmetry of the critical nets
-----------------------------
The master latch turns a few aF of unbalanced coupling from a switching net
into millivolts of offset at v2. One run put 0.22 fF from clkb on mn alone and
moved the trip points by 12 mV. The script therefore keeps every coupling
onto mp, mn, sump and sumn balanced:

- Each differential pair of tracks (sp and sn, mn and mp, sump and sumn) has a
  vss track on each side, so that no pair couples into the next.
- clkb rises on the axis, where it crosses mp and mn, and sp and sn, alike.
- The switching tracks et, lt, lx, clk and clkb that cross the sump and sumn
  risers reach as far on both sides of the axis, and MEQ's gate is tapped on
  both sides of it.
- mn lies under mp in their channel, so that the stubs of the slave's gates and
  of the ELD gates run beside each other for the same length on both sides.
- The A B B A row taps sump, sumn, v2p, v2n, sa and sb at different places,
  so each track of those pairs also covers the mirror of its partner.

The extracted couplings between the two stages are then 0.36 fF (mp to sp) and
0.41 fF (mn to sn), 0.45 fF (mp to sn) and 0.42 fF (mn to sp). mp and mn
carry 10.3 and 10.2 fF of wiring, against the 2 fF that the schematic
estimated.

Results
-------
The rows come from ``signoff run signoff/comparator.toml`` (SIGNOFF PASS) on
the extracted comparator with the master pair at about 150 uS, on commit
aa23a9d with MEQ and MLP, and on commit 003e721 before them. The rows of
the previous layout (pair at 65 uS) are kept for comparison. The schematic
was not simulated in this bench for the current design.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Regeneration (limit 1.5 ns)
     - 0.803 ns
     - 0.948 ns
     - 0.871 ns
   * - Trip points at v2
     - +4.4, -4.0 mV
     - +4.2, -3.7 mV
     - +4.7, -4.5 mV
   * - Regeneration, 003e721
     - 0.717 ns
     - 0.841 ns
     - 0.797 ns
   * - Trip points at v2, 003e721
     - +4.0, -4.4 mV
     - +3.5, -3.7 mV
     - +3.3, -3.9 mV
   * - Regeneration, previous layout
     - 0.813 ns
     - 0.947 ns
     - 0.919 ns
   * - Trip points at v2, previous layout
     - +13.7, -14.3 mV
     - +11.1, -10.6 mV
     - +14.6, -15.6 mV

On 003e721 the trip points had moved in by a factor of 3.0 to 4.2 against
the previous layout, more than the factor of about 2.3 in gm_m, because part
of the previous decision was still on the master at the next edge. MEQ and
MLP clear it, and MES was cut to 0.42 um to bring the trip points back near
±4.5 mV (doc/notes/comparator_eld_memory.rst). DRC finds no violation in the kit's KLayout deck, LVS
matches, and the planted fault (``tests/faults/eld_drains_crossed.patch``)
is caught. Wiring capacitance is 257.3 fF (247.8 fF before MEQ and MLP).

Labels on the wrong metal
-------------------------
The first GDS shorted sumn, mn, sn and clk to vss. The script labelled the
ports before it drew the tracks, so at the right edge Magic attached each
label to the vss riser (Metal4), the only metal under it. The ports are now
labelled after every track is drawn.

Source on the wrong column
--------------------------
LVS found pb on vss, because MN1's drain column had been run down to the rail
as a source. The column lists were corrected.

DRC of the first GDS
--------------------
Four rules failed: Metal1 area (M1.d) on the drain column of MIN, which is
only 0.3 um wide, Metal2 and Metal3 area (M2.d, M3.d) on the via stacks that
tie the rails to Metal4, and the wide-metal spacing M1.e between the lower
rail and the source bus of MSLT. Narrow drain columns now get 0.3 um more
Metal1 away from the gate, the stacks have 0.4 um pads, and the rail was
thinned to 0.75 um.

Trip points moved out and apart
-------------------------------
The first layout put the trip points at +23.7 and -18.5 mV at tt, with
regeneration at 0.80 ns. The mp and sp
risers ran side by side, as did mn and sn, and coupled 2.1 and 2.3 fF, which
acts as more ELD current, and the unequal neighbours of the tracks gave the
offset. vss shields between the pairs and a vdd riser between the risers of
each stage fixed the spread (+0.9 and -24.1 mV then), and the balancing
measures above fixed the offset.

Equal riser lengths made the offset worse
-----------------------------------------
The bank puts the load heads at four heights, so the risers of mp and mn
start at different places. Running each pair of risers over the same span
made mn's riser cross the head of sn, and the tt offset went from -0.3 mV to
-2.5 mV (same fixtures in both runs). The risers start at their own heads
again.

Wire loads of the schematic
---------------------------
LVS refuses ideal elements, so the estimated wire loads (cparasitic) came out
of ``cells/comparator_master.sch`` and ``cells/comparator_slave.sch`` when the
block was drawn. The extraction now carries the real wiring.

Long sinks starved the cascodes
-------------------------------
The first trial of L = 3 um sinks mirrored them from MB, which is 1 um long.
The ratio between the two lengths moved by about 20% over the corners, and at
fast_hot the sinks carried less than the tails and the feed-forward stage
together, so the cascodes had no current and the summing nodes rose to
0.9 V (operating point of the schematic). The sinks now have their own diode
MBS at their length, fed with 5 uA by MP3 from pb, so they follow the tails,
and the cascode current was 10 uA at all three corners in the same trial.

Shorts in the redrawn pair and tail rows
----------------------------------------
The first extraction after the redraw found three shorts. A drain of MSN ran
up to sumn under a drain of MIB2 that ran down to sump, and the two Metal2
stubs overlapped, so the sinks were moved to place their drains between those
of the pair. The gate vias of MTA and MTB dropped to pb through the Metal2 of
the degeneration resistor's heads, which joined pb to sa and sb, so they were
moved to the axis. The taps of MIB1 and MIB2 up to sb met the same heads'
stubs down to sa, so they were moved 0.6 um outward. One Metal3 piece between
the last RCB head and the vss riser was below the minimum area (M3.d) and is
padded.

A larger latch cancelled the ELD
--------------------------------
ML1 and ML2 at 4/0.35 um in place of 2/0.25 um would have cut the master
latch's share of the offset at v2 by about 40%, and kept the regeneration at
0.68 ns at slow_cold on the schematic. On the extracted comparator, however,
the two conditional trip points in ``cmp_offset`` lay only 0.2 to 1.4 mV
apart at tt (three samples). The larger gates load mp and mn, which then
recover more slowly through their 13 kohm loads while CLK is low, so part of
the previous decision is still on them at the next edge and cancels the ELD
current. The latch is back at 2/0.25 um.
