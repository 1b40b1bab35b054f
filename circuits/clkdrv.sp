.subckt clkdrv vdd vss in out

* four stages, so the clock keeps its polarity
* minimum length throughout for edge rate

* input stage, about 5 ff on the d2c
* Its p/n ratio sets where the slow d2c edge is sliced, so duty is trimmed on the later stages.
xm1p n1 in vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1
xm1n n1 in vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1
xw1 n1 vss cparasitic c=1f

* fanout of about 3 a stage
* p/n ratios of 2.5, 1.9 and 2.4 balance the rising and falling paths
xm2p n2 n1 vdd vdd sg13_lv_pmos w=5.3u l=0.13u ng=2
xm2n n2 n1 vss vss sg13_lv_nmos w=2.1u l=0.13u ng=1
xw2 n2 vss cparasitic c=2f

xm3p n3 n2 vdd vdd sg13_lv_pmos w=14u l=0.13u ng=5
xm3n n3 n2 vss vss sg13_lv_nmos w=7.2u l=0.13u ng=3
xw3 n3 vss cparasitic c=3f

* output stage, 60 ps into the wire and the buf_16 gate at the slow corner
xm4p out n3 vdd vdd sg13_lv_pmos w=42u l=0.13u ng=14
xm4n out n3 vss vss sg13_lv_nmos w=17.5u l=0.13u ng=7

.ends clkdrv
