DAC pulse charge from the clock pin

* supplies and reference
Vdd vdd 0 {vdd}
Vdump vss_dac 0 0
Vref ref06 0 0.6
* the reference: a kit rppd of 300 kohm at tt by the kit model, 2.000 uA
XRref ref06 ref_s 0 rppd w=0.5u l=590.5u m=1 b=0
Vsense ref_s 0 0
Fref iref 0 Vsense 1

* power-down: low from time zero in the first run; in the second run high
* at the operating point, the state after a long sleep, and low from 20 ns,
* as at the start of every burst
.param pdon=0
Vpd pd 0 PWL(0 {pdon*vdd} 20n {pdon*vdd} 20.05n 0)

* 250 MHz clock, 50 ps edges, 50 ohm source
* The clock has no jitter here, because this bench measures each pulse's
* charge to 0.1%, and 1 ps of jitter would move it by 0.05%.
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
Rclk clk_src clk_in 50

* slave outputs, pattern --++++-- through 10 kohm, so that v1 swings about its mean
Vsp sp_src 0 PWL(0 0.3 0.05n 0.3 0.25n {vdd-0.15} 2.05n {vdd-0.15} 2.3n 0.3 4.05n 0.3 4.25n {vdd-0.15} 6.05n {vdd-0.15} 6.3n 0.3 8.05n 0.3 8.25n {vdd-0.15} 10.05n {vdd-0.15} 10.3n {vdd} 12.05n {vdd} 12.25n {vdd-0.15} 14.05n {vdd-0.15} 14.3n {vdd} 16.05n {vdd} 16.25n {vdd-0.15} 18.05n {vdd-0.15} 18.3n {vdd} 20.05n {vdd} 20.25n {vdd-0.15} 22.05n {vdd-0.15} 22.3n {vdd} 24.05n {vdd} 24.25n {vdd-0.15} 26.05n {vdd-0.15} 26.3n 0.3 28.05n 0.3 28.25n {vdd-0.15} 30.05n {vdd-0.15} 30.3n 0.3 32.05n 0.3) r=0.05n td=1.025n
Vsn sn_src 0 PWL(0 {vdd} 0.05n {vdd} 0.25n {vdd-0.15} 2.05n {vdd-0.15} 2.3n {vdd} 4.05n {vdd} 4.25n {vdd-0.15} 6.05n {vdd-0.15} 6.3n {vdd} 8.05n {vdd} 8.25n {vdd-0.15} 10.05n {vdd-0.15} 10.3n 0.3 12.05n 0.3 12.25n {vdd-0.15} 14.05n {vdd-0.15} 14.3n 0.3 16.05n 0.3 16.25n {vdd-0.15} 18.05n {vdd-0.15} 18.3n 0.3 20.05n 0.3 20.25n {vdd-0.15} 22.05n {vdd-0.15} 22.3n 0.3 24.05n 0.3 24.25n {vdd-0.15} 26.05n {vdd-0.15} 26.3n {vdd} 28.05n {vdd} 28.25n {vdd-0.15} 30.05n {vdd-0.15} 30.3n {vdd} 32.05n {vdd}) r=0.05n td=1.025n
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

* pd low from time zero: three pattern periods to settle, then one measured
* period of 32 ns. Woken at 20 ns: the period that starts 227 ns after time
* zero, at the phase of the first run's, when the dump level has settled.
* The gate line's time constant is about 80 us, so it holds there the level
* that it keeps through a burst.
.save i(Vap) i(Van) i(Vdump)

.control
tran 20p 132n
meas tran qp integ i(Vap) from=99n to=131n
meas tran qn integ i(Van) from=99n to=131n
meas tran qd integ i(Vdump) from=99n to=131n

* compare each side's pulse with half a period of the mean source current
let isrc = (qp+qn+qd)/32e-9
let err_p = (qp/4/(isrc*2e-9)-1)*100
let err_n = (qn/4/(isrc*2e-9)-1)*100
let worst = err_p
if abs(err_n) > abs(err_p)
  let worst = err_n
end
let idac = isrc*1e6
echo "pulse_error_pct = $&worst"
echo "idac_ua = $&idac"
echo "pulse_error_p_pct = $&err_p"
echo "pulse_error_n_pct = $&err_n"

* the same pattern period after waking from the power-down operating point
let qlow = qp+qn
set qlow_v = "$&qlow"
alterparam pdon=1
reset
tran 20p 260n
meas tran qpw integ i(Vap) from=227n to=259n
meas tran qnw integ i(Van) from=227n to=259n
let wake_err = ((qpw+qnw)/$qlow_v - 1)*100
echo "wake_charge_pct = $&wake_err"
.endc
.end
