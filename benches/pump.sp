* detector, charge pump and loop filter: static phase error and idle tracking

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bias.sp
.include ../circuits/pfd.sp
.include ../circuits/chargepump.sp
.include ../circuits/loopfilter.sp
.include ../circuits/v2i.sp

.param vdd=1.2
.param skew=150p tblock=380n
.param window_low={min(0.35, 7*vdd/24-0.01)} window_high={max(0.85, 17*vdd/24+0.01)}

* supplies, split to read each block's power
vdd vdd 0 {vdd}
vddpfd vddpfd 0 {vdd}
vddcp vddcp 0 {vdd}
vss vss 0 0

* reference and divider stand-in, 50 mhz, edges in measured cycles only
* Each code holds for 380 ns: 140 ns for the trim to settle, then one 80 ns segment
* for each level. A segment's first cycle holds the filter and its other three have
* the divider edge early, late and early. Both inputs stay low in the cycles that are
* not measured, so the detector rests in reset there, as it does after each pulse.
vref refsource vss pwl(0 0
+ 165n 0 165.1n {vdd} 175n {vdd} 175.1n 0
+ 185n 0 185.1n {vdd} 195n {vdd} 195.1n 0
+ 205n 0 205.1n {vdd} 215n {vdd} 215.1n 0
+ 245n 0 245.1n {vdd} 255n {vdd} 255.1n 0
+ 265n 0 265.1n {vdd} 275n {vdd} 275.1n 0
+ 285n 0 285.1n {vdd} 295n {vdd} 295.1n 0
+ 325n 0 325.1n {vdd} 335n {vdd} 335.1n 0
+ 345n 0 345.1n {vdd} 355n {vdd} 355.1n 0
+ 365n 0 365.1n {vdd} 375n {vdd} 375.1n 0
+ {tblock} 0) r=0
rref refsource refin 1k
xwire_ref refin vss cparasitic c=10f
xrefbuf ref refin vdd vss sg13g2_buf_1

vfdiv fdivsource vss pwl(0 0
+ {165n-skew} 0 {165.1n-skew} {vdd} {175n-skew} {vdd} {175.1n-skew} 0
+ {185n+skew} 0 {185.1n+skew} {vdd} {195n+skew} {vdd} {195.1n+skew} 0
+ {205n-skew} 0 {205.1n-skew} {vdd} {215n-skew} {vdd} {215.1n-skew} 0
+ {245n-skew} 0 {245.1n-skew} {vdd} {255n-skew} {vdd} {255.1n-skew} 0
+ {265n+skew} 0 {265.1n+skew} {vdd} {275n+skew} {vdd} {275.1n+skew} 0
+ {285n-skew} 0 {285.1n-skew} {vdd} {295n-skew} {vdd} {295.1n-skew} 0
+ {325n-skew} 0 {325.1n-skew} {vdd} {335n-skew} {vdd} {335.1n-skew} 0
+ {345n+skew} 0 {345.1n+skew} {vdd} {355n+skew} {vdd} {355.1n+skew} 0
+ {365n-skew} 0 {365.1n-skew} {vdd} {375n-skew} {vdd} {375.1n-skew} 0
+ {tblock} 0) r=0
rfdiv fdivsource fdivin 1k
xwire_fdiv fdivin vss cparasitic c=10f
xfdivbuf fdiv fdivin vdd vss sg13g2_buf_1

* static controls
vlow low vss 0
vhigh high vss {vdd}
xlowbuf static0 low vdd vss sg13g2_buf_1
xhighbuf static1 high vdd vss sg13g2_buf_1

* detector enable, low at the operating point
* The detector's flops and their reset loop have more than one dc state, and
* with some mismatch samples the operating point found none of them.
venable enablesource vss pwl(0 0 1n 0 1.1n {vdd})
xenablebuf enable enablesource vdd vss sg13g2_buf_1

* pump code, one step every 380 ns
vcode0 code0 vss pulse(0 {vdd} {tblock} 100p 100p {tblock-100p} {2*tblock})
vcode1 code1 vss pulse(0 {vdd} {2*tblock} 100p 100p {2*tblock-100p} {4*tblock})
vcode2 code2 vss pulse(0 {vdd} {4*tblock} 100p 100p {4*tblock-100p} {8*tblock})
vcode3 code3 vss pulse(0 {vdd} {8*tblock} 100p 100p {8*tblock-100p} {16*tblock})
xcode0buf icp0 code0 vdd vss sg13g2_buf_1
xcode1buf icp1 code1 vdd vss sg13g2_buf_1
xcode2buf icp2 code2 vdd vss sg13g2_buf_1
xcode3buf icp3 code3 vdd vss sg13g2_buf_1

* operating point at the window's low end, 0.60 v and its high end
* The ends follow the supply, because the band search accepts a lock point in a
* window that does. The filter is held while the trim settles and for the first
* 15 ns of each segment.
vset vset vss pwl(0 {window_low} 219.9n {window_low} 220n 0.60 299.9n 0.60
+ 300n {window_high} 379.9n {window_high} {tblock} {window_low}) r=0
vhold hold vss pwl(0 {vdd} 155n {vdd} 155.1n 0 219.9n 0 220n {vdd} 235n {vdd} 235.1n 0
+ 299.9n 0 300n {vdd} 315n {vdd} 315.1n 0 379.9n 0 {tblock} {vdd}) r=0
xholdbuf holdp hold vdd vss sg13g2_buf_4
xholdinv holdn holdp vdd vss sg13g2_inv_4
xmsetn vctrl holdp vset vss sg13_lv_nmos w=20u l=0.13u ng=4
xmsetp vctrl holdn vset vdd sg13_lv_pmos w=40u l=0.13u ng=8
* four times wider on c1, so that it settles within the 15 ns hold
xmset1n vc1 holdp vset vss sg13_lv_nmos w=80u l=0.13u ng=16
xmset1p vc1 holdn vset vdd sg13_lv_pmos w=160u l=0.13u ng=32

* blocks
xbias vdd vss static0 ipump iota iofs bias
xpfd vddpfd vss ref fdiv enable up upb dn dnb pfd
* zero-volt probe: the charge the pump delivers into the filter
vprobe vctrl pumpout 0
xcp vddcp vss up upb dn dnb pumpout icp0 icp1 icp2 icp3 static0 static0 static0 ipump iota chargepump
xlf vctrl vc1 vss loopfilter
xv2i vdd vss vctrl iofs static1 itail v2i

.option method=gear abstol=1e-13 vntol=1e-7 rshunt=1e12
* The kit cells' stack nodes and the off trim sources are held by leakage alone, too little
* for the operating point's homotopies at ss, 1.14 V, -40 C. rshunt gives them a path.
* Gear and a 2 ns step limit, because the first bench stopped on "timestep too
* small" at a clock edge after 2 us with trap at the slow and fast corners.
* Tighter abstol and vntol, because gear stopped the same way on the detector's
* reset edge at 26 ns in one mismatch sample of the extracted pump.
.tran 4n {16*tblock} 0 2n

.control
set noaskquit
run
if time[length(time)-1] < 6.079e-6
  echo "transient stopped early"
  quit 1
end

* three measured cycles a segment, the divider edge early, late and early again
* i(vprobe) flows from vctrl into the pump, so a positive charge leaves the filter
let half = v(vddpfd)[0]/2
let idlediff = v(xcp.idle) - v(vctrl)
let k = 0
while k < 48
  let segment = 380e-9*floor(k/3) + 140e-9 + 80e-9*(k - 3*floor(k/3))
  let charge = vector(3)
  let skew = vector(3)
  let j = 1
  while j < 4
    let from = segment + j*20e-9 - 5e-9
    let to = from + 20e-9
    let q = 1e99
    let tref = 1e99
    let tfdiv = 1e99
    meas tran q integ i(vprobe) from=$&from to=$&to
    meas tran tref when v(ref)=$&half rise=1 td=$&from
    meas tran tfdiv when v(fdiv)=$&half rise=1 td=$&from
    if q > 1e98 | tref > 1e98 | tfdiv > 1e98
      echo "measurement failed in segment $&k, cycle $&j"
      quit 1
    end
    let charge[j-1] = q
    let skew[j-1] = tfdiv - tref
    let j = j + 1
  end
  let from = segment + 20e-9
  let to = segment + 75e-9
  let offset = 1e99
  let level = 1e99
  meas tran offset avg idlediff from=$&from to=$&to
  meas tran level avg v(vctrl) from=$&from to=$&to
  if offset > 1e98 | level > 1e98
    echo "measurement failed in segment $&k"
    quit 1
  end
  let charge_early = (charge[0] + charge[2])/2
  let charge_late = charge[1]
  let skew_early = (skew[0] + skew[2])/2
  let skew_late = skew[1]
  echo probe_charge_early_{$&k} = $&charge_early
  echo probe_charge_late_{$&k} = $&charge_late
  echo fdiv_lag_early_{$&k} = $&skew_early
  echo fdiv_lag_late_{$&k} = $&skew_late
  echo idle_offset_{$&k} = $&offset
  echo control_level_{$&k} = $&level
  let k = k + 1
end

* code 2 at 0.60 v, last cycle, with fdiv early
meas tran uprise when v(up)=$&half rise=1 td=1.04e-6
meas tran upfall when v(up)=$&half fall=1 td=$&uprise
let upwidth = upfall - uprise
meas tran ipump avg i(vddcp) from=1.035e-6 to=1.055e-6
meas tran ipfd avg i(vddpfd) from=1.035e-6 to=1.055e-6
let reset_pulse_ps = 1e12*upwidth
let pump_power_mw = -1e3*ipump*v(vddcp)[0]
let pfd_power_mw = -1e3*ipfd*v(vddpfd)[0]
print reset_pulse_ps pump_power_mw pfd_power_mw
shell /bin/sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
