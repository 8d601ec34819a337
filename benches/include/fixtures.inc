* Bench fixtures

* Reference current: a kit rppd of 300 kohm at tt by the kit model (w 0.5 um,
* l 590.5 um, 2.000 uA at 0.6 V) with 0.6 V across it, copied
* out of the iref pin as the chip's bias generator would draw it.
* The copy goes through a 1 ns low-pass, as a generator's output does. Its
* resistor is noiseless, so that only the rppd's own noise reaches the pin.
.subckt iref_source iref vss
vref top vss 0.6
xrref top sense vss rppd w=0.5u l=590.5u m=1 b=0
vsense sense vss 0
hsense copy_in vss vsense 1k
rcopy copy_in copy 1k noisy=0
ccopy copy vss 1p
gcopy iref vss copy vss 1m
.ends iref_source
