* Gm-C integrator input offset at the shunt

* supplies and controls
vdd vdd 0 {vdd}
vpd pd 0 0
vreset reset 0 0

* gmc bias mirror stand-in until the bias block lands
ibias vdd bias 10u

* A bench servo drives the shunt input until v2p = v2n, so the input it holds is the offset.
vcm cm 0 {vin_cm+0.05}
eservo inp cm v2n v2p 100
rsp inp ip 100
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
op
let offset = (v(inp) - v(cm))*1e3
let residual = (v(v2p) - v(v2n))*1e3
echo "offset_mv = $&offset"
echo "v2_residual_mv = $&residual"
.endc
.end
