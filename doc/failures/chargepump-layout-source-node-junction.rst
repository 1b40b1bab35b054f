Drain junction on the pump source nodes
=======================================

Cause
-----
The first drawing of the source rows gave every cascode finger its own drain
strip on ``dnsrc`` or ``upsrc``, so that each cascode sat straight over its
unit. The schematic's multi-finger cascodes share a drain strip between two
fingers, and the kit's model computes their junction that way. The drawn
source nodes carried 31.3 µm² (``dnsrc``) and 93.8 µm² (``upsrc``) of drain
junction against 15.8 µm² and 29.2 µm² in the schematic. That capacitance adds
to the charge that the source node trades with the filter when the steering
switches change over.

Fix
---
Where both fingers of a unit pair feed the same source node, their cascodes
are now one two-finger device with a shared drain strip over the pair centre,
and the unit drains jog in to its sources below the cascode row. Pairs that
hold a reference or bias finger keep two single cascodes. The extracted
junction is now 20.5 µm² on ``dnsrc`` and 57.8 µm² on ``upsrc``, and Magic
gives 24 fF and 37 fF of wiring on the two nodes.
