Controller's falling-edge flops dead at sf 0 C
==============================================

What failed
-----------
The calibration start (startup_calibration: macro top, kit-cell controller,
250 kHz start-up clock, the controller's RTL beside it on the same clk,
rst_n and dout) met its row at tt_27C_0v80 and ss_0C_0v80 but not at
sf_0C_0v80, where it counted 18 errors. The kit-cell controller raised
ready on the 111th edge with code 1 and no cal_fail, the RTL beside it ended
at code 7, and the user port read the far row as 0x5555 where calibration
writes 0xAAAA.

Cause
-----
A rerun of that deck with the controller's ports and the array's far-row
cells saved showed the gated clock swinging on every edge from the reset
release, 221 ns behind clk, and cal_ce, cal_we, cal_addr and cal_din never
leaving 0: the controller never wrote the checkerboard, and the cells kept
their power-up state. Every register of the falling edge (the port
commands, dout_q, expected_q and compare_valid) was a
sky130_fd_sc_hd__dfrtn_1. A lone dfrtn_1 toggle flop on a 250 kHz clock
never left 0 at sf 0 C and 0.8 V, with 150 ns or 1 ns clock edges, while a
dfrtp_1 beside it toggled on every edge; at fs 0 C the dfrtn_1 toggled twice
and then stuck. With compare_valid stuck low the controller saw no read
error, so its search ended at code 0 plus the margin, and the RTL, reading
the power-up state, found errors at every code.

Fix
---
``rtl/synth.tcl`` and the flow's configuration no longer use the kit's
falling-edge flops (dfrtn, dfbbn). Synthesis maps the falling-edge
registers to dfrtp_1 on the inverted gated clock: one clkinv_1 after the
gated clock's buffer drives a clkbuf_16 of its own, which drives those 27
flops. The netlist matched the previous one in a gate-level run of the
controller bench (kit Verilog models, unit delays): every case gave the
same code, cal_fail and ready edge. In that run both netlists raise ready
one edge after the RTL (not traced; the transistor runs raise it on the
111th edge, as the RTL).
