* Front-end noise at the shunt, an estimate from .noise

* The modulator is clocked, so every figure here is a .noise estimate of a
* held state: the front end with the comparator tracking, and the DAC held on.
* KLU gives wrong .noise results, so the deck keeps the sparse solver.
.options sparse

.include $ROOT/benches/include/fixtures.inc

* supplies and controls
vdd vdd 0 {vdd}
vpd pd 0 0
vreset reset 0 0

* front end from the shunt, 100 ohm per side, with its own bias generator
xiref iref 0 iref_source
xbias iref pd vbp_dac vbc bias_gmc bias_ff bias_cmp vdd 0 bias
cvbp vbp_dac 0 1p
cvbc vbc 0 100f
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
xcmp v2p v2n sump sumn clk clkb mp mn sp_l sn_l pd bias_cmp vdd 0 comparator

* DAC with its own bias generator, held on into v1n (clock high, decision +1)
xirefd irefd 0 iref_source
xbiasd irefd pd vbpd vbcd bias_gmcd bias_ffd bias_cmpd vdd 0 bias
xgloadd bias_gmcd bias_gmcd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xfloadd bias_ffd bias_ffd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xcloadd bias_cmpd bias_cmpd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
vclkd clkd 0 {vdd}
vclkbd clkbd 0 0
vdpd dpd 0 dc {vdd} ac 1
vdnd dnd 0 0
xdac dpd dnd clkd clkbd v1pd v1nd vbpd vbcd pd vdd 0 dac

* DAC outputs held at the integrator common mode, the current into v1n sensed
vv1pd v1pd 0 {vin_cm+0.05}
vv1nd v1nd 0 {vin_cm+0.05}
hsense isense 0 vv1nd 1

* Start the DAC's bias near its working state, which the -40 C corners need
.options itl1=1000
.nodeset v(irefd)={vdd-0.66} v(vbpd)={vdd-0.66} v(xbiasd.ref_s)={vdd-0.15}
.nodeset v(xdac.deg)={vdd-0.15} v(xdac.src)={vdd-0.5} v(xdac.top)={vdd-0.56}

* temperature as a node, for the thermal floor below
btemp ntemp 0 v=temper

.control
op
let idac = i(vv1nd)
let idac_ua = idac*1e6
let tkelvin = v(ntemp) + 273.15
set tkelvin = "$&tkelvin"
echo "idac_ua = $&idac_ua"

* Withhold every figure when the DAC's operating point has it off
if idac < 100e-6
  echo "noise: DAC operating point failed, $&idac_ua uA"
else
  * whole front end at v2, referred to the shunt
  noise v(v2p,v2n) vsig dec 1 100k 100k
  let spot = inoise_spectrum
  let fkhz = frequency/1e3
  set front = "$&spot"
  echo "frequency_khz = $&fkhz"

  * input network alone, seen at v1 and referred to the shunt
  noise v(v1p,v1n) vsig dec 1 100k 100k
  let spot = inoise_spectrum
  set network = "$&spot"

  * DAC current into v1n, times Rsrc + Rin and the 50% duty
  noise v(isense) vdpd dec 1 100k 100k
  let spot = onoise_spectrum*1.6e3*sqrt(0.5)
  set dac = "$&spot"

  * Rsrc and Rin make at least 4kT over 2 x 1.2 kohm unless a poly resistor is silent
  let floor = sqrt(4*1.380649e-23*$tkelvin*2400)
  let network = $network
  if network < floor
    echo "noise: input network below its thermal floor, a poly resistor makes no noise"
  else
    let noise_nv = sqrt($front^2 + $dac^2)*1e9
    let front_nv = $front*1e9
    let input_nv = $network*1e9
    let gmc_nv = sqrt($front^2 - $network^2)*1e9
    let dac_nv = $dac*1e9
    echo "noise_nv = $&noise_nv"
    echo "front_nv = $&front_nv"
    echo "input_nv = $&input_nv"
    echo "gmc_nv = $&gmc_nv"
    echo "dac_nv = $&dac_nv"
  end
end
.endc
.end
