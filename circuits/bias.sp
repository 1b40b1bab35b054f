.subckt bias vdd vss pd ipump iota iofs

* power-down inverter
* minimum size, static load only
xmpdp pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xw1 pdb vss cparasitic c=1f

* beta multiplier core
* 1 um length for matching, moderate inversion at 10 ua
xm1 vn vn vss vss sg13_lv_nmos w=4u l=1u ng=1
* four times xm1
xm2 vp vn vsrc vss sg13_lv_nmos w=16u l=1u ng=4
* sets 10 ua in the core
xrs vsrc vss vss rppd w=1u l=31u
* 2 um length for output resistance, 4 um fingers shared with the mirrors
xm3 vn vp vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xm4 vp vp vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xw2 vn vss cparasitic c=3f
xw3 vp vss cparasitic c=3f
xw4 vsrc vss cparasitic c=2f

* start-up leg
* long and narrow so the sense pull-up draws well under 1 ua
xmsu1 sense pd vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1
* overpowers xmsu1 once vn is up
xmsu2 sense vn vss vss sg13_lv_nmos w=1u l=1u ng=1
* clamp only
xmsu3 sense pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* kick of a few ua into the core
xmsu4 vp sense vn vss sg13_lv_nmos w=1u l=0.5u ng=1
xw5 sense vss cparasitic c=1f

* power-down clamps
* minimum size, they only hold gates
xmoff1 vp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xmoff2 vn pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmoff3 vg pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* supply fraction for ipump
* four equal units, tap at one quarter, 10 ua
xrd1 vdd vd1 vss rppd w=1u l=115u
xrd2 vd1 vd2 vss rppd w=1u l=115u
xrd3 vd2 vref vss rppd w=1u l=115u
xrd4 vref vdiv vss rppd w=1u l=115u
* wide so its on-resistance stays below 0.2 % of the string
xmdsw vdiv pdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xw6 vd1 vss cparasitic c=2f
xw7 vd2 vss cparasitic c=2f
xw8 vref vss cparasitic c=2f
xw9 vdiv vss cparasitic c=1f

* ipump forcing amplifier
* 5 ua tail, one finger of the core mirror
xmtail ntail vp vdd vdd sg13_lv_pmos w=4u l=2u ng=1
* pmos pair for the 0.3 v input level
xma na vx ntail vdd sg13_lv_pmos w=8u l=2u ng=1
xmb vg vref ntail vdd sg13_lv_pmos w=8u l=2u ng=1
* 4 um length for gain
xmla na na vss vss sg13_lv_nmos w=2u l=4u ng=1
xmlb vg na vss vss sg13_lv_nmos w=2u l=4u ng=1
* dominant pole for about 80 degrees of loop margin
* It is tied to vdd so that a supply step moves the gate along with the source.
xcc vdd vg cap_cmim w=37u l=37u
xw10 ntail vss cparasitic c=2f
xw11 na vss cparasitic c=2f
xw12 vg vss cparasitic c=3f

* v over r leg
* 2 um length to match the output mirror
xmp vx vg vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* 2 um wide like the loop filter resistor, 8.8 ua at vdd/4
xrp vx vss vss rppd w=2u l=275u
xw13 vx vss cparasitic c=3f

* outputs
* unit copy of xmp
xmopump ipump vg vdd vdd sg13_lv_pmos w=8u l=2u ng=2
* twice the core current
xmoota iota vp vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xmoofs iofs vp vdd vdd sg13_lv_pmos w=16u l=2u ng=4

.ends bias
