Power-down supply current with the clock running, sequencer at transistor level
* enable rises at 20 ns and falls at 120 ns, during the bias phase, while the
* clock runs on at 250 MHz. Only the IP's own supply is read, not the charge
* that the chip's clock driver puts into the clk pin.
.include $ROOT/cells/skashunt.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/build/stimulus/clock_powerdown_clocked.inc

vdd vdd 0 {vdd}
xiref iref 0 iref_source
xclock clk 0 clock_source
* The chip's clock wire to the pin
cclkwire clk 0 20f

* Pins from kit inverters on their own supply, as the chip's logic drives them
vdrv vdrv 0 {vdd}
vrstsrc rstsrc 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)
vensrc ensrc 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 120n 0 120.05n {vdd})
xirst rst_n rstsrc vdrv 0 sg13g2_inv_1
xien enable ensrc vdrv 0 sg13g2_inv_1

* Shunt at rest
vsrc src 0 {vin_cm}
rshp src inp 100
rshn src inn 100

xdut inp inn clk rst_n enable 0 0 0 0 0 0 iref dout data_valid vdd 0 skashunt

.options reltol=1e-3
.tran 200p 300n
.meas tran idd avg i(vdd) from=220n to=300n
.meas tran pd_level min v(xdut.pd) from=220n to=300n
.meas tran clk_swing pp v(clk) from=220n to=300n
.meas tran idd_ua param='-idd*1e6'
.end
