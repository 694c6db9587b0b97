Contacts at the shared row edge of the tile
===========================================

What failed
-----------
The first sram8t_tile failed both DRC decks, while sram8t_cell and
sram8t_dummy alone were clean. KLayout reported licon.2 (30 places), ct.2
(30), via.2 (48) and li.3 (12), and Magic the same rules, all on the row
edges where a cell meets its mirror image.

Cause
-----
The p-tap and n-tap sit on the bottom and top edges of the cell so that
mirrored rows share them. Their licon, mcon and the vdd and vss vias were
drawn 0.045 to 0.055 um from the edge, which is legal in one cell, but the
mirrored row puts its own copy of each cut twice that distance away: 0.09
to 0.11 um against 0.17 um for licon and via and 0.19 um for mcon. A cell
checked alone never sees its mirror.

Fix
---
Every cut near a shared edge now lies at least half its spacing inside the
edge: licon and via 0.085 um, mcon 0.095 um, and the li over the tap
contacts moved with them. The vss rail grew from 0.26 to 0.30 um and the vdd
rail from 0.26 to 0.295 um to keep the mcon enclosure. The tile is then clean
in both decks with no change to the cell pitch, and every DRC run now
includes the tile, so a rule that only a neighbour can break is checked.
