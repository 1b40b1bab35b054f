Spur bench read the pump's settling as ripple
=============================================

Cause
-----
The first spur bench stepped the pump code every four reference cycles and
took the ripple over the last two. A trim bit that turns on connects the
gates of its sources to the pump's reference, which pulls ``ipump`` and
``pbias`` aside for a few cycles. vctrl then moves by 1 to 2 mV in the first
cycle, and the ripple read high. At tt and 0.40 V, code 12 (bit 3 turned on
from code 4) read 3095 µV two cycles after the change and 2588 µV a cycle
later. A bit that turns off settles within the first cycle. The run also took
12 CPU minutes, most of it in 14 µs of pump transient.

Fix
---
The codes run in Gray order within each half of the code (8, 9, 11, 10, 14,
15, 13, 12, then 4, 5, 7, 6, 2, 3, 1, 0), so that each change switches one bit
and bit 3 turns on only at the start of a run, while c1 is held. The bench
waits three, four or five cycles after bit 0, 1 or 2 turns on and one cycle
after a bit turns off, then takes one cycle, with the drift taken as the line
through the window's ends. At the slow corner bit 2 turned on still read
twice its settled ripple after two cycles. An order that turned on several
bits at once, bit 3 among them, had not settled after four cycles at tt, where
it read 865 µV against about 200 µV for its neighbours. Lock voltages that lie
within 60 mV of each other share one run at the middle of their span.

At the slow corner the pump transient also stopped three times with
"timestep too small", at 2.0 to 2.6 us and always at an edge of the reference,
whose source was a pulse. The node named changed from run to run (a tie cell's
inner node, a static buffer, the static level ``low``), and neither KLU nor a
higher iteration limit helped. With the reference's edges written out as a PWL
source the same deck runs through. The static levels now come from buffers
and the default solver is kept. A 20 ns hold through the pump bench's switch
also left c1 up to 37 mV short of its next level, so the switch is twice as
wide and the hold lasts two cycles.
