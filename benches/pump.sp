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
.param tstart=100n tseg=60n

* supplies, split to read each block's power
vdd vdd 0 {vdd}
vddpfd vddpfd 0 {vdd}
vddcp vddcp 0 {vdd}
vss vss 0 0

* one 50 mhz source for ref and fdiv
vclk clksource vss pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rclk clksource clk 1k
xwire_clk clk vss cparasitic c=10f
xrefbuf ref clk vdd vss sg13g2_buf_1
xfdivbuf fdiv clk vdd vss sg13g2_buf_1

* static controls
vlow low vss 0
vhigh high vss {vdd}
xlowbuf static0 low vdd vss sg13g2_buf_1
xhighbuf static1 high vdd vss sg13g2_buf_1

* pump code, one step every three segments
vcode0 code0 vss pulse(0 {vdd} {tstart+3*tseg} 100p 100p {3*tseg-100p} {6*tseg})
vcode1 code1 vss pulse(0 {vdd} {tstart+6*tseg} 100p 100p {6*tseg-100p} {12*tseg})
vcode2 code2 vss pulse(0 {vdd} {tstart+12*tseg} 100p 100p {12*tseg-100p} {24*tseg})
vcode3 code3 vss pulse(0 {vdd} {tstart+24*tseg} 100p 100p {24*tseg-100p} {48*tseg})
xcode0buf icp0 code0 vdd vss sg13g2_buf_1
xcode1buf icp1 code1 vdd vss sg13g2_buf_1
xcode2buf icp2 code2 vdd vss sg13g2_buf_1
xcode3buf icp3 code3 vdd vss sg13g2_buf_1

* operating point 0.35, 0.60 and 0.85 v in turn, held for the first 30 ns of each segment
vset vset vss pwl(0 0.35 100n 0.35 160n 0.35 161n 0.60 220n 0.60 221n 0.85 279n 0.85 280n 0.35) r=100n
vhold hold vss pulse({vdd} 0 {tstart+30n} 100p 100p {tseg-30n-200p} {tseg})
xholdbuf holdp hold vdd vss sg13g2_buf_4
xholdinv holdn holdp vdd vss sg13g2_inv_4
xmsetn vctrl holdp vset vss sg13_lv_nmos w=20u l=0.13u ng=4
xmsetp vctrl holdn vset vdd sg13_lv_pmos w=40u l=0.13u ng=8
xmset1n vc1 holdp vset vss sg13_lv_nmos w=20u l=0.13u ng=4
xmset1p vc1 holdn vset vdd sg13_lv_pmos w=40u l=0.13u ng=8

* blocks
xbias vdd vss static0 ipump iota iofs bias
xpfd vddpfd vss ref fdiv static1 up upb dn dnb pfd
* zero-volt probe: the charge the pump delivers into the filter
vprobe vctrl pumpout 0
xcp vddcp vss up upb dn dnb pumpout icp0 icp1 icp2 icp3 static0 static0 static0 ipump iota chargepump
xlf vctrl vc1 vss loopfilter
xv2i vdd vss vctrl iofs static1 itail v2i

* Gear and a 2 ns step limit, because the run stopped on "timestep too small" at a
* clock edge after 2 us with trap, and with gear alone, at the slow and fast corners.
.option method=gear
.tran 4n {tstart+48*tseg} 0 2n

.control
set noaskquit
run
if time[length(time)-1] < 2.97e-6
  echo "transient stopped early"
  quit 1
end

* one whole reference cycle after the hold opens
* i(vprobe) flows from vctrl into the pump, so a positive charge leaves the filter
let tstart = 100e-9
let tseg = 60e-9
let idlediff = v(xcp.idle) - v(vctrl)
let k = 0
while k < 48
  let from = tstart + k*tseg + 35e-9
  let to = from + 20e-9
  let charge = 1e99
  let offset = 1e99
  meas tran charge integ i(vprobe) from=$&from to=$&to
  meas tran offset avg idlediff from=$&from to=$&to
  if charge > 1e98 | offset > 1e98
    echo "measurement failed in segment $&k"
    quit 1
  end
  echo probe_charge_{$&k} = $&charge
  echo idle_offset_{$&k} = $&offset
  let k = k + 1
end

let half = v(vddpfd)[0]/2
* the 40th up pulse, its fall searched from its own rise
meas tran uprise when v(up)=$&half rise=40
meas tran upfall when v(up)=$&half fall=1 td=$&uprise
let upwidth = upfall - uprise
meas tran ipump avg i(vddcp) from=1.2e-6 to=1.24e-6
meas tran ipfd avg i(vddpfd) from=1.2e-6 to=1.24e-6
let reset_pulse_ps = 1e12*upwidth
let pump_power_mw = -1e3*ipump*v(vddcp)[0]
let pfd_power_mw = -1e3*ipfd*v(vddpfd)[0]
print reset_pulse_ps pump_power_mw pfd_power_mw
.endc

.end
