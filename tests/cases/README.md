# Test cases

`model_figures_tt.txt` was written by `tclsh bench/model.tcl --table` at tt, in the model_table run
that the Makefile places in `build/model/table/spec/model_table/tt/`. It holds the bridge at 2.4,
2.85 and 3.3 V, and its other figures equal those of the single-amplitude tt model run. The logic
testbench `bench/logic/ctrl_tb.sv` reads it by default.
