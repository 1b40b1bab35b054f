.subckt v2i vdd vss vctrl iofs byp itail

* offset reference
* long l for matching and flicker
xm1 iofs iofs vss vss sg13_lv_nmos w=1u l=1u ng=1
* Adds about 40 ua that falls with temperature, so the sum with iofs
* (which rises with temperature) stays within a few percent from -40 to 125 c.
xm2 iofs vss vdd vdd sg13_lv_pmos w=2.6u l=2u ng=1

* offset gate low-pass
* 250 kohm, with xm3 a pole near 95 khz
xr1 iofs gofs vss rppd w=0.5u l=480u
* mos cap of a few pf
xm3 vss gofs vss vss sg13_lv_nmos w=24u l=24u ng=1
* bypass while the bias starts
* The gate node sits near 0.77 v, too high for an nmos switch alone, so a
* pmos driven from an inverted byp is placed in parallel.
xm4 iofs byp gofs vss sg13_lv_nmos w=1u l=0.13u ng=1
xm10 iofs bypass_n gofs vdd sg13_lv_pmos w=2u l=0.13u ng=1
* minimum inverter, drives two gates only
xm11 bypass_n byp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm12 bypass_n byp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* offset output
* 1.3x the reference leg
xm5 sum gofs vss vss sg13_lv_nmos w=1.3u l=1u ng=1

* control part
* wide, so it still conducts at 0.35 v and the slope stays even
xm6 sum vctrl srcn vss sg13_lv_nmos w=16u l=0.5u ng=2
* about 16 kohm sets the gain
xr2 srcn vss vss rppd w=2u l=118u

* summing mirror
* wide for a high drain level, keeps xm6 saturated at 0.85 v and 1.14 v supply
xm7 sum sum vdd vdd sg13_lv_pmos w=24u l=0.26u ng=4
xm8 itail sum vdd vdd sg13_lv_pmos w=24u l=0.26u ng=4

* tail master
* 1:8 to each ring tail
xm9 itail itail vss vss sg13_lv_nmos w=3u l=0.26u ng=1

* wire
xw1 sum vss cparasitic c=3f
xw2 itail vss cparasitic c=6f
xw3 gofs vss cparasitic c=2f
xw4 srcn vss cparasitic c=1f
xw5 bypass_n vss cparasitic c=1f
.ends v2i
