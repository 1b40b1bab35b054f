ring oscillator band set and control gain

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bias.sp
.include ../circuits/v2i.sp
.include ../circuits/ringstage.sp
.include ../circuits/d2c.sp
.include ../circuits/vco.sp

.param vdd=1.2

vsupply vdd 0 {vdd}

* bias, powered up
xpowerup pd vdd 0 sg13g2_tielo
xbias vdd 0 pd ipump iota iofs bias
xpump_ref ipump ipump 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xbuffer_ref iota iota 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xwire_iofs iofs 0 cparasitic c=10f

* start-up bypass, released once the bias has settled
vbypass bypass_in 0 pwl(0 {vdd} 12n {vdd} 12.1n 0)
xbuffer_byp byp bypass_in vdd 0 sg13g2_buf_1

* control voltage, one level per segment, through the source resistance
vcontrol control 0 dc 0.6 ac 1 pwl(0 0.35 26.9n 0.35 27n 0.6 31.9n 0.6 32n 0.85 36.9n 0.85 37n 0.35 42.4n 0.35 42.5n 0.6
+ 47.9n 0.6 48n 0.85 53.4n 0.85 53.5n 0.35 59.4n 0.35 59.5n 0.6 65.4n 0.6 65.5n 0.85
+ 71.4n 0.85 71.5n 0.35 77.9n 0.35 78n 0.6 84.4n 0.6 84.5n 0.85 90.9n 0.85 91n 0.35
+ 97.9n 0.35 98n 0.6 104.9n 0.6 105n 0.85 111.9n 0.85 112n 0.35 119.4n 0.35 119.5n 0.6
+ 126.9n 0.6 127n 0.85 134.4n 0.85 134.5n 0.35 141.9n 0.35 142n 0.6 149.4n 0.6
+ 149.5n 0.85 156.9n 0.85 157n 0.35 164.9n 0.35 165n 0.6 172.9n 0.6 173n 0.85 180.9n 0.85
+ 181n 0.35 189.4n 0.35 189.5n 0.6 197.9n 0.6 198n 0.85 206.4n 0.85 206.5n 0.35
+ 215.4n 0.35 215.5n 0.6 224.4n 0.6 224.5n 0.85 233.4n 0.85 233.5n 0.35 242.9n 0.35
+ 243n 0.6 252.4n 0.6 252.5n 0.85 261.9n 0.85 262n 0.35 271.9n 0.35 272n 0.6 281.9n 0.6
+ 282n 0.85 291.9n 0.85 292n 0.35 302.4n 0.35 302.5n 0.6 312.9n 0.6 313n 0.85 323.4n 0.85
+ 323.5n 0.35 334.4n 0.35 334.5n 0.6 345.4n 0.6 345.5n 0.85 356.4n 0.85 356.5n 0.35
+ 367.9n 0.35 368n 0.6 379.4n 0.6 379.5n 0.85 390.9n 0.85 391n 0.35 402.4n 0.35
+ 402.5n 0.6 413.9n 0.6 414n 0.85)
xsource control vctrl 0 rppd w=2u l=20u
xwire_vctrl vctrl 0 cparasitic c=15f

* band code, counting up one band every three segments
vband0 band0 0 pwl(0 0 36.6n 0 36.7n {vdd} 53.1n {vdd} 53.2n 0 71.1n 0 71.2n {vdd} 90.6n {vdd} 90.7n 0
+ 111.6n 0 111.7n {vdd} 134.1n {vdd} 134.2n 0 156.6n 0 156.7n {vdd} 180.6n {vdd} 180.7n 0
+ 206.1n 0 206.2n {vdd} 233.1n {vdd} 233.2n 0 261.6n 0 261.7n {vdd} 291.6n {vdd} 291.7n 0
+ 323.1n 0 323.2n {vdd} 356.1n {vdd} 356.2n 0 390.6n 0 390.7n {vdd})
vband1 band1 0 pwl(0 0 53.1n 0 53.2n {vdd} 90.6n {vdd} 90.7n 0 134.1n 0 134.2n {vdd} 180.6n {vdd} 180.7n 0
+ 233.1n 0 233.2n {vdd} 291.6n {vdd} 291.7n 0 356.1n 0 356.2n {vdd})
vband2 band2 0 pwl(0 0 90.6n 0 90.7n {vdd} 180.6n {vdd} 180.7n 0 291.6n 0 291.7n {vdd})
vband3 band3 0 pwl(0 0 180.6n 0 180.7n {vdd})
xbuffer0 b0 band0 vdd 0 sg13g2_buf_1
xbuffer1 b1 band1 vdd 0 sg13g2_buf_1
xbuffer2 b2 band2 vdd 0 sg13g2_buf_1
xbuffer3 b3 band3 vdd 0 sg13g2_buf_1

* oscillator and its load
xvco vdd 0 vctrl iofs byp b0 b1 b2 b3 clk vco
xload clk_load clk vdd 0 sg13g2_inv_2
xwire_clk clk 0 cparasitic c=10f
xwire_load clk_load 0 cparasitic c=5f

* kick, so the ring leaves its balanced point at once
.ic v(xvco.op1)={vdd} v(xvco.on1)={vdd/3}

.option method=trap
.control
* 20 ps step gives 50 points a cycle at 1 ghz
tran 20p 425.5n 0 20p

* segment windows, each settles for 1 ns and then counts three periods
let ring = v(xvco.op3) - v(xvco.on3)
compose start values 22n 27n 32n 37n 42.5n 48n 53.5n 59.5n 65.5n 71.5n 78n 84.5n 91n 98n 105n 112n 119.5n
+ 127n 134.5n 142n 149.5n 157n 165n 173n 181n 189.5n 198n 206.5n 215.5n 224.5n 233.5n
+ 243n 252.5n 262n 272n 282n 292n 302.5n 313n 323.5n 334.5n 345.5n 356.5n 368n 379.5n
+ 391n 402.5n 414n
compose finish values 27n 32n 37n 42.5n 48n 53.5n 59.5n 65.5n 71.5n 78n 84.5n 91n 98n 105n 112n 119.5n 127n
+ 134.5n 142n 149.5n 157n 165n 173n 181n 189.5n 198n 206.5n 215.5n 224.5n 233.5n 243n
+ 252.5n 262n 272n 282n 292n 302.5n 313n 323.5n 334.5n 345.5n 356.5n 368n 379.5n 391n
+ 402.5n 414n 425.5n
let count = length(start)
let freq = vector(count) * 0
let valid = vector(count) * 0
let k = 0
while k < count
  let from = start[k] + 1e-9
  let first = -1
  let fourth = -1
  meas tran first when ring=0 rise=1 td=$&from > /dev/null
  meas tran fourth when ring=0 rise=4 td=$&from > /dev/null
  if first > 0 and fourth > first and fourth < finish[k]
    let freq[k] = 3 / (fourth - first) / 1e6
    let valid[k] = 1
  end
  let k = k + 1
end

* table
compose level values 350 600 850
let band = 0
while band < 16
  let step = 0
  while step < 3
    let point = 3 * band + step
    let millivolts = level[step]
    if valid[point] > 0
      let value = freq[point]
      echo f_b{$&band}_{$&millivolts} = $&value
    else
      echo f_b{$&band}_{$&millivolts} not measured
    end
    let step = step + 1
  end
  let band = band + 1
end

* v2i pole, vctrl to the tail gate line at the 0.6 v operating point
ac dec 40 1meg 20g
let response = db(v(xvco.itail) / v(vctrl))
let corner = response[0] - 3
let pole = -1
meas ac pole when response=$&corner fall=1 > /dev/null
if pole > 0
  let v2i_pole_mhz = pole / 1e6
  echo v2i_pole_mhz = $&v2i_pole_mhz
else
  echo v2i pole not found below 20 ghz
end
.endc

.end
