Modulator tone at -3 dBFS, 4096 data-valid cycles
* burst_len = 63. The tone makes exactly four periods in the record, so the
* post script takes its spectrum with a Hann window and no leakage. Only the
* thermal noise of the devices is missing: transient runs hold none.
* The sequencer is its RTL replayed on this deck's clock and pins
* (scripts/sequencer_replay.py, run by make stimulus with the pins below).
.include $ROOT/cells/skashunt.spice
.include $ROOT/build/stimulus/sequencer_spectrum.inc
.include $ROOT/benches/include/fixtures.inc
.include $ROOT/build/stimulus/clock_spectrum.inc

vdd vdd 0 {vdd}
xiref iref 0 iref_source
xclock clk 0 clock_source

* Pins: reset released, enable at 20 ns, burst_len = 63
vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
ven enable 0 pwl(0 0 20n 0 20.05n {vdd})
vlen1 len1 0 {vdd}

* Shunt, 100 ohm per side: 70.8 mV differential peak at 244.140625 kHz
vsrcp srcp 0 sin({vin_cm} 35.397m 244.140625k)
vsrcn srcn 0 sin({vin_cm} -35.397m 244.140625k)
rshp srcp inp 100
rshn srcn inn 100

xdut inp inn clk rst_n enable len1 len1 len1 len1 len1 len1 iref dout data_valid vdd 0 skashunt

.options reltol=1e-3
* A 50 ps maximum step: with larger steps ngspice stopped at slow_cold with
* its time step too small (doc/notes/modulator.rst).
* Save only what the post script reads, since the full set of vectors
* takes about 12 kB a time point (doc/performance.rst)
.control
save v(dout) v(data_valid)
tran 200p 16760n 0 50p
wrdata spectrum.dat v(dout) v(data_valid)
.endc
.end
