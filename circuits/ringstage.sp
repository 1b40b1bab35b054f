.subckt ringstage vdd vss inp inn outp outn itail b0 b1 b2 b3

* input pair
* minimum length, the pair needs the headroom at 1.14 v
xm1 outn inp tail vss sg13_lv_nmos w=7u l=0.13u ng=2
xm2 outp inn tail vss sg13_lv_nmos w=7u l=0.13u ng=2

* tail
* 2x lmin for flicker, 8x the v2i master
xm3 tail itail vss vss sg13_lv_nmos w=24u l=0.26u ng=4

* loads
* The cross-coupled pair is five times the diode pair. A stronger diode pair
* made the delay follow the tail current less and cut the slow-corner tuning.
xm4 outn outp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm5 outp outn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xm6 outn outn vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
xm7 outp outp vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1

* band bank on outp
* unit 4.8 ff, binary
xc0p outp sp0 cap_cmim w=1.78u l=1.78u
xc1p outp sp1 cap_cmim w=1.78u l=3.56u
xc2p outp sp2 cap_cmim w=3.56u l=3.56u
xc3p outp sp3 cap_cmim w=3.56u l=7.12u
* switch width scales with the bit, ron*c near 20 ps on every bit
xs0p sp0 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs1p sp1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2p sp2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xs3p sp3 b3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* band bank on outn
xc0n outn sn0 cap_cmim w=1.78u l=1.78u
xc1n outn sn1 cap_cmim w=1.78u l=3.56u
xc2n outn sn2 cap_cmim w=3.56u l=3.56u
xc3n outn sn3 cap_cmim w=3.56u l=7.12u
xs0n sn0 b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xs1n sn1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2n sn2 b2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xs3n sn3 b3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* wire
xw1 outp vss cparasitic c=4f
xw2 outn vss cparasitic c=4f
xw3 tail vss cparasitic c=1f
.ends ringstage
