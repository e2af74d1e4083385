deadtime testbench: rise and fall delay into the gate load of ctrl

* SUPPLY AND INPUT
vsup vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 20n 0.2n 0.2n 40n 100n)

* DEVICE UNDER TEST
xdut in late vdd 0 deadtime

* LOAD
* late enters the routed logic through one port buffer (ip/ctrl_logic.spice).
xload late 0 0 vdd vdd late_buffered sky130_fd_sc_hd__buf_2

.control
set num_threads=1
tran 0.02n 320n 0 0.05n

* DELAY OF THE THIRD PULSE
meas tran in_rise when v(in)=0.9 rise=3
meas tran out_rise when v(late)=0.9 rise=3
meas tran in_fall when v(in)=0.9 fall=3
meas tran out_fall when v(late)=0.9 fall=3
let rise_ns = 1e9 * (out_rise - in_rise)
let fall_ns = 1e9 * (out_fall - in_fall)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
.endc
.end
