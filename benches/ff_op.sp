* Feed-forward transconductor operating point and Gff

* supplies and controls
vdd vdd 0 {vdd}
vpd pd 0 0
vreset reset 0 0

* ff_gm bias mirror stand-in until the bias block lands
ibias vdd bias 5u

* shunt source, 100 ohm per side, differential AC at the corner's input common mode
vcm cm 0 {vin_cm+0.05}
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
rsp inp ip 100
rsn inn in 100
xint ip in v1p v1n reset 0 integrator1
xff v1p v1n ffp ffn pd bias vdd 0 ff_gm

* zero-volt sources read the currents into the summing nodes
vmeasp ffp sump 0
vmeasn ffn sumn 0

* Summing-node replica until the comparator lands: a 40 uA sink and an NMOS common-gate
* cascode (4u/0.5u) into an rppd load, its gate set by a replica diode so the node sits at 0.2 V.
isinkp sump 0 40u
isinkn sumn 0 40u
xcasp outp cg sump 0 sg13_lv_nmos w=4u l=0.5u
xcasn outn cg sumn 0 sg13_lv_nmos w=4u l=0.5u
rloadp vdd outp 20k
rloadn vdd outn 20k
irep vdd cg 20u
xrep cg cg ref 0 sg13_lv_nmos w=4u l=0.5u
vref ref 0 0.2

.control
op

* headroom of the pair and its tails
let m11 = abs(@n.xff.xm11.nsg13_lv_pmos[vds]) - @n.xff.xm11.nsg13_lv_pmos[vdss]
let m12 = abs(@n.xff.xm12.nsg13_lv_pmos[vds]) - @n.xff.xm12.nsg13_lv_pmos[vdss]
let worst = (m11 + m12 - abs(m11 - m12))/2
let worst_mv = worst*1e3
let idcp = i(vmeasp)*1e6
let idcn = i(vmeasn)*1e6
let idc = (idcp + idcn)/2
let vsum = v(sump)
let vgate = (v(xff.gp) + v(xff.gn))/2
echo "vsd_margin_mv = $&worst_mv"
echo "idc_ua = $&idc"
echo "idc_p_ua = $&idcp"
echo "idc_n_ua = $&idcn"
echo "sum_node_v = $&vsum"
echo "gate_bias_v = $&vgate"

* transconductance above the coupling corner, and the corner itself
ac dec 20 1k 100Meg
let gff = abs((i(vmeasp) - i(vmeasn))/(v(v1p) - v(v1n)))
meas ac gffmid find gff at=1e6
let half = gffmid/sqrt(2)
meas ac fhp when gff=half rise=1
let gffms = gffmid*1e3
let hpk = fhp/1e3
echo "gff_ms = $&gffms"
echo "hp_corner_khz = $&hpk"
.endc
.end
