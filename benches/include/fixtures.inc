* Bench fixtures

* Reference current: a kit rppd of 300 kohm with 0.6 V across it, copied
* out of the iref pin by a current-controlled source as the chip's bias
* generator would draw it.
* The pin also sees 1 pF, the generator's output and the line to the IP.
* With an ideal sink alone ngspice stopped on a clock edge at slow_cold
* with its time step too small at iref (doc/notes/modulator.rst).
.subckt iref_source iref vss
vref top vss 0.6
xrref top sense vss rppd w=0.5u l=577u m=1 b=0
vsense sense vss 0
fcopy iref vss vsense 1
cline iref vss 1p
.ends iref_source
