Fourth probe at code 0 when no code passes
==========================================

What failed
-----------
In the controller_bench case with no passing code, the fourth probe of the
search read the checkerboard at code 0 where the search asks for code 7
(run of ``signoff sim signoff/sunretainsram.toml controller_bench``, RTL in
Icarus, one miss). The final code 7 and cal_fail were right, because a probe
with nothing left to narrow does not move the bounds.

Cause
-----
The bounds of the search are 4 bits wide and become 8 and 8 after three
failing probes. Their sum, taken at the 4-bit width of the operands, wrapped
to 0, so the middle code was 0 and the saturation to 7 never acted. The same
sum sets middle for the next probe.

Fix
---
Both sums of the bounds are taken at 5 bits and halved by dropping the low
bit. The fourth probe now reads at code 7, and the calibration length of
111 clk edges is unchanged.
