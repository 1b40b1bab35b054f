Up and down pulse widths differ through the steering drive
==========================================================

The first pump bench showed a static phase error of -69 ps at code 0. The
complements upb and dnb came from a nand2 one stage ahead of the and2 that makes
up and dn. The PMOS steering pair switches on the falling edges of its gates and
the NMOS pair on the rising edges, so the one-stage lead shortened the up pulse
and lengthened the down pulse. A small pass gate now holds each complement back
by about one stage, and half-size dummies on vctrl take back the switch channel
charge. The error at code 0 and tt is now between +8 and +28 ps.
