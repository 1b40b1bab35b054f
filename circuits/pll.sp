.subckt pll vdd vss ref pd byp b0 b1 b2 b3 icp0 icp1 icp2 icp3 p0 p1 p2 p3 en preset psel0 psel1 clk_out fdiv fcal vctrl

xbias vdd vss pd ipump iota iofs bias
xpfd vdd vss ref fdiv en up upb dn dnb pfd
xpump vdd vss up upb dn dnb vctrl icp0 icp1 icp2 icp3 preset psel0 psel1 ipump iota chargepump
xfilter vctrl vc1 vss loopfilter
xvco vdd vss vctrl iofs byp b0 b1 b2 b3 clk vco
xdivider vdd vss clk p0 p1 p2 p3 fdiv fcal divider
xdriver vdd vss clk clk_out clkdrv

* wiring between the blocks, estimated
xwire_up up vss cparasitic c=3f
xwire_upb upb vss cparasitic c=3f
xwire_dn dn vss cparasitic c=3f
xwire_dnb dnb vss cparasitic c=3f
xwire_vctrl vctrl vss cparasitic c=15f
xwire_clk clk vss cparasitic c=8f
xwire_fdiv fdiv vss cparasitic c=5f
xwire_ipump ipump vss cparasitic c=5f
xwire_iota iota vss cparasitic c=5f
xwire_iofs iofs vss cparasitic c=10f
.ends pll
