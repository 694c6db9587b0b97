Standby run over its time limit
===============================

What failed
-----------
The standby bench at ff_70C_0v80 (schematic, whole macro, controller as kit
cells) was stopped by ``signoff sim`` after 30 minutes without a result. The
same bench took 107 s on the first macro.

A rerun of the first microsecond alone (benches/tolerance_window.py on the
same run folder, with ``.option acct``) had printed nothing and written no
waveform after 8.5 minutes, and was stopped. So most of the time is spent
before or near the start of the transient, not over the 16.8 us that the
bench simulates.

Cause
-----
The rig that connects the core and the controller directly, with a 0 V
source on each block group's supply, in place of the macro top. Why that
rig stalls the start of a uic transient is not found yet. The core's new
supply ports and bitcell sizes are not the cause, nor are the shared pin
driver and the lighter dout load (runs below).

Fix
---
Four runs of the standby deck at ff_70C_0v80 separated the changes. The
bench on the present core with the macro top and its old pin drivers gave
0.842 uA in about three minutes. The rig with an ammeter a group gave no
result within 5 and 7 minutes, once with the shared pin driver and the
lighter dout load and once with the old driver and the kit buffer as load, so the stall comes with that
rig: the core and controller connected directly, with a 0 V source on each
group's supply. The rig with the shared pin driver and the macro top gave
0.842 uA again. The supply and standby benches therefore keep the macro
top, and the group currents stay open in the pending list until the stall
is understood.
