* drawn charge pump and buffer alone: static phase error from kit-cell pulses

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bias.sp
.include ../circuits/pfd.sp
.include ../circuits/chargepump.sp
.include ../circuits/loopfilter.sp

.param vdd=1.2
* the first run times the detector alone, and the main run drives the pump with pulses of its width
.param detector=1 width=250p lead=150p edge=25p tblock=320n

vdd vdd 0 {vdd}

* bias, powered up
xpowerup pd vdd 0 sg13g2_tielo
xbias vdd 0 pd ipump iota iofs bias
xwire_ipump ipump 0 cparasitic c=5f
xwire_iota iota 0 cparasitic c=5f
* the v2i's offset reference diode
xofs_load iofs iofs 0 0 sg13_lv_nmos w=1u l=1u
xwire_iofs iofs 0 cparasitic c=10f

xtiehi high vdd 0 sg13g2_tiehi
xtielo low vdd 0 sg13g2_tielo

.if (detector == 1)

* detector for the pulse width, ref and fdiv aligned at 2 ns
* its outputs carry the pump's steering gates
vrefs refs 0 pwl(0 0 2n 0 2.1n {vdd})
rref refs refin 1k
xrefbuf ref refin vdd 0 sg13g2_buf_1
vdivs divs 0 pwl(0 0 2n 0 2.1n {vdd})
rdiv divs divin 1k
xdivbuf fdiv divin vdd 0 sg13g2_buf_1
vens ens 0 pwl(0 0 0.5n 0 0.6n {vdd})
xenbuf en ens vdd 0 sg13g2_buf_1
xpfd vdd 0 ref fdiv en pfdup pfdupb pfddn pfddnb pfd
xloadup loadup pfdup high vdd 0 sg13g2_nand2_2
xloadupb loadupb pfdupb high vdd 0 sg13g2_nand2_2
xloaddn loaddn pfddn low vdd 0 sg13g2_nor2_2
xloaddnb loaddnb pfddnb low vdd 0 sg13g2_nor2_2
xwire_pfdup pfdup 0 cparasitic c=3f
xwire_pfdupb pfdupb 0 cparasitic c=3f
xwire_pfddn pfddn 0 cparasitic c=3f
xwire_pfddnb pfddnb 0 cparasitic c=3f
.save v(vdd) v(pfdup) v(pfddn)

.else

* pump drive, one pattern for each code
* Pulses start 5 ns into each measured cycle and all end at 5 ns + width. In the first
* and third cycle of a level dn starts early by lead, in the second up does. The cycles
* that hold the filter or let the trim settle carry no pulse, which saves a third of
* the run and moves no figure by more than 0.2 ps.
vups ups 0 pwl(0 0
+ {105n-edge} 0 {105n+edge} {vdd} {105n+width-edge} {vdd} {105n+width+edge} 0
+ {125n-lead-edge} 0 {125n-lead+edge} {vdd} {125n+width-edge} {vdd} {125n+width+edge} 0
+ {145n-edge} 0 {145n+edge} {vdd} {145n+width-edge} {vdd} {145n+width+edge} 0
+ {185n-edge} 0 {185n+edge} {vdd} {185n+width-edge} {vdd} {185n+width+edge} 0
+ {205n-lead-edge} 0 {205n-lead+edge} {vdd} {205n+width-edge} {vdd} {205n+width+edge} 0
+ {225n-edge} 0 {225n+edge} {vdd} {225n+width-edge} {vdd} {225n+width+edge} 0
+ {265n-edge} 0 {265n+edge} {vdd} {265n+width-edge} {vdd} {265n+width+edge} 0
+ {285n-lead-edge} 0 {285n-lead+edge} {vdd} {285n+width-edge} {vdd} {285n+width+edge} 0
+ {305n-edge} 0 {305n+edge} {vdd} {305n+width-edge} {vdd} {305n+width+edge} 0
+ {tblock} 0) r=0
vupbs upbs 0 pwl(0 {vdd}
+ {105n-edge} {vdd} {105n+edge} 0 {105n+width-edge} 0 {105n+width+edge} {vdd}
+ {125n-lead-edge} {vdd} {125n-lead+edge} 0 {125n+width-edge} 0 {125n+width+edge} {vdd}
+ {145n-edge} {vdd} {145n+edge} 0 {145n+width-edge} 0 {145n+width+edge} {vdd}
+ {185n-edge} {vdd} {185n+edge} 0 {185n+width-edge} 0 {185n+width+edge} {vdd}
+ {205n-lead-edge} {vdd} {205n-lead+edge} 0 {205n+width-edge} 0 {205n+width+edge} {vdd}
+ {225n-edge} {vdd} {225n+edge} 0 {225n+width-edge} 0 {225n+width+edge} {vdd}
+ {265n-edge} {vdd} {265n+edge} 0 {265n+width-edge} 0 {265n+width+edge} {vdd}
+ {285n-lead-edge} {vdd} {285n-lead+edge} 0 {285n+width-edge} 0 {285n+width+edge} {vdd}
+ {305n-edge} {vdd} {305n+edge} 0 {305n+width-edge} 0 {305n+width+edge} {vdd}
+ {tblock} {vdd}) r=0
vdns dns 0 pwl(0 0
+ {105n-lead-edge} 0 {105n-lead+edge} {vdd} {105n+width-edge} {vdd} {105n+width+edge} 0
+ {125n-edge} 0 {125n+edge} {vdd} {125n+width-edge} {vdd} {125n+width+edge} 0
+ {145n-lead-edge} 0 {145n-lead+edge} {vdd} {145n+width-edge} {vdd} {145n+width+edge} 0
+ {185n-lead-edge} 0 {185n-lead+edge} {vdd} {185n+width-edge} {vdd} {185n+width+edge} 0
+ {205n-edge} 0 {205n+edge} {vdd} {205n+width-edge} {vdd} {205n+width+edge} 0
+ {225n-lead-edge} 0 {225n-lead+edge} {vdd} {225n+width-edge} {vdd} {225n+width+edge} 0
+ {265n-lead-edge} 0 {265n-lead+edge} {vdd} {265n+width-edge} {vdd} {265n+width+edge} 0
+ {285n-edge} 0 {285n+edge} {vdd} {285n+width-edge} {vdd} {285n+width+edge} 0
+ {305n-lead-edge} 0 {305n-lead+edge} {vdd} {305n+width-edge} {vdd} {305n+width+edge} 0
+ {tblock} 0) r=0
vdnbs dnbs 0 pwl(0 {vdd}
+ {105n-lead-edge} {vdd} {105n-lead+edge} 0 {105n+width-edge} 0 {105n+width+edge} {vdd}
+ {125n-edge} {vdd} {125n+edge} 0 {125n+width-edge} 0 {125n+width+edge} {vdd}
+ {145n-lead-edge} {vdd} {145n-lead+edge} 0 {145n+width-edge} 0 {145n+width+edge} {vdd}
+ {185n-lead-edge} {vdd} {185n-lead+edge} 0 {185n+width-edge} 0 {185n+width+edge} {vdd}
+ {205n-edge} {vdd} {205n+edge} 0 {205n+width-edge} 0 {205n+width+edge} {vdd}
+ {225n-lead-edge} {vdd} {225n-lead+edge} 0 {225n+width-edge} 0 {225n+width+edge} {vdd}
+ {265n-lead-edge} {vdd} {265n-lead+edge} 0 {265n+width-edge} 0 {265n+width+edge} {vdd}
+ {285n-edge} {vdd} {285n+edge} 0 {285n+width-edge} 0 {285n+width+edge} {vdd}
+ {305n-lead-edge} {vdd} {305n-lead+edge} 0 {305n+width-edge} 0 {305n+width+edge} {vdd}
+ {tblock} {vdd}) r=0
rup ups upin 1k
rupb upbs upbin 1k
rdn dns dnin 1k
rdnb dnbs dnbin 1k
* four equal cells, so that each complement crosses with its pulse
xupbuf up upin vdd 0 sg13g2_buf_2
xupbbuf upb upbin vdd 0 sg13g2_buf_2
xdnbuf dn dnin vdd 0 sg13g2_buf_2
xdnbbuf dnb dnbin vdd 0 sg13g2_buf_2
xwire_up up 0 cparasitic c=3f
xwire_upb upb 0 cparasitic c=3f
xwire_dn dn 0 cparasitic c=3f
xwire_dnb dnb 0 cparasitic c=3f

* pump code, one step every 320 ns
vcode0 code0 0 pulse(0 {vdd} {tblock+0.6n} 100p 100p {tblock-100p} {2*tblock})
vcode1 code1 0 pulse(0 {vdd} {2*tblock+0.6n} 100p 100p {2*tblock-100p} {4*tblock})
vcode2 code2 0 pulse(0 {vdd} {4*tblock+0.6n} 100p 100p {4*tblock-100p} {8*tblock})
vcode3 code3 0 pulse(0 {vdd} {8*tblock+0.6n} 100p 100p {8*tblock-100p} {16*tblock})
xcode0buf icp0 code0 vdd 0 sg13g2_buf_1
xcode1buf icp1 code1 vdd 0 sg13g2_buf_1
xcode2buf icp2 code2 vdd 0 sg13g2_buf_1
xcode3buf icp3 code3 vdd 0 sg13g2_buf_1

* control voltage
* Each code has four 80 ns segments: one for the trim to settle, then 0.35, 0.60 and
* 0.85 V. The filter is held through the settling segment and the first 15 ns of each
* level, and then left to the pump. The code, hold and drive sources keep their
* edges at least 0.1 ns apart, because two breakpoints a few rounding steps apart
* stopped the pump bench of the loop with "timestep too small".
vset vset 0 pwl(0 0.85 1n 0.85 1.1n 0.35 159n 0.35 159.1n 0.60 239n 0.60 239.1n 0.85 {tblock} 0.85) r=0 td=0.2n
vhold hold 0 pwl(0 {vdd} 95n {vdd} 95.1n 0 161n 0 161.1n {vdd} 175n {vdd} 175.1n 0
+ 241n 0 241.1n {vdd} 255n {vdd} 255.1n 0 319.3n 0 319.4n {vdd} {tblock} {vdd}) r=0 td=0.2n
xholdbuf holdp hold vdd 0 sg13g2_buf_4
xholdinv holdn holdp vdd 0 sg13g2_inv_4
xmsetn vctrl holdp vset 0 sg13_lv_nmos w=20u l=0.13u ng=4
xmsetp vctrl holdn vset vdd sg13_lv_pmos w=40u l=0.13u ng=8
* four times wider on c1, so that it settles within the hold
xmset1n vc1 holdp vset 0 sg13_lv_nmos w=80u l=0.13u ng=16
xmset1p vc1 holdn vset vdd sg13_lv_pmos w=160u l=0.13u ng=32

* pump and filter
* i(vprobe) is the current from the filter into the pump
vprobe vctrl pumpout 0
xcp vdd 0 up upb dn dnb pumpout icp0 icp1 icp2 icp3 low low low ipump iota chargepump
xlf vctrl vc1 0 loopfilter
xwire_vctrl vctrl 0 cparasitic c=15f
.save v(vdd) v(up) v(dn) i(vprobe)

.endif

.option method=gear

.control
set noaskquit

* detector reset pulse, both outputs high
tran 5p 3n 0 5p
let half = v(vdd)[0]/2
let uprise = 1e99
let upfall = 1e99
let dnrise = 1e99
let dnfall = 1e99
meas tran uprise when v(pfdup)=$&half rise=1 > /dev/null
meas tran upfall when v(pfdup)=$&half fall=1 > /dev/null
meas tran dnrise when v(pfddn)=$&half rise=1 > /dev/null
meas tran dnfall when v(pfddn)=$&half fall=1 > /dev/null
if uprise > 1e98 | upfall > 1e98 | dnrise > 1e98 | dnfall > 1e98
  echo "the detector gave no pulse"
  quit 1
end
let start = uprise
if dnrise > uprise
  let start = dnrise
end
let stop = upfall
if dnfall < upfall
  let stop = dnfall
end
let pulse_width = stop - start
if pulse_width < 50e-12 | pulse_width > 1e-9
  echo "detector reset pulse of $&pulse_width s is implausible"
  quit 1
end
let detector_reset_ps = 1e12*pulse_width
echo detector_reset_ps = $&detector_reset_ps
alterparam detector = 0
alterparam width = $&pulse_width
reset

* main run, 16 codes
* Gear and a 2 ns step limit, as in the pump bench of the loop, which stopped on
* "timestep too small" at clock edges with trap.
tran 4n 5.12u 0 2n
if time[length(time)-1] < 5.119e-6
  echo "transient stopped early"
  quit 1
end

* three measured cycles a segment, dn early, up early, dn early
* The lag is the up pulse's width less the down pulse's, both at the pump's inputs,
* which is the fdiv lag that the detector turns into these pulses.
let half = v(vdd)[0]/2
let k = 0
while k < 48
  let segment = 320e-9*floor(k/3) + 80e-9*(k - 3*floor(k/3) + 1)
  let charge = vector(3)
  let lag = vector(3)
  let j = 1
  while j < 4
    let from = segment + j*20e-9
    let to = from + 19e-9
    let q = 1e99
    let upwidth = 1e99
    let dnwidth = 1e99
    meas tran q integ i(vprobe) from=$&from to=$&to > /dev/null
    meas tran upwidth trig v(up) val=$&half rise=1 td=$&from targ v(up) val=$&half fall=1 td=$&from > /dev/null
    meas tran dnwidth trig v(dn) val=$&half rise=1 td=$&from targ v(dn) val=$&half fall=1 td=$&from > /dev/null
    if q > 1e98 | upwidth > 1e98 | dnwidth > 1e98
      echo "measurement failed in segment $&k, cycle $&j"
      quit 1
    end
    let charge[j-1] = q
    let lag[j-1] = upwidth - dnwidth
    let j = j + 1
  end
  let charge_early = (charge[0] + charge[2])/2
  let charge_late = charge[1]
  let lag_early = (lag[0] + lag[2])/2
  let lag_late = lag[1]
  echo probe_charge_early_{$&k} = $&charge_early
  echo probe_charge_late_{$&k} = $&charge_late
  echo fdiv_lag_early_{$&k} = $&lag_early
  echo fdiv_lag_late_{$&k} = $&lag_late
  let k = k + 1
end
shell /bin/sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
