ring tail current through bias start-up and the v2i bypass release

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bias.sp
.include ../circuits/v2i.sp
.include ../circuits/ringstage.sp

.param vdd=1.2

vsupply vdd 0 {vdd}
* ring stages on their own supply, which carries their tail currents alone
vring vddring 0 {vdd}

* pd falls at 20 ns, byp 64 reference cycles later, each through a kit cell
* The dc values are those after start-up and set the first operating point, which
* gives the final tail current; the transient starts from pd and byp high.
vpowerdown pd_in 0 dc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vbypass bypass_in 0 dc 0 pwl(0 {vdd} 1300n {vdd} 1300.1n 0)
xbuffer_pd pd pd_in vdd 0 sg13g2_buf_1
xbuffer_byp byp bypass_in vdd 0 sg13g2_buf_1

* bias and its other loads, as in the ring bench
xbias vdd 0 pd ipump iota iofs bias
xpump_ref ipump ipump 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xbuffer_ref iota iota 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xwire_iofs iofs 0 cparasitic c=10f

* control at the middle of the window, through the source resistance
vcontrol control 0 0.6
xsource control vctrl 0 rppd w=2u l=20u
xwire_vctrl vctrl 0 cparasitic c=15f

xv2i vdd 0 vctrl iofs byp itail v2i
xwire_itail itail 0 cparasitic c=10f

* ring tails as load, inputs held so that the stages stay still
xhigh high vdd 0 sg13g2_tiehi
xlow low vdd 0 sg13g2_tielo
xs1 vddring 0 high low op1 on1 itail low low low low ringstage
xs2 vddring 0 high low op2 on2 itail low low low low ringstage
xs3 vddring 0 high low op3 on3 itail low low low low ringstage

.control
set num_threads=1
op
let supply = v(vdd)
let settled = -i(vring) / 3
alter vpowerdown dc = $&supply
alter vbypass dc = $&supply
tran 2n 4u 0 2n
let tail = -i(vring) / 3
let deviation = 100 * abs(tail - op1.settled) / op1.settled
meas tran tail_settling_pct max deviation from=1.32u to=4u
meas tran tail_at_release_pct max deviation from=1.2u to=1.3u
meas tran tail_end_pct find deviation at=4u
let tail_final_ua = 1e6 * op1.settled
print tail_final_ua
shell /bin/sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
