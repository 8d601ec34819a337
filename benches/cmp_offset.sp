Comparator and feed-forward offset referred to v2
* The feed-forward stage sits on the summing nodes with its inputs at rest,
* as in the modulator. v2 ramps by 0.6 mV a cycle from -30 mV to +30 mV.
* Below the lower trip point every decision is low, between the two trip
* points the ELD makes them alternate, and above the upper one they stay
* high. The first high decision after a low one gives the lower trip point,
* the first high after a high one the upper, each to within its ramp step.
* Their mean is the offset referred to v2.

.include $ROOT/benches/include/fixtures.inc
.include $ROOT/build/stimulus/clock_cmp_offset.inc

* A 0.6 mV step resolves the offset to about 0.2 mV rms, far below its sigma
.param ramp_start=-0.03 ramp_step=0.0006 cycles=100

vdd vdd 0 {vdd}
vpd pd 0 0

* Bias from the IP's own generator
xiref iref 0 iref_source
xbias iref pd vbp_dac vbc bias_gmc bias_ff bias_cmp vdd 0 bias
xgmcload bias_gmc bias_gmc 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
cvbp vbp_dac 0 1p
cvbc vbc 0 100f

* Clock through the IP's clock generator, rising at 1 ns + n 4 ns
xck ckpin 0 clock_source
xclkgen ckpin pd clk clkb vdd 0 clockgen

* v2 ramp through the Gm-C integrator's output impedance and C2
vinp inp 0 pwl(0 {0.35+ramp_start/2} 1n {0.35+ramp_start/2} {1n+cycles*4n} {0.35+(ramp_start+cycles*ramp_step)/2})
vinn inn 0 pwl(0 {0.35-ramp_start/2} 1n {0.35-ramp_start/2} {1n+cycles*4n} {0.35-(ramp_start+cycles*ramp_step)/2})
rsp inp v2p 1k
rsn inn v2n 1k
xc2p v2p 0 cap_cmim w=10u l=10u m=1
xc2n v2n 0 cap_cmim w=10u l=10u m=1

* Feed-forward stage on the summing nodes, its input at rest
vv1 v1 0 {vin_cm+0.05}
xff v1 v1 sump sumn 0 pd bias_ff vdd 0 ff_gm

xdut v2p v2n sump sumn clk clkb mp mn sp sn pd bias_cmp vdd 0 comparator

.options reltol=1e-3
.control
set num_threads=1

* Keep the 100 ps maximum step. With 1 ns the trip points moved by about 5 mV,
* since they depend on how far mp and mn recover from the last decision while
* CLK is low.
save v(mp) v(mn) v(v2p) v(v2n)
tran 100p 405n
let vd = v(mp)-v(mn)
let v2d = v(v2p)-v(v2n)

* Read the master's decision late in each CLK-high phase
let n = 1
let previous = -1
let trip_low = 1
let trip_high = 1
let found_low = 0
let found_high = 0
while n < 100
  let t_edge = 1n + n*4n
  let t_read = t_edge + 1.8n
  meas tran decision find vd at=$&t_read
  meas tran v2_edge find v2d at=$&t_edge
  if decision > 0
    if previous < 0
      if found_low = 0
        let trip_low = v2_edge - 0.0003
        let found_low = 1
      end
    else
      if found_high = 0
        let trip_high = v2_edge - 0.0006
        let found_high = 1
      end
    end
    let previous = 1
  else
    let previous = -1
  end
  let n = n + 1
end

* Withhold the figure unless both trip points lie inside the ramp
if found_low = 1
  if found_high = 1
    let offset_mv = (trip_low + trip_high) / 2 * 1000
    let trip_low_mv = trip_low * 1000
    let trip_high_mv = trip_high * 1000
    echo "trip_low_mv = $&trip_low_mv"
    echo "trip_high_mv = $&trip_high_mv"
    echo "offset_mv = $&offset_mv"
  end
end
.endc
.end
