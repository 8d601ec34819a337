* Front-end noise referred to the shunt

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

* shunt source, 100 ohm per side; vsig is the differential input
vcm cm 0 {vin_cm+0.05}
vsig sp cm dc 0 ac 1
rsp sp ip 100
rsn cm in 100
xint ip in v1p v1n reset 0 integrator1
xg v1p v1n v2p v2n reset pd bias_gmc vdd 0 gmc_integrator
xff v1p v1n sump sumn 0 pd bias_ff vdd 0 ff_gm

* comparator as the load, master tracking (clk low)
vclk clk 0 0
vclkb clkb 0 {vdd}
xcmp v2p v2n sump sumn clk clkb mp mn slp sln pd bias_cmp vdd 0 comparator

.control
* whole front end, referred through the RC to the shunt
* points 20 and 40 of the grid fall exactly on 100 kHz and 1 MHz
noise v(v2p,v2n) vsig dec 20 10k 10Meg
setplot noise1
let vn = inoise_spectrum*1e9
let front100k = vn[20]
let front1m = vn[40]
let fcheck = frequency[20]*10 + frequency[40]

* input network alone, seen at v1; its square is taken off the total to leave the Gm-C share
noise v(v1p,v1n) vsig dec 20 10k 10Meg
setplot noise3
let net100k = inoise_spectrum[20]*1e9
let gmc100k = sqrt(noise1.front100k^2 - net100k^2)
let front100k = noise1.front100k
let front1m = noise1.front1m

echo "vn_front_100k_nv = $&front100k"
echo "vn_front_1m_nv = $&front1m"
echo "vn_network_100k_nv = $&net100k"
echo "vn_gmc_100k_nv = $&gmc100k"
let fcheck = noise1.fcheck/1e6
echo "grid_check_mhz = $&fcheck"
.endc
.end
