saw unit testbench

* SUPPLY
* The supply ramps up from 0 V so that every run also checks that the oscillator starts by itself.
vsup vdd 0 pwl(0 0 10u {vdd})

* REFERENCE
* The reference follows the bias resistor, so it is 1.7 uA at ss_cold and 2.4 uA at ff_hot.
* Temperature stands in for the corner here, and the current scales with vdd during start-up.
bref vdd ibias i = (2u + (temper - 27)*(temper < 27 ? 6.383n : 6.897n))*min(max(v(vdd), 0)/1.8, 1)

* DEVICE UNDER TEST
xdut saw clk ibias vdd 0 saw

* LOADS
csaw saw 0 20f
cclk clk 0 10f

* ANALYSIS
.control
set num_threads=1
tran 0.5n 52u 0 0.5n

* PERIOD AND LEVELS
let t_first = -1
let t_last = -1
let t_clk_fall = -1
meas tran t_first when v(clk)=0.9 rise=1 td=42u
meas tran t_last when v(clk)=0.9 rise=5 td=42u
if t_first > 0 and t_last > t_first
  meas tran t_clk_fall when v(clk)=0.9 fall=1 td=$&t_first
end
if t_clk_fall > t_first and t_clk_fall < t_last
  let freq_mhz = 4/(t_last - t_first)/1e6
  meas tran ramp_high_v max v(saw) from=$&t_first to=$&t_last
  meas tran ramp_low_v find v(saw) at=$&t_clk_fall
  meas tran ramp_min_v min v(saw) from=$&t_first to=$&t_last
  echo "freq_mhz = $&freq_mhz"
  echo "ramp_low_v = $&ramp_low_v"
  echo "ramp_high_v = $&ramp_high_v"
  echo "ramp_min_v = $&ramp_min_v"

* SUPPLY CURRENT
* The figure includes the 2 uA reference, because bref draws it from vdd.
  meas tran iq_avg avg i(vsup) from=$&t_first to=$&t_last
  let iq_ua = -iq_avg*1e6
  echo "iq_ua = $&iq_ua"

* RESET AND CLOCK PULSE
  let t_fall = -1
  let t_bottom = -1
  let t_before = t_first - 100n
  let top_level = ramp_high_v - 0.1*(ramp_high_v - ramp_low_v)
  let bottom_level = ramp_low_v + 0.1*(ramp_high_v - ramp_low_v)
  meas tran t_fall when v(saw)=$&top_level fall=1 td=$&t_before
  meas tran t_bottom when v(saw)=$&bottom_level fall=1 td=$&t_before
  let clk_width_ns = (t_clk_fall - t_first)*1e9
  echo "clk_width_ns = $&clk_width_ns"
  if t_fall > 0 and t_bottom > t_fall
    let fall_ns = (t_bottom - t_fall)*1e9
    let reset_ns = (t_clk_fall - t_fall)*1e9
    echo "fall_ns = $&fall_ns"
    echo "reset_ns = $&reset_ns"
  end
end
.endc

.end
