Pin beside the ring's via stack
===============================

Cause
-----
The pin placer put ``fcal`` on Metal3 at the west edge of the die, 0.1 µm below
the Metal3 pad of a via stack that joins a Metal1 rail to the TopMetal1 ring.
Detailed routing brought the violations down to this one spacing error within
five iterations and then kept it through every later iteration, so the run never
ended clean.

Fix
---
The pins are placed on the top and bottom edges only (``PLACE_PINS_ARGS`` with
``-exclude left:* -exclude right:*``). The Metal1 rails end at the side rings,
so the top and bottom edges have no via stack below TopMetal1.
