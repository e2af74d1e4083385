startup: from 0 V, amplitude 2.4 V, 1 mA, 100 us, settled level over 80 to 100 us
.param code=8
.param load_ma=1

* CTRL VIEW
* The routed kit cells at transistor level: bench/startup.tcl runs this deck with ctrl_cells in
* place of ctrl, because the hand-over from the start-up preset follows the logic's timing.

vamp lk_amp 0 {vdrv}
.include bench/startup.inc
.end
