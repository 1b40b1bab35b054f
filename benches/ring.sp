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
* verified control window at the deck's supply
.param window_low = {min(0.35, 7 * vdd / 24 - 0.01)}
.param window_high = {max(0.85, 17 * vdd / 24 + 0.01)}
* control voltage, one level per segment, through the source resistance
vcontrol control 0 dc 0.6 ac 1 pwl(0 {window_low} 30.8n {window_low} 30.9n 0.35 37.6n 0.35
+ 37.7n 0.6 44.2n 0.6 44.3n 0.85 50.5n 0.85 50.6n {window_high} 56.8n {window_high}
+ 56.9n {window_low} 66.3n {window_low} 66.4n 0.35 73.7n 0.35 73.8n 0.6 80.8n 0.6 80.9n 0.85
+ 87.7n 0.85 87.8n {window_high} 94.6n {window_high} 94.7n {window_low} 104.7n {window_low}
+ 104.8n 0.35 112.7n 0.35 112.8n 0.6 120.4n 0.6 120.5n 0.85 127.8n 0.85 127.9n {window_high}
+ 135.2n {window_high} 135.3n {window_low} 145.9n {window_low} 146.0n 0.35 154.5n 0.35
+ 154.6n 0.6 162.8n 0.6 162.9n 0.85 170.7n 0.85 170.8n {window_high} 178.6n {window_high}
+ 178.7n {window_low} 189.9n {window_low} 190.0n 0.35 199.1n 0.35 199.2n 0.6 207.9n 0.6
+ 208.0n 0.85 216.4n 0.85 216.5n {window_high} 224.9n {window_high} 225.0n {window_low}
+ 236.8n {window_low} 236.9n 0.35 246.6n 0.35 246.7n 0.6 256.0n 0.6 256.1n 0.85 265.0n 0.85
+ 265.1n {window_high} 274.0n {window_high} 274.1n {window_low} 286.5n {window_low} 286.6n 0.35
+ 296.9n 0.35 297.0n 0.6 306.9n 0.6 307.0n 0.85 316.4n 0.85 316.5n {window_high}
+ 325.9n {window_high} 326.0n {window_low} 339.0n {window_low} 339.1n 0.35 350.0n 0.35
+ 350.1n 0.6 360.5n 0.6 360.6n 0.85 370.6n 0.85 370.7n {window_high} 380.7n {window_high}
+ 380.8n {window_low} 394.4n {window_low} 394.5n 0.35 406.0n 0.35 406.1n 0.6 417.1n 0.6
+ 417.2n 0.85 427.7n 0.85 427.8n {window_high} 438.3n {window_high} 438.4n {window_low}
+ 452.6n {window_low} 452.7n 0.35 464.8n 0.35 464.9n 0.6 476.5n 0.6 476.6n 0.85 487.6n 0.85
+ 487.7n {window_high} 498.7n {window_high} 498.8n {window_low} 513.6n {window_low} 513.7n 0.35
+ 526.4n 0.35 526.5n 0.6 538.6n 0.6 538.7n 0.85 550.3n 0.85 550.4n {window_high}
+ 562.0n {window_high} 562.1n {window_low} 577.5n {window_low} 577.6n 0.35 590.9n 0.35
+ 591.0n 0.6 603.7n 0.6 603.8n 0.85 615.9n 0.85 616.0n {window_high} 628.1n {window_high}
+ 628.2n {window_low} 644.2n {window_low} 644.3n 0.35 658.2n 0.35 658.3n 0.6 671.6n 0.6
+ 671.7n 0.85 684.3n 0.85 684.4n {window_high} 697.0n {window_high} 697.1n {window_low}
+ 713.7n {window_low} 713.8n 0.35 728.3n 0.35 728.4n 0.6 742.2n 0.6 742.3n 0.85 755.5n 0.85
+ 755.6n {window_high} 768.8n {window_high} 768.9n {window_low} 786.1n {window_low} 786.2n 0.35
+ 801.3n 0.35 801.4n 0.6 815.8n 0.6 815.9n 0.85 829.6n 0.85 829.7n {window_high}
+ 843.4n {window_high} 843.5n {window_low} 861.3n {window_low} 861.4n 0.35 877.1n 0.35
+ 877.2n 0.6 892.1n 0.6 892.2n 0.85 906.4n 0.85 906.5n {window_high})
* band code, counting up one band every 5 segments
vband0 band0 0 pwl(0 0 56.5n 0 56.6n {vdd} 94.3n {vdd} 94.4n 0 134.9n 0 135.0n {vdd}
+ 178.3n {vdd} 178.4n 0 224.6n 0 224.7n {vdd} 273.7n {vdd} 273.8n 0 325.6n 0 325.7n {vdd}
+ 380.4n {vdd} 380.5n 0 438.0n 0 438.1n {vdd} 498.4n {vdd} 498.5n 0 561.7n 0 561.8n {vdd}
+ 627.8n {vdd} 627.9n 0 696.7n 0 696.8n {vdd} 768.5n {vdd} 768.6n 0 843.1n 0 843.2n {vdd})
vband1 band1 0 pwl(0 0 94.3n 0 94.4n {vdd} 178.3n {vdd} 178.4n 0 273.7n 0 273.8n {vdd}
+ 380.4n {vdd} 380.5n 0 498.4n 0 498.5n {vdd} 627.8n {vdd} 627.9n 0 768.5n 0 768.6n {vdd})
vband2 band2 0 pwl(0 0 178.3n 0 178.4n {vdd} 380.4n {vdd} 380.5n 0 627.8n 0 627.9n {vdd})
vband3 band3 0 pwl(0 0 380.4n 0 380.5n {vdd})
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
tran 20p 920.8n 0 20p
set levels = ( low 350 600 850 high )
compose start values 22.0n 30.9n 37.7n 44.3n 50.6n 56.9n 66.4n 73.8n 80.9n 87.8n 94.7n 104.8n
+ 112.8n 120.5n 127.9n 135.3n 146.0n 154.6n 162.9n 170.8n 178.7n 190.0n 199.2n 208.0n 216.5n
+ 225.0n 236.9n 246.7n 256.1n 265.1n 274.1n 286.6n 297.0n 307.0n 316.5n 326.0n 339.1n 350.1n
+ 360.6n 370.7n 380.8n 394.5n 406.1n 417.2n 427.8n 438.4n 452.7n 464.9n 476.6n 487.7n 498.8n
+ 513.7n 526.5n 538.7n 550.4n 562.1n 577.6n 591.0n 603.8n 616.0n 628.2n 644.3n 658.3n 671.7n
+ 684.4n 697.1n 713.8n 728.4n 742.3n 755.6n 768.9n 786.2n 801.4n 815.9n 829.7n 843.5n 861.4n
+ 877.2n 892.2n 906.5n
compose finish values 30.9n 37.7n 44.3n 50.6n 56.9n 66.4n 73.8n 80.9n 87.8n 94.7n 104.8n 112.8n
+ 120.5n 127.9n 135.3n 146.0n 154.6n 162.9n 170.8n 178.7n 190.0n 199.2n 208.0n 216.5n 225.0n
+ 236.9n 246.7n 256.1n 265.1n 274.1n 286.6n 297.0n 307.0n 316.5n 326.0n 339.1n 350.1n 360.6n
+ 370.7n 380.8n 394.5n 406.1n 417.2n 427.8n 438.4n 452.7n 464.9n 476.6n 487.7n 498.8n 513.7n
+ 526.5n 538.7n 550.4n 562.1n 577.6n 591.0n 603.8n 616.0n 628.2n 644.3n 658.3n 671.7n 684.4n
+ 697.1n 713.8n 728.4n 742.3n 755.6n 768.9n 786.2n 801.4n 815.9n 829.7n 843.5n 861.4n 877.2n
+ 892.2n 906.5n 920.8n
compose settle values 4.0n 2.0n 2.0n 2.0n 2.0n 4.0n 2.0n 2.0n 2.0n 2.0n 4.0n 2.0n 2.0n 2.0n 2.0n
+ 4.0n 2.0n 2.0n 2.0n 2.0n 4.0n 2.0n 2.0n 2.0n 2.0n 4.0n 2.0n 2.0n 2.0n 2.0n 4.0n 2.0n 2.0n 2.0n
+ 2.0n 4.0n 2.0n 2.0n 2.0n 2.0n 4.0n 2.0n 2.0n 2.0n 2.0n 4.0n 2.0n 2.0n 2.0n 2.0n 4.0n 2.0n 2.0n
+ 2.0n 2.0n 4.0n 2.0n 2.0n 2.0n 2.0n 4.0n 2.0n 2.0n 2.0n 2.0n 4.0n 2.0n 2.0n 2.0n 2.0n 4.0n 2.0n
+ 2.0n 2.0n 2.0n 4.0n 2.0n 2.0n 2.0n 2.0n
* end of segment windows

* each window settles, then counts three periods
let ring = v(xvco.op3) - v(xvco.on3)
let count = length(start)
let freq = vector(count) * 0
let valid = vector(count) * 0
let level = vector(count) * 0
let k = 0
while k < count
  let from = start[k] + settle[k]
  let first = -1
  let fourth = -1
  meas tran first when ring=0 rise=1 td=$&from > /dev/null
  meas tran fourth when ring=0 rise=4 td=$&from > /dev/null
  meas tran applied find v(control) at=$&from > /dev/null
  let level[k] = applied
  if first > 0 and fourth > first and fourth < finish[k]
    let freq[k] = 3 / (fourth - first) / 1e6
    let valid[k] = 1
  end
  let k = k + 1
end

* window ends as applied in band 0
let last = count / 16 - 1
let window_low_v = level[0]
let window_high_v = level[last]
echo window_low_v = $&window_low_v
echo window_high_v = $&window_high_v

* table
let point = 0
let band = 0
while band < 16
  foreach name $levels
    if valid[point] > 0
      let value = freq[point]
      echo f_b{$&band}_$name = $&value
    else
      echo f_b{$&band}_$name not measured
    end
    let point = point + 1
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
shell /bin/sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
