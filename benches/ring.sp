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

* segment sources, written by benches/ring_segments.py
* control voltage, one level per segment, through the source resistance
vcontrol control 0 dc 0.6 ac 1 pwl(0 0.35 28.7n 0.35 28.8n 0.6 35.3n 0.6 35.4n 0.85 41.6n 0.85
+ 41.7n 0.35 49.0n 0.35 49.1n 0.6 56.1n 0.6 56.2n 0.85 63.0n 0.85 63.1n 0.35 71.0n 0.35
+ 71.1n 0.6 78.7n 0.6 78.8n 0.85 86.1n 0.85 86.2n 0.35 94.7n 0.35 94.8n 0.6 103.0n 0.6
+ 103.1n 0.85 110.9n 0.85 111.0n 0.35 120.1n 0.35 120.2n 0.6 128.9n 0.6 129.0n 0.85 137.4n 0.85
+ 137.5n 0.35 147.2n 0.35 147.3n 0.6 156.6n 0.6 156.7n 0.85 165.6n 0.85 165.7n 0.35 176.0n 0.35
+ 176.1n 0.6 186.0n 0.6 186.1n 0.85 195.5n 0.85 195.6n 0.35 206.5n 0.35 206.6n 0.6 217.0n 0.6
+ 217.1n 0.85 227.1n 0.85 227.2n 0.35 238.7n 0.35 238.8n 0.6 249.8n 0.6 249.9n 0.85 260.4n 0.85
+ 260.5n 0.35 272.6n 0.35 272.7n 0.6 284.3n 0.6 284.4n 0.85 295.4n 0.85 295.5n 0.35 308.2n 0.35
+ 308.3n 0.6 320.4n 0.6 320.5n 0.85 332.1n 0.85 332.2n 0.35 345.5n 0.35 345.6n 0.6 358.3n 0.6
+ 358.4n 0.85 370.5n 0.85 370.6n 0.35 384.5n 0.35 384.6n 0.6 397.9n 0.6 398.0n 0.85 410.6n 0.85
+ 410.7n 0.35 425.2n 0.35 425.3n 0.6 439.1n 0.6 439.2n 0.85 452.4n 0.85 452.5n 0.35 467.6n 0.35
+ 467.7n 0.6 482.1n 0.6 482.2n 0.85 495.9n 0.85 496.0n 0.35 511.7n 0.35 511.8n 0.6 526.7n 0.6
+ 526.8n 0.85)
* band code, counting up one band every three segments
vband0 band0 0 pwl(0 0 41.3n 0 41.4n {vdd} 62.7n {vdd} 62.8n 0 85.8n 0 85.9n {vdd} 110.6n {vdd}
+ 110.7n 0 137.1n 0 137.2n {vdd} 165.3n {vdd} 165.4n 0 195.2n 0 195.3n {vdd} 226.8n {vdd}
+ 226.9n 0 260.1n 0 260.2n {vdd} 295.1n {vdd} 295.2n 0 331.8n 0 331.9n {vdd} 370.2n {vdd}
+ 370.3n 0 410.3n 0 410.4n {vdd} 452.1n {vdd} 452.2n 0 495.6n 0 495.7n {vdd})
vband1 band1 0 pwl(0 0 62.7n 0 62.8n {vdd} 110.6n {vdd} 110.7n 0 165.3n 0 165.4n {vdd}
+ 226.8n {vdd} 226.9n 0 295.1n 0 295.2n {vdd} 370.2n {vdd} 370.3n 0 452.1n 0 452.2n {vdd})
vband2 band2 0 pwl(0 0 110.6n 0 110.7n {vdd} 226.8n {vdd} 226.9n 0 370.2n 0 370.3n {vdd})
vband3 band3 0 pwl(0 0 226.8n 0 226.9n {vdd})
* end of segment sources
xsource control vctrl 0 rppd w=2u l=20u
xwire_vctrl vctrl 0 cparasitic c=15f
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
* segment windows, written by benches/ring_segments.py
tran 20p 541.1n 0 20p
let settle = 2e-09
compose start values 22.0n 28.8n 35.4n 41.7n 49.1n 56.2n 63.1n 71.1n 78.8n 86.2n 94.8n 103.1n
+ 111.0n 120.2n 129.0n 137.5n 147.3n 156.7n 165.7n 176.1n 186.1n 195.6n 206.6n 217.1n 227.2n
+ 238.8n 249.9n 260.5n 272.7n 284.4n 295.5n 308.3n 320.5n 332.2n 345.6n 358.4n 370.6n 384.6n
+ 398.0n 410.7n 425.3n 439.2n 452.5n 467.7n 482.2n 496.0n 511.8n 526.8n
compose finish values 28.8n 35.4n 41.7n 49.1n 56.2n 63.1n 71.1n 78.8n 86.2n 94.8n 103.1n 111.0n
+ 120.2n 129.0n 137.5n 147.3n 156.7n 165.7n 176.1n 186.1n 195.6n 206.6n 217.1n 227.2n 238.8n
+ 249.9n 260.5n 272.7n 284.4n 295.5n 308.3n 320.5n 332.2n 345.6n 358.4n 370.6n 384.6n 398.0n
+ 410.7n 425.3n 439.2n 452.5n 467.7n 482.2n 496.0n 511.8n 526.8n 541.1n
* end of segment windows

* each window settles, then counts three periods
let ring = v(xvco.op3) - v(xvco.on3)
let count = length(start)
let freq = vector(count) * 0
let valid = vector(count) * 0
let k = 0
while k < count
  let from = start[k] + settle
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
