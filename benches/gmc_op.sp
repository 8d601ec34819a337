* Gm-C integrator operating point and headroom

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
vinp inp cm dc 0 ac 0.5
vinn inn cm dc 0 ac -0.5
rsp inp ip 100
rsn inn in 100
xint ip in v1p v1n reset 0 integrator1
vddg vddg 0 {vdd}
xg v1p v1n v2p v2n reset pd bias_gmc vddg 0 gmc_integrator
xff v1p v1n sump sumn 0 pd bias_ff vdd 0 ff_gm

* comparator as the load, master tracking (clk low)
vclk clk 0 0
vclkb clkb 0 {vdd}
xcmp v2p v2n sump sumn clk clkb mp mn sp sn pd bias_cmp vdd 0 comparator

.control
op

* headroom of the input pair (M17, M18) and the sinks (M19, M20)
let m17 = abs(@n.xg.xm17.nsg13_lv_pmos[vds]) - @n.xg.xm17.nsg13_lv_pmos[vdss]
let m18 = abs(@n.xg.xm18.nsg13_lv_pmos[vds]) - @n.xg.xm18.nsg13_lv_pmos[vdss]
let m19 = @n.xg.xm19.nsg13_lv_nmos[vds] - @n.xg.xm19.nsg13_lv_nmos[vdss]
let m20 = @n.xg.xm20.nsg13_lv_nmos[vds] - @n.xg.xm20.nsg13_lv_nmos[vdss]
let pair = (m17 + m18 - abs(m17 - m18))/2
let sink = (m19 + m20 - abs(m19 - m20))/2
let worst = (pair + sink - abs(pair - sink))/2
let pair_mv = pair*1e3
let sink_mv = sink*1e3
let worst_mv = worst*1e3

* headroom of the NMOS cascodes (M21, M22) and the loads (M23, M24)
let m21 = @n.xg.xm21.nsg13_lv_nmos[vds] - @n.xg.xm21.nsg13_lv_nmos[vdss]
let m22 = @n.xg.xm22.nsg13_lv_nmos[vds] - @n.xg.xm22.nsg13_lv_nmos[vdss]
let m23 = abs(@n.xg.xm23.nsg13_lv_pmos[vds]) - @n.xg.xm23.nsg13_lv_pmos[vdss]
let m24 = abs(@n.xg.xm24.nsg13_lv_pmos[vds]) - @n.xg.xm24.nsg13_lv_pmos[vdss]
let cascode_mv = (m21 + m22 - abs(m21 - m22))/2*1e3
let load_mv = (m23 + m24 - abs(m23 - m24))/2*1e3
let v2cm = (v(v2p)+v(v2n))/2
let foldv = (v(xg.f1)+v(xg.f2))/2
let idd = -(i(vdd) + i(vddg))*1e6
let gmc_idd = -i(vddg)*1e6
echo "pair_margin_mv = $&pair_mv"
echo "sink_margin_mv = $&sink_mv"
echo "vsd_margin_mv = $&worst_mv"
echo "cascode_margin_mv = $&cascode_mv"
echo "load_margin_mv = $&load_mv"
echo "v2_cm_v = $&v2cm"
echo "fold_v = $&foldv"
echo "idd_ua = $&idd"
echo "gmc_idd_ua = $&gmc_idd"

* low-frequency gain v2 over v1
ac lin 1 10 10
let gain = abs((v(v2p)-v(v2n))/(v(v1p)-v(v1n)))
let gaindb = 20*log10(gain)
echo "dc_gain_db = $&gaindb"
.endc
.end
