Linear range of the comparator's master pair at v2
* With clk and clkb both low, the master latch and the ELD pair carry no
* current, so the master is a linear preamplifier from v2 to mp and mn. v2
* steps by 5 mV each way. The linear range is the smallest step, on either
* side, at which the incremental gain has fallen 5% below its value at zero.

.include $ROOT/benches/include/fixtures.inc

vdd vdd 0 {vdd}
vpd pd 0 0

* Bias from the IP's own generator
xiref iref 0 iref_source
xbias iref pd vbp_dac vbc bias_gmc bias_ff bias_cmp vdd 0 bias
xgmcload bias_gmc bias_gmc 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* Clocks held low
vclk clk 0 0
vclkb clkb 0 0

* v2 at the Gm-C integrator's output common mode
vinp v2p 0 dc 0.35
vinn v2n 0 dc 0.35

* Feed-forward stage on the summing nodes, its input at rest
vv1 v1 0 {vin_cm+0.05}
xff v1 v1 sump sumn 0 pd bias_ff vdd 0 ff_gm

xdut v2p v2n sump sumn clk clkb mp mn sp sn pd bias_cmp vdd 0 comparator

.control
set num_threads=1
let points = 61
let outs = vector(61)
let n = 0
while n < points
  let x = (n - 30) * 0.005
  alter vinp dc = 0.35 + x/2
  alter vinn dc = 0.35 - x/2
  op
  let outs[n] = v(mp) - v(mn)
  let n = n + 1
end

* Walk out from zero on each side until the gain drops 5%
let gain0 = (outs[31] - outs[29]) / 0.01
let range = 0.15
let n = 1
while n < 30
  let up = (outs[31 + n] - outs[29 + n]) / 0.01
  let down = (outs[31 - n] - outs[29 - n]) / 0.01
  if up < 0.95 * gain0
    if n * 0.005 < range
      let range = n * 0.005
    end
  end
  if down < 0.95 * gain0
    if n * 0.005 < range
      let range = n * 0.005
    end
  end
  let n = n + 1
end
let linear_range_mv = range * 1000
let gain_at_zero = gain0
echo "gain_at_zero = $&gain_at_zero"
echo "linear_range_mv = $&linear_range_mv"
.endc
.end
