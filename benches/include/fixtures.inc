* Bench fixtures

* Reference current: a kit rppd of 300 kohm with 0.6 V across it, copied
* out of the iref pin by a current-controlled source as the chip's bias
* generator would draw it.
.subckt iref_source iref vss
vref top vss 0.6
xrref top sense vss rppd w=0.5u l=577u m=1 b=0
vsense sense vss 0
fcopy iref vss vsense 1
.ends iref_source
