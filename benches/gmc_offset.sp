* Gm-C integrator input offset at the shunt

.include $ROOT/benches/include/fixtures.inc

* supplies and controls
vdd vdd 0 {vdd}
vpd pd 0 0
vreset reset 0 0

* bias from the IP's own generator
xiref iref 0 iref_source
xbias iref pd vbp_dac vbc bias_gmc bias_ff bias_cmp vdd 0 bias
cvbp vbp_dac 0 1p
cvbc vbc 0 100f

* A bench servo drives the shunt input until v2p = v2n, so the input it holds is the offset.
vcm cm 0 {vin_cm+0.05}
eservo inp cm v2n v2p 100
rsp inp ip 100
rsn cm in 100
xint ip in v1p v1n reset 0 integrator1
xg v1p v1n v2p v2n reset pd bias_gmc vdd 0 gmc_integrator
xff v1p v1n sump sumn 0 pd bias_ff vdd 0 ff_gm

* comparator as the load, master tracking (clk low)
vclk clk 0 0
vclkb clkb 0 {vdd}
xcmp v2p v2n sump sumn clk clkb mp mn sp sn pd bias_cmp vdd 0 comparator

.control
op
let offset = (v(inp) - v(cm))*1e3
let residual = (v(v2p) - v(v2n))*1e3
echo "offset_mv = $&offset"
echo "v2_residual_mv = $&residual"
.endc
.end
