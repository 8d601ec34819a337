* sequencer supply power and leakage
.include $ROOT/build/sequencer/sequencer.spice

* Supplies, the sequencer's own and the pin drivers'
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* Clock at 250 MHz for 97 cycles, then stopped low
Vclk clk_src 0 PULSE(0 {vdd} 0 50p 50p 1.95n 4n 97)
Rclk clk_src clk 50

* Count the charge that the clock pin takes in each high half-cycle, which a
* CMOS driver draws from its supply. The ideal source gets it back on the fall.
Bclk_charge clk_charge 0 V = -i(Vclk) * (time - 4n * floor(time / 4n) < 2n)

* Pins from kit inverters, enable high from 10 ns to 388 ns
Vrst_n rst_n_src 0 PWL(0 {vdd} 2n {vdd} 2.05n 0)
Venable enable_src 0 PWL(0 {vdd} 10n {vdd} 10.05n 0 388n 0 388.05n {vdd})
XIrst rst_n rst_n_src vdrv 0 sg13g2_inv_1
XIenable enable enable_src vdrv 0 sg13g2_inv_1

* Longest burst, so the window lies inside it
XIlen len_hi 0 vdrv 0 sg13g2_inv_1

* Sequencer
Xdut clk rst_n enable len_hi len_hi len_hi len_hi len_hi len_hi pd int_reset data_valid vdd 0 sequencer

* Loads like the analog pins they drive
Cpd pd 0 10f
Creset int_reset 0 10f
Cvalid data_valid 0 10f

* Relax reltol to 1e-3 because each PSP step is costly and a supply average
* needs no more.
.options reltol=1e-3

.control
set num_threads=1
tran 0.1n 540n 0 0.5n
let supply = v(vdd)[0]
let half = supply / 2

* Time the wake-up from the enable edge at 10 ns
meas tran t_enable when v(enable)=$&half rise=1
meas tran t_valid when v(data_valid)=$&half rise=1
let t_valid_ns = (t_valid - t_enable) * 1e9
echo "t_valid_ns = $&t_valid_ns"

* Average over two counter ticks with data_valid high
meas tran idd_active avg i(Vdd) from=316n to=380n
meas tran iclk_active avg v(clk_charge) from=316n to=380n
meas tran valid_min min v(data_valid) from=316n to=380n
meas tran pd_max max v(pd) from=316n to=380n
if (t_valid < 316n) & (valid_min > 0.9 * supply) & (pd_max < 0.1 * supply)
  let idd_ua = -idd_active * 1e6
  let power_uw = idd_ua * supply
  let clk_pin_uw = iclk_active * supply * 1e6
  echo "power_uw = $&power_uw"
  echo "idd_ua = $&idd_ua"
  echo "clk_pin_uw = $&clk_pin_uw"
else
  echo "active window is not inside the burst"
end

* Take leakage 100 ns after enable fell and the clock stopped
meas tran idd_leak avg i(Vdd) from=490n to=540n
meas tran pd_leak min v(pd) from=490n to=540n
meas tran reset_leak min v(int_reset) from=490n to=540n
meas tran valid_leak max v(data_valid) from=490n to=540n
meas tran clk_leak max v(clk) from=490n to=540n
if (pd_leak > 0.9 * supply) & (reset_leak > 0.9 * supply) & (valid_leak < 0.1 * supply) & (clk_leak < 0.1 * supply)
  let leak_ua = -idd_leak * 1e6
  echo "leak_ua = $&leak_ua"
else
  echo "sequencer is not powered down in the leakage window"
end
.endc
.end
