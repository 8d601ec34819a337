* Gm-C common-mode start-up from power-down

.include $ROOT/benches/include/fixtures.inc

* supplies; pd falls at 10 ns, reset follows 160 ns later
vdd vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 10n {vdd} 10.05n 0)
vreset reset 0 pwl(0 {vdd} 170n {vdd} 170.05n 0)

* bias from the IP's own generator, waking with pd
xiref iref 0 iref_source
xbias iref pd vbp_dac vbc bias_gmc bias_ff bias_cmp vdd 0 bias
cvbp vbp_dac 0 1p
cvbc vbc 0 100f

* shunt source, 100 ohm per side, at the corner's input common mode
vcm cm 0 {vin_cm+0.05}
rsp cm ip 100
rsn cm in 100
xint ip in v1p v1n reset 0 integrator1
xg v1p v1n v2p v2n reset pd bias_gmc vdd 0 gmc_integrator
xff v1p v1n sump sumn reset pd bias_ff vdd 0 ff_gm

* comparator as the load, master tracking (clk low)
vclk clk 0 0
vclkb clkb 0 {vdd}
xcmp v2p v2n sump sumn clk clkb mp mn sp sn pd bias_cmp vdd 0 comparator

* bench switches hold both outputs at one rail while pd is high
vrail rail 0 0
sholdp v2p rail pd 0 hold
sholdn v2n rail pd 0 hold
.model hold sw vt=0.5 vh=0.05 ron=100 roff=1e13

.control
save v2p v2n vdd

* outputs held at vdd
op
let vddval = v(vdd)
alter vrail dc = vddval
tran 50p 700n
let cm = (v(v2p)+v(v2n))/2
meas tran final avg cm from=600n to=700n
let err = abs(cm - final)
meas tran settle when err=0.01 fall=last
let high_ns = settle*1e9 - 10
set high = "$&high_ns"

* outputs held at vss
alter vrail dc = 0
tran 50p 700n
let cm = (v(v2p)+v(v2n))/2
meas tran final avg cm from=600n to=700n
let err = abs(cm - final)
meas tran settle when err=0.01 fall=last
let low_ns = settle*1e9 - 10
let worst = ($high + low_ns + abs($high - low_ns))/2
echo "cm_settle_high_ns = $high"
echo "cm_settle_low_ns = $&low_ns"
echo "cm_settle_ns = $&worst"
echo "v2_cm_final_v = $&final"
.endc
.end
