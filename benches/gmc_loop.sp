* Gm-C common-mode loop gain

* supplies and controls
vdd vdd 0 {vdd}
vpd pd 0 0
vreset reset 0 0

* gmc bias mirror stand-in until the bias block lands
ibias vdd bias 10u

* shunt source, 100 ohm per side, at the corner's input common mode
vcm cm 0 {vin_cm+0.05}
rsp cm inp 100
rsn cm inn 100
xint inp inn v1p v1n reset 0 integrator1
xg v1p v1n v2p v2n reset pd bias vdd 0 gmc_integrator

* master input pair replica (sg13_lv_pmos 2u/0.5u, 6 uA tail) until the comparator lands
itail vdd mtail 6u
xmp sump v2p mtail vdd sg13_lv_pmos w=2u l=0.5u
xmn sumn v2n mtail vdd sg13_lv_pmos w=2u l=0.5u
vsump sump 0 0.2
vsumn sumn 0 0.2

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
