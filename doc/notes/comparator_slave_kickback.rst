Comparator: slave kickback cancelled the ELD
============================================

Figures in these notes come from ``signoff sim`` runs of the named benches on
the schematic, unless a note says otherwise.

In the first cut of the comparator the two conditional trip points sat at
+0.14 mV and -0.76 mV, although a DC sweep of the master with the ELD pair
steered placed them near ±18 mV. At each CLK rise the slave leaves its latched
state and starts to track, and its input pair (2 um wide, L 0.25 um) coupled
that swing through Cgd into the master outputs at the moment the master latch
fired. The kick favoured the previous decision and cancelled the ELD almost
exactly.

The slave's input devices were cut to 0.5 um by 0.13 um. The slave only needs
to follow the master's latched swing of 0.7 V, so its preamp gain can be low.
The trip points moved out to ±9.3 mV, and after the load and current changes
that followed they sit at ±10.8 mV at tt (comparator bench, schematic).

A second, smaller memory term came from the master outputs settling through
R_L·C during CLK low. The load was cut from 30 kohm to 13 kohm, which brings
the time constant near 0.3 ns, so the previous decision decays below 0.1 mV
within the 2 ns of CLK low.

Power-down current through the slave load
=========================================

The first comparator pulled ``sp`` to vss in power-down so that the slave
rested at a defined decision. That switch sank the whole supply through the
13 kohm slave load, and the ``powerdown`` bench read 188 uA at fast_hot
against 10 uA. The switch and the slave's pd pin were removed. The slave's
tails hang from the master's bias diode, which pd pulls down, so its outputs
rest at vdd through the loads with no current. A trial of the same bench with
a branch in each block's supply (sequencer replaced by bench sources) then
read 5.3 uA for the analog blocks, 1.6 uA of it in the comparator.
