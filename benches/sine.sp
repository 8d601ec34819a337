Modulator tone at -3 dBFS and fs/256
* Burst of 512 data-valid cycles (burst_len = 7). The post script reads the
* bits at each CLK fall and fits the tone.
* The sequencer is its RTL replayed on this deck's clock and pins
* (scripts/sequencer_replay.py, run by make stimulus with the pins below).
.include $ROOT/cells/skashunt.spice
.include $ROOT/build/stimulus/sequencer_sine.inc
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/build/stimulus/clock_sine.inc

vdd vdd 0 {vdd}
xiref iref 0 iref_source
xclock clk 0 clock_source

* Pins: reset released, enable at 20 ns, burst_len = 7
vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
ven enable 0 pwl(0 0 20n 0 20.05n {vdd})
vlen1 len1 0 {vdd}
vlen0 len0 0 0

* Shunt, 100 ohm per side: 70.8 mV differential peak at 976.5625 kHz
vsrcp srcp 0 sin({vin_cm} 35.397m 976.5625k)
vsrcn srcn 0 sin({vin_cm} -35.397m 976.5625k)
rshp srcp inp 100
rshn srcn inn 100

xdut inp inn clk rst_n enable len1 len1 len1 len0 len0 len0 iref dout data_valid vdd 0 skashunt

* Long transient: reltol 1e-3 halves the run time (doc/performance.rst)
* A 50 ps maximum step: with larger steps ngspice stopped at slow_cold with
* its time step too small (doc/notes/modulator.rst).
* Save only what the post script reads, since the full set of vectors
* takes about 12 kB a time point (doc/performance.rst)
.options reltol=1e-3
.control
save v(dout) v(data_valid) v(xdut.v2p) v(xdut.v2n) v(vdd)
tran 200p 2420n 0 50p
wrdata sine.dat v(dout) v(data_valid) v(xdut.v2p)-v(xdut.v2n)
let vdd_level = v(vdd)[0]
echo "supply_v = $&vdd_level"
.endc
.end
