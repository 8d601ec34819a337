* Feed-forward transconductor operating point and Gff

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
xff v1p v1n ffp ffn 0 pd bias_ff vdd 0 ff_gm

* zero-volt sources read the currents into the summing nodes
vmeasp ffp sump 0
vmeasn ffn sumn 0

* Gm-C inputs held at rest, so that v2 keeps its operating point and does not
* integrate the test signal into the master pair's currents
vrest rest 0 {vin_cm+0.05}
xg rest rest v2p v2n reset pd bias_gmc vdd 0 gmc_integrator

* comparator summing nodes as the load, master tracking (clk low)
vclk clk 0 0
vclkb clkb 0 {vdd}
xcmp v2p v2n sump sumn clk clkb mp mn sp sn pd bias_cmp vdd 0 comparator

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
