Controller stalled at 0.8 V on the 5 MHz clock
==============================================

What failed
-----------
The controller netlist that ``rtl/synth.tcl`` writes, as kit-cell
transistors with its outputs loaded as the core loads them (cal_sel 90 fF,
the others 7 fF) and dout held at 0x0000, never raised ready at 5 MHz at
tt_27C_0v80 or ss_0C_0v80: code stayed 0 and cal_sel high, so the user port
was never returned. The benches had not shown it. The pattern and full
array benches run the controller's RTL in co-simulation, and the supply and
standby benches start the kit-cell netlist with the bypass at 1 MHz.

Cause
-----
The gated clock was one sky130_fd_sc_hd__and2_0 driving the clock pins of
all 58 flops, and the released reset one dfrtp_1 output driving their 58
reset pins. The hd cells' pull-ups are pfet_01v8_hvt, below threshold at
0.8 V in the cold slow corners, so those two nets could not swing within a
clock phase. The cells are slow on their own too. With a 10 us clock high
time a lone dfrtp_1 takes 187 to 205 ns from clk to q at ss_0C_0v80 and 221
to 251 ns at sf_0C_0v80, and an inv_1 rise at fanout 4 takes 58 and 79 ns,
so half of a 5 MHz period holds no flop and its logic at those corners.

Fix
---
``rtl/synth.tcl`` puts one sky130_fd_sc_hd__clkbuf_16 on the gated clock
and one on the released reset (clkbufmap), which swings 110 fF in 86 ns at
ss_0C_0v80 and 103 ns at sf_0C_0v80. With the buffers in, a transistor run
of the controller alone at tt_27C_0v80 on a 1 MHz clock (20 ns step limit)
gave the RTL's code and cal_fail, but ready one edge early: the released
reset reached the flops ahead of the gated edge on which it rose, so they
took that edge, and for a while two state flops were set at once. The clock
gate's enable now holds the gated clock low until run_n is high, so the
first gated edge comes a cycle after the release at every corner, and the
RTL's sequence is unchanged. Calibration and the bypass run on a start-up
clock of 4 us period (250 kHz) until ready, and the user port at 5 MHz after
it. The startup_bypass bench holds the macro top with its kit-cell
controller to a bypass start at the start-up clock and to user accesses at
5 MHz at every corner, and a calibration bench runs on the same rig; both
rows stand in ``startup/startup.toml``, outside CI, for CI's CPU budget.
