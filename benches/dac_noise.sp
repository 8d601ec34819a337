DAC output current noise with its bias line

* supplies and reference
Vdd vdd 0 {vdd}
Vref ref06 0 DC 0.6 AC 1
XRref ref06 ref_s 0 rppd w=0.5u l=590.5u m=1 b=0
Vsense ref_s 0 0
Fref iref 0 Vsense 1
Vpd pd 0 0

* DAC held on into v1n: clock high, decision +1
Vclk clk 0 {vdd}
Vclkb clkb 0 0
Vdp dp 0 {vdd}
Vdn dn 0 0

* blocks
Xbias iref pd vbp vbc bias_gmc bias_ff bias_cmp vdd 0 bias
Xdac dp dn clk clkb v1p v1n vbp vbc pd vdd 0 dac

* bias loads, the receiving blocks' NMOS diodes
XMgmc bias_gmc bias_gmc 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XMff bias_ff bias_ff 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XMcmp bias_cmp bias_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* outputs held at the integrator common mode; the current into v1n is sensed as a voltage
Vv1p v1p 0 {vin_cm+0.05}
Vv1n v1n 0 {vin_cm+0.05}
Hsense isense 0 Vv1n 1

* A 1 Tohm shunt on every node and a start near the biased state let the
* operating point converge at -40 C, where gmin and source stepping both fail.
.options itl1=1000 gminsteps=50 rshunt=1e12
.nodeset v(vbp)={vdd-0.66} v(iref)={vdd-0.66} v(xbias.ref_s)={vdd-0.15}
.nodeset v(xdac.deg)={vdd-0.15} v(xdac.src)={vdd-0.5} v(xdac.top)={vdd-0.56}

.control
op
let idac = i(Vv1n)
let idac_ua = idac*1e6
echo "idac_ua = $&idac_ua"

* skip the figures when the operating point has the DAC off
if idac < 100e-6
  echo "dac_noise: operating point failed, DAC current $&idac_ua uA"
else
  noise v(isense) Vref dec 1 100k 100k
  setplot noise1
  let in_pa = onoise_spectrum*1e12
  let vn_nv = 1.6e3*onoise_spectrum*sqrt(0.5)*1e9
  echo "in_100k_pa = $&in_pa"
  echo "vn_dac_100k_nv = $&vn_nv"
end
.endc
.end
