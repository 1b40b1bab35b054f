.subckt d2c vdd vss inp inn out

* input inverters
* weak pmos puts the trip point near the middle of the ring swing
xm1 pbar inp vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm2 pbar inp vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1
xm3 nbar inn vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xm4 nbar inn vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1

* cross-coupling
* A quarter of the input inverters. It pulls the two edges together, so
* the unequal rise and fall of a single ring output do not skew the duty.
xm5 nbar pbar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm6 nbar pbar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm7 pbar nbar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xm8 pbar nbar vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* output
* sized for 10 to 20 ff
xm9 out pbar vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm10 out pbar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* twin of the output, keeps pbar and nbar equally loaded
xm11 twin nbar vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xm12 twin nbar vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1

* wire
xw1 pbar vss cparasitic c=1f
xw2 nbar vss cparasitic c=1f
xw3 twin vss cparasitic c=8f
.ends d2c
