Loop weights: feed-forward and v2 weights against the ELD
* The loop design states the weights of the feed-forward path (A) and of v2
* (B) in units of the quantizer step, which the ELD trip points set (e =
* 0.775 by definition). Each part is simulated on its own:
*   q1     one DAC pulse over the capacitance at v1, Idac T/2 / (2 Cd + Ccm),
*          where a current between v1p and v1n sees Cd + Ccm/2
*   g      feed-forward over v2 gain of the master preamplifier at 1 MHz,
*          latch and ELD pair off (clk and clkb low)
*   wu     the Gm-C integrator's unity-gain frequency, loaded by the comparator
*   e_v2   half the distance of the two conditional trip points, from a v2
*          ramp through the clocked comparator as in cmp_offset
* A = g q1 / Uv and B = 2 wu T q1 / Uv with Uv = e_v2 / 0.775. The bench
* prints them over the design's 0.829 and 0.433.

.include $ROOT/benches/include/fixtures.inc
.include $ROOT/build/stimulus/clock_cmp_offset.inc
.param ramp_start=-0.03 ramp_step=0.0003 cycles=200

vdd vdd 0 {vdd}
vpd pd 0 0
vzero zero 0 0

* Capacitance at v1: the passive integrator from the shunt, AC current in
vcmb cmb 0 {vin_cm}
rbp cmb ibp 100
rbn cmb ibn 100
xintb ibp ibn v1pb v1nb zero 0 integrator1
iacb v1nb v1pb dc 0 ac 1

* DAC current from its own supply, clocks held
xirefd irefd 0 iref_source
xbiasd irefd pd vbpd vbcd bias_gmcd bias_ffd bias_cmpd vdd 0 bias
xgloadd bias_gmcd bias_gmcd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xfloadd bias_ffd bias_ffd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
xcloadd bias_cmpd bias_cmpd 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
* The current leaves through v1 or through the DAC's vss pin, whichever way
* the held clock steers it, and both are read
vdpd dpd 0 {vdd}
vdnd dnd 0 0
vclkd clkd 0 {vdd}
vclkbd clkbd 0 0
vv1d v1d 0 {vin_cm+0.05}
vvssd vssd 0 0
xdacd dpd dnd clkd clkbd v1d v1d vbpd vbcd pd vdd vssd dac

* Preamplifier gains from v1 and from v2 at 1 MHz
xirefa irefa 0 iref_source
xbiasa irefa pd vbpa vbca bias_gmca bias_ffa bias_cmpa vdd 0 bias
xgloada bias_gmca bias_gmca 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
cvbpa vbpa 0 1p
vcma cma 0 {vin_cm+0.05}
vv1pa v1pa cma dc 0 ac 0.5
vv1na v1na cma dc 0 ac -0.5
xffa v1pa v1na sumpa sumna zero pd bias_ffa vdd 0 ff_gm
vv2pa v2pa 0 dc 0.35 ac 0
vv2na v2na 0 dc 0.35 ac 0
xcmpa v2pa v2na sumpa sumna zero zero mpa mna spa sna pd bias_cmpa vdd 0 comparator

* Gm-C integrator loaded by the comparator and the feed-forward stage
xirefc irefc 0 iref_source
xbiasc irefc pd vbpc vbcc bias_gmcc bias_ffc bias_cmpc vdd 0 bias
cvbpc vbpc 0 1p
vcmc cmc 0 {vin_cm+0.05}
vv1pc v1pc cmc dc 0 ac 0.5
vv1nc v1nc cmc dc 0 ac -0.5
xgc v1pc v1nc v2pc v2nc zero pd bias_gmcc vdd 0 gmc_integrator
xffc v1pc v1nc sumpc sumnc zero pd bias_ffc vdd 0 ff_gm
xcmpc v2pc v2nc sumpc sumnc zero zero mpc mnc spc snc pd bias_cmpc vdd 0 comparator

* Clocked comparator with a v2 ramp, as in cmp_offset
xiref iref 0 iref_source
xbias iref pd vbp_dac vbc bias_gmc bias_ff bias_cmp vdd 0 bias
xgmcload bias_gmc bias_gmc 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
cvbp vbp_dac 0 1p
cvbc vbc 0 100f
xck ckpin 0 clock_source
xclkgen ckpin pd clk clkb vdd 0 clockgen
vinp inp 0 pwl(0 {0.35+ramp_start/2} 1n {0.35+ramp_start/2} {1n+cycles*4n} {0.35+(ramp_start+cycles*ramp_step)/2})
vinn inn 0 pwl(0 {0.35-ramp_start/2} 1n {0.35-ramp_start/2} {1n+cycles*4n} {0.35-(ramp_start+cycles*ramp_step)/2})
rsp inp v2p 1k
rsn inn v2n 1k
xc2p v2p 0 cap_cmim w=10u l=10u m=1
xc2n v2n 0 cap_cmim w=10u l=10u m=1
vv1 v1 0 {vin_cm+0.05}
xff v1 v1 sump sumn 0 pd bias_ff vdd 0 ff_gm
xdut v2p v2n sump sumn clk clkb mp mn sp sn pd bias_cmp vdd 0 comparator

.options reltol=1e-3
.control
set num_threads=1
* Declare every vector before the first run, so that each lives in the
* constant plot and is seen again after each new analysis.
let idac = 0
let cv1 = 0
let gff = 0
let g = 0
let wu = 0
let q1 = 0
let previous = -1
let trip_low = 1
let trip_high = 1
let found_low = 0
let found_high = 0
let n = 1
let t_edge = 0
let t_read = 0

* DAC current and capacitance at v1
op
let idac = abs(i(vv1d)) + abs(i(vvssd))
ac lin 1 1meg 1meg
let cv1 = imag(1/(v(v1pb)-v(v1nb))) / (2*pi*1e6)
let q1 = idac * 2e-9 / (2 * cv1)
let wu = abs(v(v2pc)-v(v2nc)) * 2*pi*1e6
let gff = abs(v(mpa)-v(mna))

* The same preamplifier with v2 driven in place of v1
alter vv1pa ac = 0
alter vv1na ac = 0
alter vv2pa ac = 0.5
alter vv2na ac = -0.5
ac lin 1 1meg 1meg
let g = gff / abs(v(mpa)-v(mna))

* Conditional trip points from the ramp
tran 100p 805n
let vd = v(mp)-v(mn)
let v2d = v(v2p)-v(v2n)
while n < 200
  let t_edge = 1n + n*4n
  let t_read = t_edge + 1.8n
  meas tran decision find vd at=$&t_read
  meas tran v2_edge find v2d at=$&t_edge
  if decision > 0
    if previous < 0
      if found_low = 0
        let trip_low = v2_edge - 0.00015
        let found_low = 1
      end
    else
      if found_high = 0
        let trip_high = v2_edge - 0.0003
        let found_high = 1
      end
    end
    let previous = 1
  else
    let previous = -1
  end
  let n = n + 1
end

* Withhold the weights unless both trip points lie inside the ramp
if found_low = 1
  if found_high = 1
    let e_v2 = (trip_high - trip_low) / 2
    let uv = e_v2 / 0.775
    let a_weight = g * q1 / uv
    let b_weight = 2 * wu * 4e-9 * q1 / uv
    let a_rel = a_weight / 0.829
    let b_rel = b_weight / 0.433
    let idac_ua = idac * 1e6
    let cv1_pf = cv1 * 1e12
    let q1_mv = q1 * 1e3
    let fu_mhz = wu / (2*pi*1e6)
    let e_mv = e_v2 * 1e3
    echo "idac_ua = $&idac_ua"
    echo "cv1_pf = $&cv1_pf"
    echo "q1_mv = $&q1_mv"
    echo "ff_weight = $&g"
    echo "gmc_fu_mhz = $&fu_mhz"
    echo "eld_trip_mv = $&e_mv"
    echo "a_weight = $&a_weight"
    echo "b_weight = $&b_weight"
    echo "a_rel = $&a_rel"
    echo "b_rel = $&b_rel"
  end
end
.endc
.end
