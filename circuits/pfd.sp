.subckt pfd vdd vss ref fdiv en up upb dn dnb

xtie dhigh vdd vss sg13g2_tiehi

* edge flops, d tied high
xffup qup qupn ref dhigh rstb vdd vss sg13g2_dfrbp_1
xffdn qdn qdnn fdiv dhigh rstb vdd vss sg13g2_dfrbp_1

* reset with delay against the dead zone
xrstnand rst0 qup qdn vdd vss sg13g2_nand2_1
* two buffers bring the up and down pulse to about 250 ps typical
xdly1 rst1 rst0 vdd vss sg13g2_buf_1
xdly2 rstd rst1 vdd vss sg13g2_buf_1
* en low holds both flops in reset
xrsten rstb rstd en vdd vss sg13g2_and2_1

* pump drive
* The outputs are gated by the delayed reset, because the flop's own reset to Q
* (about 270 ps typical) would stretch the pulse past 400 ps at the slow corner.
xupdrv up qup rstd vdd vss sg13g2_and2_2
xupbdrv upbfast qup rstd vdd vss sg13g2_nand2_2
xdndrv dn qdn rstd vdd vss sg13g2_and2_2
xdnbdrv dnbfast qdn rstd vdd vss sg13g2_nand2_2

* complements held back by one gate delay, so that each pair crosses together
* The static phase error follows any skew between them closely.
xmupbn upbfast vdd upb vss sg13_lv_nmos w=0.3u l=0.13u
xmupbp upbfast vss upb vdd sg13_lv_pmos w=0.3u l=0.13u
xmdnbn dnbfast vdd dnb vss sg13_lv_nmos w=0.3u l=0.13u
xmdnbp dnbfast vss dnb vdd sg13_lv_pmos w=0.3u l=0.13u

* wire
xw1 qup vss cparasitic c=2f
xw2 qdn vss cparasitic c=2f
xw3 rst0 vss cparasitic c=1f
xw4 rst1 vss cparasitic c=1f
xw5 rstd vss cparasitic c=3f
xw6 rstb vss cparasitic c=3f
xw7 upbfast vss cparasitic c=1f
xw8 dnbfast vss cparasitic c=1f

.ends
