* Gm-C integrator gain and unity-gain frequency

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

* shunt source, 100 ohm per side, differential AC at the corner's input common mode
vcm cm 0 {vin_cm+0.05}
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
rsp inp ip 100
rsn inn in 100
xint ip in v1p v1n reset 0 integrator1
xg v1p v1n v2p v2n reset pd bias_gmc vdd 0 gmc_integrator
xff v1p v1n sump sumn 0 pd bias_ff vdd 0 ff_gm

* comparator as the load, master tracking (clk low)
vclk clk 0 0
vclkb clkb 0 {vdd}
xcmp v2p v2n sump sumn clk clkb mp mn sp sn pd bias_cmp vdd 0 comparator

.control
save v1p v1n v2p v2n
ac dec 40 1 10G

* take v2 over v1 so the passive stage's pole drops out
let h = (v(v2p)-v(v2n))/(v(v1p)-v(v1n))
let gain = abs(h)
let phase = 180/pi*cph(h)
meas ac a0 find gain at=10
meas ac fu when gain=1 fall=1
meas ac phu find phase at=fu
let a0db = 20*log10(a0)
let fum = fu/1e6
let pole = fu/a0/1e3
let excess = -90 - phu
echo "dc_gain_db = $&a0db"
echo "unity_mhz = $&fum"
echo "pole_khz = $&pole"
echo "excess_phase_deg = $&excess"
.endc
.end
