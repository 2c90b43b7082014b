* MAHSI switched-current lowpass filter

* controller on kit cells, on the gated rail of the logic supply
.subckt mahsi VDD VSS IN OUT CLK EN RANGE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
xcontrol VDDL VSS CLK EN CLEAR_N RANGE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ PREPARE RUN HI B0 B1 B2 B3 B4 B5 controller
.include mahsi_blocks.spice
.ends mahsi

* controller in Icarus through d_cosim
* The deck defines the model controller_vvp, because scripts/run_deck replaces
* $ROOT in the deck's own text only. Icarus runs one simulation a process, so
* use this view only in a deck with a single analysis: after a reset the
* controller has no ports, and a second tran without one hangs.
.subckt mahsi_cosim VDD VSS IN OUT CLK EN RANGE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
xcontrol VDDL VSS CLK EN CLEAR_N RANGE CODE0 CODE1 CODE2 CODE3 CODE4 CODE5
+ PREPARE RUN HI B0 B1 B2 B3 B4 B5 controller_cosim
.include mahsi_blocks.spice
.ends mahsi_cosim

.include controller_cosim.spice
