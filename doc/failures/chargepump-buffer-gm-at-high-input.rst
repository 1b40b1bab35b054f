Buffer transconductance at the top of the input range
=====================================================

With only the NMOS pair on (0.85 V input, slow corner) the buffer's
transconductance was 1.3 to 1.9 mS instead of 2 mS. At 1.14 V the output cascode
and the folding source share 0.29 V, so one of them sat in triode and the folding
node lost signal current. The folding sources now have their own bias diode and
are wide and short (120 um / 0.26 um), the PMOS cascodes are twice as wide, the
cascode gate is raised, and the NMOS pair is 144 um wide. The buffer now gives at
least 2.08 mS from 0.30 V to 0.90 V at every corner.
