* Comparator: master, slave and ELD connection

* The slave's outputs drive the master's ELD pair directly, so the pair
* carries the decision that the slave regenerates while CLK is low. The slave
* has no pd pin: its tails hang from the master's bias diode, which pd pulls
* down, and its outputs then rest at vdd through the loads.
.subckt comparator v2p v2n sump sumn clk clkb mp mn sp sn pd bias vdd vss
xmaster v2p v2n sump sumn sp sn clk clkb mp mn pd bias vdd vss comparator_master
xslave mp mn clk clkb sp sn bias vdd vss comparator_slave
.ends comparator
