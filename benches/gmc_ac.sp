* Gm-C integrator gain and unity-gain frequency

* supplies and controls
vdd vdd 0 {vdd}
vpd pd 0 0
vreset reset 0 0

* gmc bias mirror stand-in until the bias block lands
ibias vdd bias 10u

* shunt source, 100 ohm per side, differential AC at the corner's input common mode
vcm cm 0 {vin_cm+0.05}
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
rsp inp ip 100
rsn inn in 100
xint ip in v1p v1n reset 0 integrator1
xg v1p v1n v2p v2n reset pd bias vdd 0 gmc_integrator

* master input pair replica (sg13_lv_pmos 2u/0.5u, 6 uA tail) until the comparator lands
itail vdd mtail 6u
xmp sump v2p mtail vdd sg13_lv_pmos w=2u l=0.5u
xmn sumn v2n mtail vdd sg13_lv_pmos w=2u l=0.5u
vsump sump 0 0.2
vsumn sumn 0 0.2

.control
save v1p v1n v2p v2n
ac dec 40 1 10G

* take v2 over v1 so the passive stage's pole drops out
let gain = abs((v(v2p)-v(v2n))/(v(v1p)-v(v1n)))
meas ac a0 find gain at=10
meas ac fu when gain=1 fall=1
let a0db = 20*log10(a0)
let fum = fu/1e6
let pole = fu/a0/1e3
echo "dc_gain_db = $&a0db"
echo "unity_mhz = $&fum"
echo "pole_khz = $&pole"
.endc
.end
