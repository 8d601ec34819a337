Modulator design notes
======================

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
138.2% at tt), but v2 then uses most of its ±50 mV range. The cause is open
and must be found before the model can claim agreement.

Co-simulation cost
------------------
With the sequencer in d_cosim the transient takes about 130 time points a
clock cycle instead of 75, because each clock event restarts the analog step
just after the edge. The run time per cycle roughly doubles (1.9 s against
0.85 s at tt). The synthesised netlist at transistor level is slower still
(6 s a cycle), so d_cosim stays and the cost is counted in the CI budget.
