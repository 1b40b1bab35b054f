.subckt divider vdd vss clk p0 p1 p2 p3 fdiv fcal

* 2/3 chain, cell 0 runs at the oscillator rate
xcell0 vdd vss clk mod1 p0 mod0 out0 div23
xcell1 vdd vss out0 mod2 p1 mod1 out1 div23
xcell2 vdd vss out1 mod3 p2 mod2 out2 div23
xcell3 vdd vss out2 modtop p3 mod3 out3 div23
xw1 out0 vss cparasitic c=3f
xw2 out1 vss cparasitic c=3f
xw3 out2 vss cparasitic c=4f
xw4 out3 vss cparasitic c=3f
xw5 mod0 vss cparasitic c=1f
xw6 mod1 vss cparasitic c=2f
xw7 mod2 vss cparasitic c=2f
xw8 mod3 vss cparasitic c=2f

* last cell always ends its cycle
xtie modtop vdd vss sg13g2_tiehi
xw9 modtop vss cparasitic c=1f

* output buffers
xbufdiv fdiv out3 vdd vss sg13g2_buf_2
xbufcal fcal out2 vdd vss sg13g2_buf_1

.ends divider
