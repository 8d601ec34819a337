DAC pair offset from mismatch

* supplies and reference
Vdd vdd 0 {vdd}
Vdump vss_dac 0 0
Vref ref06 0 0.6
XRref ref06 ref_s 0 rppd w=0.5u l=590.5u m=1 b=0
Vsense ref_s 0 0
Fref iref 0 Vsense 1
Vpd pd 0 0

* 250 MHz bench clock, 50 ps edges, 1 ps rms jitter, 50 ohm source
.include $ROOT/build/stimulus/clock_dac.inc
Xclock clk_in 0 clock_source

* slave outputs, alternating decisions through 10 kohm
Vsp sp_src 0 PWL(0 0.3 0.05n 0.3 0.25n {vdd-0.15} 2.05n {vdd-0.15} 2.3n {vdd} 4.05n {vdd} 4.25n {vdd-0.15} 6.05n {vdd-0.15} 6.3n 0.3 8.05n 0.3) r=0.05n td=1.025n
Vsn sn_src 0 PWL(0 {vdd} 0.05n {vdd} 0.25n {vdd-0.15} 2.05n {vdd-0.15} 2.3n 0.3 4.05n 0.3 4.25n {vdd-0.15} 6.05n {vdd-0.15} 6.3n {vdd} 8.05n {vdd}) r=0.05n td=1.025n
Rsp sp_src sp 10k
Rsn sn_src sn 10k

* blocks
Xclk clk_in pd clk clkb vdd 0 clockgen
Xhold sp sn clk clkb dp dn dout vdd 0 hold_retime
Xbias iref pd vbp vbc bias_gmc bias_ff bias_cmp vdd 0 bias
Xdac dp dn clk clkb v1p_dac v1n_dac vbp vbc pd vdd vss_dac dac

* bias loads, the receiving blocks' NMOS diodes
XMgmc bias_gmc bias_gmc 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XMff bias_ff bias_ff 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1
XMcmp bias_cmp bias_cmp 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* comparator clock load of about 20 fF per phase, a replica of its NMOS tail switch and PMOS reset switches
XMct clk 0 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMcr vdd clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMctb clkb 0 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMcrb vdd clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* current meters into the integrator
Vap v1p_dac v1p 0
Van v1n_dac v1n 0

* passive integrator behind a 100 ohm shunt source on each side, reset released
Vcm cm 0 {vin_cm}
Rsrcp cm inp 100
Rsrcn cm inn 100
Vreset reset 0 0
Xint inp inn v1p v1n reset 0 integrator1
.ic v(v1p)={vin_cm+0.05} v(v1n)={vin_cm+0.05}

* A start near the biased state, as in dac_noise, lets the operating point
* converge at slow_cold for every sample (sample 23 stopped with its time
* step too small without it).
.nodeset v(vbp)={vdd-0.66} v(iref)={vdd-0.66} v(xbias.ref_s)={vdd-0.15}
.nodeset v(xdac.deg)={vdd-0.15} v(xdac.src)={vdd-0.5} v(xdac.top)={vdd-0.56}

* settle for 16 ns, then average over eight whole cycles
* The common-mode charge of a cycle sets the settling. After 16 ns at tt it is
* within its cycle-to-cycle scatter of 0.05%. The pair's offset settles in 8 ns.
.tran 500p 51n
.save i(Vap) i(Van)

.control
run
meas tran qp integ i(Vap) from=19n to=51n
meas tran qn integ i(Van) from=19n to=51n
let offset = 1.6e3*(qp-qn)/32e-9*1e3
echo "offset_mv = $&offset"
.endc
.end
