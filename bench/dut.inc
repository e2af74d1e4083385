* DEVICE UNDER TEST
.include ip/lskrect.spice
xdut rfp_pin rfn_pin vout vdd 0 vref trim3 trim2 trim1 trim0 pgood dropout lskrect

* INPUT
* vinp and vinn read the currents into the coil pins for the input power.
vinp rfp rfp_pin 0
vinn rfn rfn_pin 0

* OUTPUT
* vdd is joined to vout outside the macro, and vjoin reads the controller current.
vjoin vout vdd 0
cout vout 0 100n
cpgood pgood 0 20f
cdropout dropout 0 20f

* TRIM PINS
* 1 kOhm from the bench's sources (trim_pins.inc or trim_switch.inc), vdd logic.
rtrim3 trim3_src trim3 1k
rtrim2 trim2_src trim2 1k
rtrim1 trim1_src trim1 1k
rtrim0 trim0_src trim0 1k
