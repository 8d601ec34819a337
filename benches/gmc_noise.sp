* Front-end noise referred to the shunt

* supplies and controls
vdd vdd 0 {vdd}
vpd pd 0 0
vreset reset 0 0

* gmc bias mirror stand-in until the bias block lands
ibias vdd bias 10u

* shunt source, 100 ohm per side; vsig is the differential input
vcm cm 0 {vin_cm+0.05}
vsig sp cm dc 0 ac 1
rsp sp ip 100
rsn cm in 100
xint ip in v1p v1n reset 0 integrator1
xg v1p v1n v2p v2n reset pd bias vdd 0 gmc_integrator

* master input pair replica (sg13_lv_pmos 2u/0.5u, 6 uA tail) until the comparator lands
itail vdd mtail 6u
xmp sump v2p mtail vdd sg13_lv_pmos w=2u l=0.5u
xmn sumn v2n mtail vdd sg13_lv_pmos w=2u l=0.5u
vsump sump 0 0.2
vsumn sumn 0 0.2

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
