Read path bench with a coarse time step
=======================================

What failed
-----------
The first read_path testbench (schematic, tt_27C_0v80) ran with a largest
time step of 20 ns and gave 146 wrong dout bits over 16 reads, with splits
that did not grow with the code. A rerun of the same deck with a 0.5 ns
largest step read every word correctly.

Cause
-----
A read settles on splits of 10 to 30 mV in a few nanoseconds. With a 20 ns
limit the solver stepped past the regeneration of the sense amps and the
restore of the timing node, so the run did not follow the circuit.

Fix
---
The deck limits the step to 1 ns. Each corner then runs in about 3 minutes.
