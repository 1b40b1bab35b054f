Gate strap carried across another strap of its row
===================================================

Cause
-----
In the buffer group, each gate strap (poly with a Metal1 bar above it) is
lengthened along its row to reach the Metal3 column of its net. The bias row
holds two gate straps on the same side at the same height: iota over the tail
and the bias mirror, and vcn over the xmnvcn diode at one end. The vcn column
lies near the other end, so the first drawing ran the vcn bar across the whole
iota bar to reach it. The overlap is legal, so the kit's deck found nothing.
The group's LVS reported 15 nets in the layout against 16 in the schematic,
with the gates of xmnvcn, xmncasl and xmncasr and the drains of xmnvcn and
xmpvcn on port iota.

Fix
---
A strap is lengthened to a column only where no other strap shares its side of
the row. The xmnvcn diode now joins its drain strip to its own gate bar, and
vcn leaves the bias row on a Metal2 lane under the row instead. With that, LVS
matches, and the kit's deck still reports no error on the group.
