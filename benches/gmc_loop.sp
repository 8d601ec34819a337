* Gm-C common-mode loop gain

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

* shunt source, 100 ohm per side, at the corner's input common mode
vcm cm 0 {vin_cm+0.05}
rsp cm inp 100
rsn cm inn 100
xint inp inn v1p v1n reset 0 integrator1
xg v1p v1n v2p v2n reset pd bias_gmc vdd 0 gmc_integrator
xff v1p v1n sump sumn 0 pd bias_ff vdd 0 ff_gm

* comparator as the load, master tracking (clk low)
vclk clk 0 0
vclkb clkb 0 {vdd}
xcmp v2p v2n sump sumn clk clkb mp mn sp sn pd bias_cmp vdd 0 comparator

* common-mode test current into both outputs
itp 0 v2p dc 0 ac 1
itn 0 v2n dc 0 ac 1

* The loop is internal to the cell, so it is opened by shorting the CMFB output (the load gates)
* to AC ground with a large capacitor. Z_cl/Z_ol = 1/(1+T) then gives the return ratio T (Blackman).
ckill xg.vcmfb 0 1e-18

.control
save v2p v2n
ac dec 40 1k 10G
let zcl = (v(v2p)+v(v2n))/2
alter ckill 1
ac dec 40 1k 10G
let zol = (v(v2p)+v(v2n))/2
let loop = zol/ac1.zcl - 1
let loopmag = abs(loop)
let loopph = 180/pi*cph(loop)
meas ac t0 find loopmag at=1e3
meas ac fu when loopmag=1 fall=1
meas ac phu find loopph at=fu
let pm = 180 + phu
let fum = fu/1e6
let t0db = 20*log10(t0)
echo "dc_loop_gain_db = $&t0db"
echo "unity_mhz = $&fum"
echo "phase_margin_deg = $&pm"
.endc
.end
