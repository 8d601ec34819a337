Modulator overload recovery
* +110% of full scale for the first 512 data-valid cycles, then a step to
* +50% of full scale in 10 ns. burst_len = 15 gives 1024 data-valid cycles.
* The sequencer is its RTL replayed on this deck's clock and pins
* (scripts/sequencer_replay.py, run by make stimulus with the pins below).
.include $ROOT/cells/skashunt.spice
.include $ROOT/build/stimulus/sequencer_overload.inc
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/build/stimulus/clock_overload.inc

vdd vdd 0 {vdd}
xiref iref 0 iref_source
xclock clk 0 clock_source

* Pins: reset released, enable at 20 ns, burst_len = 15
vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
ven enable 0 pwl(0 0 20n 0 20.05n {vdd})
vlen1 len1 0 {vdd}
vlen0 len0 0 0

* Shunt, 100 ohm per side, stepping at 2368 ns
vsrcp srcp 0 pwl(0 {vin_cm+0.055} 2368n {vin_cm+0.055} 2378n {vin_cm+0.025})
vsrcn srcn 0 pwl(0 {vin_cm-0.055} 2368n {vin_cm-0.055} 2378n {vin_cm-0.025})
rshp srcp inp 100
rshn srcn inn 100

xdut inp inn clk rst_n enable len1 len1 len1 len1 len0 len0 iref dout data_valid vdd 0 skashunt

.options reltol=1e-3
* A 50 ps maximum step: with larger steps ngspice stopped at slow_cold with
* its time step too small (doc/notes/modulator.rst).
* Save only what the post script reads, since the full set of vectors
* takes about 12 kB a time point (doc/performance.rst)
.control
save v(dout) v(data_valid) v(xdut.v2p) v(xdut.v2n)
tran 200p 4440n 0 50p
wrdata overload.dat v(dout) v(data_valid) v(xdut.v2p)-v(xdut.v2n)
.endc
.end
