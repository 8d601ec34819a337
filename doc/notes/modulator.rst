Modulator design notes
======================

Figures in these notes come from ``signoff sim`` runs of the named benches on
the schematic, unless a note says otherwise.

v2 excursions with the first Gm-C rate
--------------------------------------
The first Gm-C integrator was sized for a unity-gain frequency of 126 MHz,
from a quantizer step of 20 mV at v2. The comparator as built has trip points
of ±11.6 mV, a step of 15 mV, so the v2 path was 1.35 times too strong. In a
trial transient at +70% of full scale (tt, 300 cycles, a stand-in sequencer
of bench sources) v2 wandered from 13 to 98 mV in runs of up to 17 equal
decisions. With C2 scaled by 1.35 it stayed within 31 to 48 mV and the
longest run fell to 8. C2 was retuned in the schematic to 93 MHz.

Quantizer offset that follows the input
---------------------------------------
In the same trials, a fit of each decision to sign(v2 + g·v1 - e·d(n-1) - c)
agreed with every decision at zero input with c = 0, but needed c of 22 to
26 mV at +70% of full scale. So v2 carries about 40 mV of DC at ±70%, against
14 mV in a sampled-data calculation of the same loop. A 16-cycle mean of past
decisions fits the data as well, so it looks like a slow memory term in the
quantizer or at the summing nodes. An equalising switch across the summing
nodes during CLK high did not change it. The loop still converts (span
140.2% at tt), but v2 then uses most of its ±50 mV range. The cause is open
and must be found before the model can claim agreement.

Co-simulation cost
------------------
With the sequencer in d_cosim the transient takes about 130 time points a
clock cycle instead of 75, because each clock event restarts the analog step
just after the edge. The run time per cycle roughly doubles (1.9 s against
0.85 s at tt). The synthesised netlist at transistor level is slower still
(6 s a cycle), so d_cosim stayed and the cost was counted in the CI budget.
The long transients now replay the RTL's outputs from PWL sources instead,
which removes the restarts (doc/performance.rst, "Sequencer replay").

Span low at fast_hot from an active operating point
---------------------------------------------------
The first whole runs gave a span of 135.9% at fast_hot, 138.3% at tt and
140.4% at slow_cold. A check of the loop's currents at fast_hot and +70%
showed that the DAC delivered 3.5% more charge with the sequencer in d_cosim
than with bench sources for pd and int_reset. The d_cosim bridges read 0 at
the operating point, before Icarus first runs, so every run started from an
active operating point (720 uA of supply) instead of power-down (5 uA). The
DAC gate line is filtered at about 2 kHz and kept that wrong start for the
whole run. The pin gating of the RTL (pd high and data_valid low while rst_n
or enable is low) is now repeated in kit cells in the co-simulation wrapper,
where it holds at the operating point. The span is now 140.18, 141.68 and
140.49% FS at tt, slow_cold and fast_hot (``modulator`` in CI). On the chip
the gate line settles during the power-on time, which is a datasheet
condition.

Clock gating lengthened every DAC pulse
---------------------------------------
clockgen was first gated by replacing each phase's input inverter with a
NOR2 fed by pd. The NOR's rise is slower than its fall, so every CLK fall
came late against its rise and the RZ pulse grew by 3% (``dac_pulse`` at
tt +2.98%, against -0.13% before). The ``modulator`` bench gave a span of
135.96% FS at tt. A second NOR2 in each phase, also fed by pd, puts its slow
rise on the other edge. ``dac_pulse`` then gave +0.37%, +0.56% and +0.43% at
tt, slow_cold and fast_hot (schematic). Other pairings of kit sizes gave
-2.1% to +0.9% at tt. The DAC rework then replaced both NORs with a transmission gate
at the clock input, which keeps every gate out of the chain
(doc/notes/dac_and_bias.rst).

Feed-forward gates left at 0 V by power-down
--------------------------------------------
The ff_gm gates follow their 0.3 V bias through 590 kohm and Cac, so after
power-down they needed microseconds to return (design review R2). The gates
are now tied to the bias node by two matched switches while int_reset is
high, and that node is driven from a divider of vdd (7.3 k over 2.8 k of rppd,
0.275 vdd, close to the 2.5 uA into 120 k that biases it in a burst) only
while int_reset is high and pd low. A first try mirrored 120 uA from the
stage's own vbp into a small rppd, but vbp itself settles for about 100 ns,
and its resistor was left on the bias node after reset, which pulled the bias
to 9 mV. With the divider, the gates were within 18, 20 and 12 mV of their
final bias 160 ns after pd fell at tt, slow_cold and fast_hot (a trial deck
of ff_gm with the bias block, schematic), and the remaining error is common
mode, which the pair rejects.

Stored offset in the coupling capacitors
----------------------------------------
The reset switch across Cd left v1 at 2.4 mV with +70% FS at the input, and
Cac stored it (design review R1). The switch was widened from 4 um to 80 um,
which left 0.17 and -0.24 mV stored at +70% and -70% FS and v2's mean at
17.5 mV against 14.6 mV for the ideal loop (``modulator`` at tt, schematic).
It is now 240 um wide, about 1 ohm.

Clocked power-down bench stopped at the clk pin
-----------------------------------------------
With the clock running while pd rose, ngspice stopped with "timestep too
small" at the clk node. The chip's clock wire, 20 fF on the pin, is now part
of ``powerdown_clocked`` and the run completes.

Modulator runs past their time-out under load
---------------------------------------------
With the range-crossing and long-tone runs of the design work sharing the
machine at about twice its cores, one run of the ``modulator`` bench took
more than 40 minutes and hit its own time-out. The time-out is now 70
minutes a run and the bench's 80.

Runs stopped with the time step too small
-----------------------------------------
Once the sequencer was replayed, the long tone at slow_cold stopped 1.0777 us
into the run, 0.7 ns after a clock edge, with "timestep too small" at node
iref (``spectrum``, commit a862e28), the overload run at slow_cold stopped
the same way at 3.67 us, and ``cmp_offset`` stopped in 2 of 30 samples at
slow_cold. The voltage at iref does not move on the clock edges (0.3565 V to
four digits in a nominal ``cmp_offset`` run), so the node is not disturbed,
and the cause has not been found.

Changes that only moved the stop: 1 pF on the pin (stop at 2.7057 us), a
1 ns low-pass in the bench's copy of the reference current (stop at
2.0006 us), ``itl4=100`` and ``rshunt=1e12`` (stops at 1.0777 and 0.414 us).
A 50 ps maximum time step ran the tone at slow_cold to 4 us without a stop
(109 time points a cycle against 80, a trial of commit 1279a4a), so the
replayed transients now take it. The low-pass stayed in the fixture, with a
noiseless resistor. Before its resistor was made noiseless it added about
4 pA/rtHz to the reference, which raised the ``noise`` bench's total in the
CI run of commit 1279a4a (12.67, 11.15 and 14.98 nV/rtHz at tt, slow_cold
and fast_hot).

The node that ngspice names is not the cause. After a failed time step it
reports the first node in its node list that failed the last convergence
check, and in every bench deck iref is the seventh node. The six before it
(vdd and the fixture's top, sense, thermal, copy_in and copy nodes) are set by
sources or follow them linearly, so iref is the first node that can fail the
check. You can see this by moving the fixture's instance below the
modulator's in the deck. The tone at slow_cold without the step cap then
stops at the same time after the same number of iterations, and ngspice names
clk, which has become the first such node. Sparse 1.3 and KLU give the same
stop. The changes at iref probably moved the stop because any change to the
circuit moves the loop's trajectory, and the fixture is left as it is.

With the present fixture and no step cap, the ``spectrum`` deck at slow_cold
stops at 2.00058 us, 1.3 ns after a CLK fall, with its time step at
2.5e-22 s and 1414 iterations spent on the last time point (a 2.2 us cut of
the deck without ``50p``, commit dbdc9b4). The steps before it were 120 to
168 ps long, and the voltage at iref stayed at 0.3566 V. At that point the
retiming flip-flop of the hold block (``xhold.xrt``) switches as dp rises at
the end of the blanking pulse, and its internal node net7 is pushed to 1.30 V,
above the 1.08 V supply. Both are routine in that run. Between 1.0 and 2.0 us
the flip-flop switched in this way 186 times, each time within a 200 ps
step, and net7 sat above 1.15 V for 4088 time points. ``cmp_offset``,
which has no hold block, stopped in the same way with a 100 ps cap, so a
large step at that edge does not explain the stop alone. Samples 1 to 9 of
``cmp_offset`` at slow_cold now run to the end (``signoff sim
signoff/skashunt.toml cmp_offset --corner slow_cold --samples 9``, commit
dbdc9b4). What drives the step down to its minimum has not been found, so
the 50 ps cap stays in the long decks. No run with it is known to have
stopped, but it has not been shown to remove the cause.
