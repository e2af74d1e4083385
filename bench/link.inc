* INDUCTIVE LINK
* Series-tuned primary driven at 6.78 MHz through 1 Ohm, parallel-tuned secondary on rfp and rfn.
* The bench sets the drive amplitude on node lk_amp and may shift the carrier phase against
* the PWM clock with carrier_deg. vprim reads the primary current.
.param carrier_deg=0
.param carrier_rad={carrier_deg * 3.14159265 / 180}
blink lk_src 0 v = v(lk_amp) * sin(2 * pi * 6.78meg * time + carrier_rad)
rlink_src lk_src lk_a 1
vprim lk_a lk_b 0
clink_1 lk_b lk_c 224p
rlink_1 lk_c lk_d 1.116
llink_1 lk_d 0 2.46u
llink_2 lk_e rfn 4.7u
rlink_2 rfp lk_e 6.992
klink llink_1 llink_2 0.5
clink_2 rfp rfn 117p
