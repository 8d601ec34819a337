DAC and bias design notes
=========================

Figures in these notes come from ``signoff sim`` runs of the named benches on
the schematic, unless a note says otherwise.

Gate leakage through the filter
-------------------------------
The first DAC source (250 um by 8 um) drew about 5 nA of gate current through
the 3 Mohm filter resistor, which dropped 16 mV and cut Idac by 10%. A source
of 281 um2 with 0.15 V of source degeneration keeps the drop under 2 mV.

Flicker noise of the DAC source
-------------------------------
Without degeneration the source gave 8 to 15 pA/rtHz at 100 kHz. Source
degeneration and a larger gate area brought it to 4 to 5 pA/rtHz
(``dac_noise``, an estimate from ``.noise``).

Cascode bias starved at slow_cold
---------------------------------
A replica-diode cascode bias needed its NMOS sink to work near 0.1 V and
starved at slow_cold. The cascode gate is now held at vss while the DAC is
active and at vdd in power-down, which leaves headroom at every corner.

NMOS clock switches
-------------------
With NMOS clock switches the common node followed v1 (0.05 to 0.25 V), and
moving its capacitance at every hand-over gave ±2.5% pulse error. PMOS clock
switches held in saturation removed it.

Both data switches on at the clock edge
---------------------------------------
With the hold latches opening at the clock edge, both data switches were on
while the tail current flowed and part of each pulse landed on the wrong side.
The latches are gated from clkb through one inverter, so they change only
while the current is dumped.

vbp kick at wake-up
-------------------
The source's gate capacitance pulled vbp down 13.7 mV at wake-up, a 4.5% Idac
error lasting about 80 us through the 2 kHz filter. A 0.5 pF capacitor from
pdb to vbp cancels it, and 65 fF from pdb to iref does the same for the bias
mirrors.

Wrong operating point in the noise bench
----------------------------------------
At slow_cold both stepping methods failed in ``dac_noise``, and the run
silently used a state with 3.6 uA in the DAC. ``rshunt=1e12`` fixes it, and the
bench withholds its noise figures when Idac is under 100 uA.

Pulse error at slow_cold
------------------------
The PMOS clock switches' channel charge depends on their drain voltage. At
vin_cm = 0.2 V the data path sits about 0.1 V above the dump node, so each
pulse loses charge: -0.43% at slow_cold against ±0.4%. Changing the switch
size, dump level and data switch size only traded slow_cold against fast_hot
(+0.39%). This is open.
