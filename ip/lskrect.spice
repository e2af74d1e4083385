.subckt lskrect rfp rfn vout vdd vss vref trim3 trim2 trim1 trim0 pgood dropout

* POWER STAGE
xbridge rfp rfn vout gp1 gp2 gn1 gn2 nw1 nw2 vss bridge
xgmux1 p_off rfn gp1 vout nw2 vdd vss gmux
xgmux2 p_off rfp gp2 vout nw1 vdd vss gmux
xndrv1 rfp gn1 n_force ib5 vdd vss ndrv
xndrv2 rfn gn2 n_force ib6 vdd vss ndrv

* REGULATION LOOP
* The divider hangs from vdd, which is joined to vout outside, so every controller current is drawn through vdd.
xdivider vdd vfb tap_hi tap_lo trim3 trim2 trim1 trim0 vss divider
xea vref vfb vea ready ib1 vdd vss ea
xsaw saw clk ib4 vdd vss saw
xcmp_pwm saw vea pwm ib2 vdd vss cmp
xctrl clk pwm ready ovp p_off n_force pgood dropout vdd vss ctrl

* START-UP AND OVERVOLTAGE
xbias vref ib1 ib2 ib3 ib4 ib5 ib6 vdd vss bias
xcmp_rdy tap vref cmp_rdy ib3 vdd vss cmp_rdy
xhold cmp_rdy tap_hi tap_lo tap ready ovp vdd vss hold

.ends lskrect
