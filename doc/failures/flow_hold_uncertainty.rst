Controller flow stopped by hold repair after the clock tree
===========================================================

What failed
-----------
The first run of the controller through the stock flow (``flow/run.sh``)
stopped in the clock tree step. Hold repair found 79 endpoints below the
margin at the fast Liberty corner, worst -1.36 ns on a reset removal check,
inserted 102 buffers and ended with RSZ-0060 (maximum buffer count) at
-0.60 ns.

Cause
-----
The constraint file set 1 ns of clock uncertainty for setup and hold alike.
At the fast corner a register to register path such as release_sync[0] to
release_sync[1] takes about 0.2 ns, so every short path missed a hold
requirement of 1 ns that no skew of this small tree comes near.

Fix
---
The uncertainty is 1 ns for setup and 0.1 ns for hold, and the flow repairs
hold to a margin of 0.1 ns (HOLD_SLACK_MARGIN). The flow then completes with
a worst hold slack of 0.100 ns at the fast corner.
