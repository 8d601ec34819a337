* Bench fixtures

* Reference current: a kit rppd of 300 kohm with 0.6 V across it, copied
* out of the iref pin as the chip's bias generator would draw it.
* The copy goes through a 1 ns low-pass, as any generator's output does. A
* current-controlled source copying the resistor's branch directly stopped
* ngspice with its time step too small at iref on clock edges at slow_cold
* (doc/notes/modulator.rst).
.subckt iref_source iref vss
vref top vss 0.6
xrref top sense vss rppd w=0.5u l=577u m=1 b=0
vsense sense vss 0
hsense copy_in vss vsense 1k
rcopy copy_in copy 1k
ccopy copy vss 1p
gcopy iref vss copy vss 1m
.ends iref_source
