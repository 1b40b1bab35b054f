.subckt div23 vdd vss clk mod_in p mod_out clk_out

* program input inverter
* minimum size, p is static
xmpip pb p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpin pb p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xw1 pb vss cparasitic c=1f

* state register r1, the complement of q1
* It loads not (r1 and (pb or mb)), so q1 stays low for one extra clock when p and mod are high.
* minimum length throughout for speed, pmos twice the nmos width
xmr1a st1 r1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmr1b st2 pb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmr1d st1 mb st2 vdd sg13_lv_pmos w=2u l=0.13u ng=1
* The clocked pmos sits next to x1 to keep stack charge off the held node.
xmr1c x1 clk st1 vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmr1e x1 r1 sn1 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr1f sn1 pb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr1g sn1 mb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xw2 st1 vss cparasitic c=1f
xw3 st2 vss cparasitic c=0.5f
xw4 x1 vss cparasitic c=1f
xw5 sn1 vss cparasitic c=0.5f

* precharge stage, unit size
xmr1h y1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmr1i y1 x1 sn2 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr1j sn2 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xw6 y1 vss cparasitic c=1f
xw7 sn2 vss cparasitic c=0.5f

* output stage, holds r1 while clk is low
* wider pmos for the output inverter load
xmr1k r1 y1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmr1l r1 clk sn3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmr1m sn3 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xw8 r1 vss cparasitic c=1.5f
xw9 sn3 vss cparasitic c=0.5f

* mod register mb, loads not (mod_in and q1)
* smaller pmos, two in parallel
xmmba st3 mod_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmmbb st3 clk_out vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmmbc xm clk st3 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmmbd xm mod_in sn4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmmbe sn4 clk_out vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xw10 st3 vss cparasitic c=1f
xw11 xm vss cparasitic c=1f
xw12 sn4 vss cparasitic c=0.5f

* precharge stage, unit size
xmmbf ym clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmmbg ym xm sn5 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmmbh sn5 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xw13 ym vss cparasitic c=1f
xw14 sn5 vss cparasitic c=0.5f

* output stage, feeds r1 logic and the mod_out inverter
xmmbi mb ym vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmmbj mb clk sn6 vss sg13_lv_nmos w=1u l=0.13u ng=1
xmmbk sn6 ym vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xw15 mb vss cparasitic c=1.5f
xw16 sn6 vss cparasitic c=0.5f

* static outputs
* clk_out drives the next cell clock or a kit buffer, and the mod register
xmoutp clk_out r1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xmoutn clk_out r1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xw17 clk_out vss cparasitic c=3f
* one gate load in the previous cell
xmmodp mod_out mb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmmodn mod_out mb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xw18 mod_out vss cparasitic c=2f

.ends div23
