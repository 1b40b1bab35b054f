.subckt vco vdd vss vctrl iofs byp b0 b1 b2 b3 clk

xv2i vdd vss vctrl iofs byp itail v2i

* ring
* the last stage feeds back crossed
xs1 vdd vss on3 op3 op1 on1 itail b0 b1 b2 b3 ringstage
xs2 vdd vss op1 on1 op2 on2 itail b0 b1 b2 b3 ringstage
xs3 vdd vss op2 on2 op3 on3 itail b0 b1 b2 b3 ringstage

* output converter
xd3 vdd vss op3 on3 clk d2c

* dummy converters, so every stage carries the same load
xd1 vdd vss op1 on1 spare1 d2c
xd2 vdd vss op2 on2 spare2 d2c

* wire
xw1 spare1 vss cparasitic c=8f
xw2 spare2 vss cparasitic c=8f
xw3 itail vss cparasitic c=10f
.ends vco
