.subckt v2i vdd vss vctrl iofs byp itail

* offset reference
* long l for matching and flicker
xm1 iofs iofs vss vss sg13_lv_nmos w=1u l=1u ng=1
* Adds about 27 ua that falls with temperature, so the sum with iofs
* (which rises with temperature) stays within a few percent from -40 to 125 c.
xm2 iofs vss vdd vdd sg13_lv_pmos w=2.4u l=2u ng=1

* offset turned to vdd
* 0.6x the reference leg, only sets the level ahead of the low-pass
xm5 pofs iofs vss vss sg13_lv_nmos w=0.6u l=1u ng=1
* 3 um like xm14, so the pair tracks
xm13 pofs pofs vdd vdd sg13_lv_pmos w=12u l=3u ng=2

* offset gate low-pass
* 250 kohm, with xm3 and the 4 pf gate of xm14 a pole near 90 khz
xr1 pofs gofs vss rppd w=0.5u l=480u
* The mos cap goes to vdd, so the filtered gate follows the source of xm14.
* Its gate leakage noise reaches the tail, so it is no larger than the pole needs.
xm3 vdd gofs vdd vdd sg13_lv_pmos w=16u l=16u ng=1
* bypass while the bias starts
* nmos and pmos in parallel, the gate node sits near 0.45 v
xm4 pofs byp gofs vss sg13_lv_nmos w=1u l=0.13u ng=1
xm10 pofs bypass_n gofs vdd sg13_lv_pmos w=2u l=0.13u ng=1
* minimum inverter, drives two gates only
xm11 bypass_n byp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm12 bypass_n byp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* offset output
* The only offset device after the low-pass, and it carries most of the tail,
* so it is long and wide for flicker. 14.5x xm13.
xm14 itail gofs vdd vdd sg13_lv_pmos w=174u l=3u ng=29

* control part
* minimum length keeps its gate load on vctrl at 25 to 60 ff
xm6 sum vctrl srcn vss sg13_lv_nmos w=60u l=0.26u ng=10
* about 2.5 kohm sets the gain
xr2 srcn vss vss rppd w=2u l=19.7u
* Part of the offset runs through the control mirror, so its pole stays above
* 250 mhz at 0.35 v. Long, so its share of noise is small.
xm15 sum iofs vss vss sg13_lv_nmos w=1.2u l=2u ng=1

* control mirror
* 0.5 um for flicker. Wider would lower the pole, and narrower would take
* headroom from xm6 at 0.85 v.
xm7 sum sum vdd vdd sg13_lv_pmos w=72u l=0.5u ng=12
xm8 itail sum vdd vdd sg13_lv_pmos w=72u l=0.5u ng=12

* tail master
* 0.26 um like the ring tails, so their ratio holds over temperature. Its flicker
* then falls only with gate area, so six 3 um fingers (3:4 to each tail) carry
* about 480 ua.
xm9 itail itail vss vss sg13_lv_nmos w=18u l=0.26u ng=6

* wire
xw1 sum vss cparasitic c=6f
xw2 itail vss cparasitic c=10f
xw3 gofs vss cparasitic c=3f
xw4 srcn vss cparasitic c=3f
xw5 bypass_n vss cparasitic c=1f
xw6 pofs vss cparasitic c=2f
.ends v2i
