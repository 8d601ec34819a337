Power-down supply current, sequencer at transistor level
* A short burst is started, then enable falls at 202 ns and the clock stops
* on its next edge, so the sequencer must power down without a clock.
.include $ROOT/cells/skashunt.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/build/stimulus/clock_powerdown.inc

vdd vdd 0 {vdd}
xiref iref 0 iref_source
xclock clk 0 clock_source

* Pins from kit inverters on their own supply, as the chip's logic drives them
vdrv vdrv 0 {vdd}
vrstsrc rstsrc 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vensrc ensrc 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 202n 0 202.05n {vdd})
xirst rst_n rstsrc vdrv 0 sg13g2_inv_1
xien enable ensrc vdrv 0 sg13g2_inv_1

* Shunt at rest
vsrc src 0 {vin_cm}
rshp src inp 100
rshn src inn 100

xdut inp inn clk rst_n enable 0 0 0 0 0 0 iref dout data_valid vdd 0 skashunt

.options reltol=1e-3
.tran 200p 700n
.meas tran idd avg i(vdd) from=600n to=700n
.meas tran pd_level min v(xdut.pd) from=600n to=700n
.meas tran idd_ua param='-idd*1e6'
.end
