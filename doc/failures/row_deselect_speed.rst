Narrow row select inputs on the low-threshold periphery
=======================================================

What failed
-----------
On the low-threshold periphery the four select nfets of each row were cut
from 1.0 to 0.5 um and the shared evaluate nfet from 2.0 to 1.0 um, to
lighten the input latch outputs. The read_path bench at ss_0C_0v80
(schematic periphery, extracted cell, run rp_v2) then gave a far-row split
of 16.7 mV at code 0 and 37.1 mV at code 1, against 22.3 and 45.0 mV with
the wider devices (run rp_v1), with the SAE time unchanged.

Cause
-----
A row whose address differs discharges its select through one select nfet
and the evaluate nfet after clk rises. With the narrow pair the neighbour
row's select was still high when rde turned the footer on, so its read
wordline fell with the selected one for a few ns. Its cells hold the
complement of the far row's data and discharged the other bitline of every
column, which took part of the split back.

Fix
---
The select nfets are 1.0 um and the evaluate nfet 2.0 um again, now as
nfet_01v8_lvt. Run rp_v3 at ss_0C_0v80 gave 22.3 mV at code 0 and 45.0 mV
at code 1, and the pin-to-latch time stayed at 9.2 ns.
