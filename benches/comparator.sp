Comparator conditional trip points and regeneration time
* The slave drives the ELD pair, so each decision is sign(v2 - e*d(n-1)) and
* the comparator has one trip point for each previous decision. Both are
* found by bisection with the previous decision forced by a large input, and
* the regeneration is timed 1 mV beyond each, in cycles whose previous
* decision is checked.

.include $ROOT/benches/include/fixtures.inc
.include $ROOT/build/stimulus/clock_comparator.inc
.param xval=0 sprev=1

vdd vdd 0 {vdd}
vpd pd 0 0

* Bias from the IP's own generator
xiref iref 0 iref_source
xbias iref pd vbp_dac vbc bias_gmc bias_ff bias_cmp vdd 0 bias
xgmcload bias_gmc bias_gmc 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
cvbp vbp_dac 0 1p
cvbc vbc 0 100f

* Clock through the IP's clock generator, rising at 1, 5 and 9 ns
xck ckpin 0 clock_source
xclkgen ckpin pd clk clkb vdd 0 clockgen

* v2 through the Gm-C integrator's output impedance and C2
vinp inp 0 pwl(0 {0.35+sprev*0.025} 6n {0.35+sprev*0.025} 6.1n {0.35+xval/2})
vinn inn 0 pwl(0 {0.35-sprev*0.025} 6n {0.35-sprev*0.025} 6.1n {0.35-xval/2})
rsp inp v2p 1k
rsn inn v2n 1k
xc2p v2p 0 cap_cmim w=10u l=10u m=1
xc2n v2n 0 cap_cmim w=10u l=10u m=1

* Feed-forward stage on the summing nodes, its input at rest
vv1 v1 0 {vin_cm+0.05}
xff v1 v1 sump sumn 0 pd bias_ff vdd 0 ff_gm

xdut v2p v2n sump sumn clk clkb mp mn sp sn pd bias_cmp vdd 0 comparator

.control
set num_threads=1
* Declare every vector before the first run, so that each lives in the
* constant plot and is seen again after each new transient.
let trips = vector(2)
let ok = 1
let lo = 0
let hi = 0
let mid = 0
let k = 0
let idx = 0
let x = 0
let net_mv = 0
let treg = 0
let regmax = 0
let half = 0
let trip_pos_mv = 0
let trip_neg_mv = 0
let step_mv = 0
let tq = 0

* Find the trip point that follows each previous decision
let idx = 0
foreach s 1 -1
  let lo = -0.06
  let hi = 0.06
  alterparam sprev = $s
  let k = 0
  while k < 13
    let mid = (lo+hi)/2
    alterparam xval = $&mid
    reset
    tran 5p 10.2n
    let vd = v(mp)-v(mn)
    meas tran dec find vd at=10.2n
    if dec > 0
      let hi = mid
    else
      let lo = mid
    end
    let k = k + 1
  end
  let trips[idx] = (lo+hi)/2
  let idx = idx + 1
end
let trip_pos_mv = trips[0]*1000
let trip_neg_mv = trips[1]*1000
let step_mv = (hi-lo)*1000
echo "trip_pos_mv = $&trip_pos_mv"
echo "trip_neg_mv = $&trip_neg_mv"
echo "trip_resolution_mv = $&step_mv"

* Time 1 mV beyond each trip point, checking the previous decision
let regmax = 0
let idx = 0
foreach s 1 -1
  foreach o 1 -1
    alterparam sprev = $s
    let x = trips[idx] + $o*0.001
    alterparam xval = $&x
    reset
    tran 5p 10.6n
    let vd = v(mp)-v(mn)
    let half = v(vdd)[0]/2
    meas tran dprev find vd at=6.9n
    meas tran tclk when v(clk)=$&half rise=3
    let tq = 0
    if $o > 0
      meas tran tq when vd=0.6 rise=1 from=9n
    else
      meas tran tq when vd=-0.6 fall=1 from=9n
    end
    let net_mv = (x - trips[idx])*1000
    if tq <= tclk
      echo "case previous $s, overdrive $&net_mv mV: the output never reached 0.6 V"
      let ok = 0
    end
    let treg = (tq - tclk)*1e9
    echo "case previous $s, overdrive $&net_mv mV: previous output $&dprev V, regeneration $&treg ns"
    if dprev*$s < 0.3
      echo "case previous $s: the previous decision did not match"
      let ok = 0
    end
    if treg > regmax
      let regmax = treg
    end
  end
  let idx = idx + 1
end
if ok = 0
  let regmax = 1000
end
echo "regen_ns = $&regmax"
.endc
.end
