DAC pulse charge after a change and after a repeat

* supplies and reference
Vdd vdd 0 {vdd}
Vdump vss_dac 0 0
Vref ref06 0 0.6
XRref ref06 ref_s 0 rppd w=0.5u l=590.5u m=1 b=0
Vsense ref_s 0 0
Fref iref 0 Vsense 1
Vpd pd 0 0

* 250 MHz clock, 50 ps edges, 50 ohm source, no jitter
Vclk clk_src 0 PULSE(0 {vdd} 1n 50p 50p 1.95n 4n)
Rclk clk_src clk_in 50

* Decision patterns, one bit per cycle, + is bit 1. Cycles 0 to 39 repeat
* ++--+-+- (50% ones), 40 to 89 +++--++++- (70%), 90 to 149 nine +, two -,
* nine + (90%). The bit changes halfway through the slave's track phase.
.func patbit(mask, period, j) {floor(mask/pow(2, j-period*floor(j/period))) - 2*floor(mask/pow(2, j-period*floor(j/period))/2)}
.func cyc(t) {max(0, floor((t-2n)/4n))}
Bbit bit 0 V = cyc(time) < 40 ? patbit(83, 8, cyc(time)) : (cyc(time) < 90 ? patbit(487, 10, cyc(time)-40) : patbit(1047039, 20, cyc(time)-90))

* slave outputs: both at vdd-0.15 while tracking (clk high), the decision while
* latched (clk low), 0.2 ns edges, through 10 kohm as in dac_pulse
Vtrk trk 0 PULSE(0 1 1.075n 0.2n 0.2n 1.8n 4n)
Bsp sp_src 0 V = v(trk)*({vdd}-0.15) + (1-v(trk))*(v(bit) > 0.5 ? {vdd} : 0.3)
Bsn sn_src 0 V = v(trk)*({vdd}-0.15) + (1-v(trk))*(v(bit) > 0.5 ? 0.3 : {vdd})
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

* comparator clock load of about 20 fF per phase
XMct clk 0 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMcr vdd clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMctb clkb 0 0 0 sg13_lv_nmos w=6u l=0.13u ng=1 m=1
XMcrb vdd clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1

* current meters into the integrator
Vap v1p_dac v1p 0
Van v1n_dac v1n 0

* Passive integrator behind a 100 ohm source on each side. The input of each
* pattern balances its mean DAC current, (2p-1) times 50 mV on each side, so
* that v1 stays near its common mode.
Vinp inp_src 0 PWL(0 {vin_cm} 162n {vin_cm} 162.2n {vin_cm+0.02} 362n {vin_cm+0.02} 362.2n {vin_cm+0.04})
Vinn inn_src 0 PWL(0 {vin_cm} 162n {vin_cm} 162.2n {vin_cm-0.02} 362n {vin_cm-0.02} 362.2n {vin_cm-0.04})
Rsrcp inp_src inp 100
Rsrcn inn_src inn 100
Vreset reset 0 0
Xint inp inn v1p v1n reset 0 integrator1
.ic v(v1p)={vin_cm+0.05} v(v1n)={vin_cm+0.05}

.tran 20p 610n
.save i(Vap) i(Van) v(dp) v(dn)

.control
run
let qpc = integ(i(Vap))
let qnc = integ(i(Van))
let dsum = v(dp) + v(dn)
let half = vecmax(dsum)/2
let bad = 0

* Window boundaries: the middle of the blank in which both data switches are
* off, before the pulse of cycle k
let nb = 151
let tb = vector(nb)
let k = 0
while k lt nb
  let t0 = 2.8n + 4n*k
  let toff = -1
  let ton = -1
  meas tran toff when dsum=$&half fall=1 td=$&t0
  meas tran ton when dsum=$&half rise=1 td=$&toff
  if toff lt 0 | ton lt toff
    let bad = bad + 1
  end
  let tb[k] = (toff + ton)/2
  let k = k + 1
end

* charge of each pulse into each side, between its two boundaries
let qp = vector(nb-1)
let qn = vector(nb-1)
let k = 0
while k lt nb-1
  let kz = k + 1
  let ta = tb[k]
  let tz = tb[kz]
  meas tran qpa find qpc at=$&ta
  meas tran qpz find qpc at=$&tz
  meas tran qna find qnc at=$&ta
  meas tran qnz find qnc at=$&tz
  let qp[k] = qpz - qpa
  let qn[k] = qnz - qna
  let k = k + 1
end

* Each pattern's settled cycles: a pulse after a change against one after a
* repeat, on each side, in % of that side's mean pulse
let first = vector(3)
let last = vector(3)
let first[0] = 16
let last[0] = 39
let first[1] = 60
let last[1] = 89
let first[2] = 110
let last[2] = 149
let ones = vector(3)
let ones[0] = 50
let ones[1] = 70
let ones[2] = 90
let worst = 0
let s = 0
while s lt 3
  let sides = vector(2)
  let side = 0
  while side lt 2
    let sumc = 0
    let numc = 0
    let sumr = 0
    let numr = 0
    let k = first[s]
    while k le last[s]
      let ka = k - 1
      if side eq 0
        let here = qp[k] gt qn[k]
        let before = qp[ka] gt qn[ka]
        let q = qp[k]
      else
        let here = qn[k] gt qp[k]
        let before = qn[ka] gt qp[ka]
        let q = qn[k]
      end
      if here
        if before
          let sumr = sumr + q
          let numr = numr + 1
        else
          let sumc = sumc + q
          let numc = numc + 1
        end
      end
      let k = k + 1
    end
    if numc eq 0 | numr eq 0
      let bad = bad + 1
      let numc = 1
      let numr = 1
    end
    let mean = (sumc + sumr)/(numc + numr)
    let sides[side] = (sumc/numc - sumr/numr)/mean*100
    let side = side + 1
  end
  let pct = sides[0]
  if abs(sides[1]) gt abs(sides[0])
    let pct = sides[1]
  end
  let p = ones[s]
  let intop = sides[0]
  let inton = sides[1]
  let qf = mean*1e15
  echo "$&p% ones: a pulse after a change minus one after a repeat, $&intop % into v1p, $&inton % into v1n, mean pulse $&qf fC"
  if abs(pct) gt abs(worst)
    let worst = pct
  end
  let s = s + 1
end

if bad gt 0
  echo "dac_pattern: $&bad windows or classes not found, no figure"
else
  echo "memory_pct = $&worst"
end
.endc
.end
