Replica write wordline falls before the rows
============================================

What failed
-----------
In the write_path testbench at sf_0C_0v80 (schematic) the replica write wordline in write_timing
reached 10 % of VDD 0.36 ns before the far row's wordline, with a pull-down three quarters as wide
as a row's.

Cause
-----
The replica carries the access gates of 16 cells but not the wire of a real wordline (the
extracted line load of the cell and the array's wire estimate).

Fix
---
The replica pull-down is now 1.5 um, half of a row's. The replica now lags the row by 2.3 ns at
tt_27C_0v80, 4.4 ns at ss_0C_0v80 and 1.6 ns at ff_70C_0v80, but still leads it by 0.10 ns at
sf_0C_0v80, where the pfet that lifts wwl_b sets the fall. The bitlines are still released
22.7 ns after the far row's wordline there, because the detector, wde_on and wde_b stages follow
the replica.

Over 30 mismatch samples at ss_0C_0v80 the replica led the row by up to 1.4 ns, and wde still
fell 15.2 ns or more after the far row's wordline. The replica lacks a wire of its own, and
adding one is left open.
