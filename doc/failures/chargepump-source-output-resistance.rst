Pump sources without cascodes
=============================

The first cut used single 1 um and 2 um long sources with the steering switch as
the only cascode. The down current fell by 10 % from 0.85 V to 0.35 V at the
typical corner, because the pocket implants leave even long sg13_lv_nmos devices
with a low output resistance. Each trim group now has its own cascode, biased from
a unit-current diode, and the reference diodes are cascoded the same way so that
their drain voltage matches the outputs. The first cascode bias diodes were too
weak (0.77 V on vcasn, 0.05 V on vcasp) and were resized to give about 0.15 V on
the sources.
