saw unit testbench

* SUPPLY
* The supply ramps up from 0 V so that every run also checks that the oscillator starts by itself.
vsup vdd 0 pwl(0 0 10u {vdd})

* REFERENCE
* The bias resistor sets the reference current, so it is lowest at ss_cold and highest at ff_hot (1.7 and 2.4 uA).
* Temperature stands in for the corner here, and the current scales with the supply during start-up.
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
meas tran t_first when v(clk)=0.9 rise=1 td=42u
meas tran t_last when v(clk)=0.9 rise=5 td=42u
if t_last > t_first and t_first > 0
  let freq_mhz = 4/(t_last - t_first)/1e6
  meas tran ramp_high_v max v(saw) from=$&t_first to=$&t_last
  meas tran t_clk_fall when v(clk)=0.9 fall=1 td=$&t_first
  meas tran ramp_low_v find v(saw) at=$&t_clk_fall
  meas tran ramp_min_v min v(saw) from=$&t_first to=$&t_last
  meas tran iq_avg avg i(vsup) from=$&t_first to=$&t_last
  let iq_ua = -iq_avg*1e6
  echo "freq_mhz = $&freq_mhz"
  echo "ramp_low_v = $&ramp_low_v"
  echo "ramp_high_v = $&ramp_high_v"
  echo "ramp_min_v = $&ramp_min_v"
  echo "iq_ua = $&iq_ua"

* RESET AND CLOCK PULSE
  let top_level = ramp_high_v - 0.1*(ramp_high_v - ramp_low_v)
  let t_before = t_first - 100n
  meas tran t_fall when v(saw)=$&top_level fall=1 td=$&t_before
  let reset_ns = (t_clk_fall - t_fall)*1e9
  let clk_width_ns = (t_clk_fall - t_first)*1e9
  echo "reset_ns = $&reset_ns"
  echo "clk_width_ns = $&clk_width_ns"
end
.endc

.end
