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
vcontrol control 0 dc 0.6 ac 1 pwl(0 {window_low} 28.8n {window_low} 28.9n 0.35 35.6n 0.35
+ 35.7n 0.6 42.2n 0.6 42.3n 0.85 48.5n 0.85 48.6n {window_high} 54.8n {window_high}
+ 54.9n {window_low} 62.3n {window_low} 62.4n 0.35 69.7n 0.35 69.8n 0.6 76.8n 0.6 76.9n 0.85
+ 83.7n 0.85 83.8n {window_high} 90.6n {window_high} 90.7n {window_low} 98.7n {window_low}
+ 98.8n 0.35 106.7n 0.35 106.8n 0.6 114.4n 0.6 114.5n 0.85 121.8n 0.85 121.9n {window_high}
+ 129.2n {window_high} 129.3n {window_low} 137.9n {window_low} 138.0n 0.35 146.5n 0.35
+ 146.6n 0.6 154.8n 0.6 154.9n 0.85 162.7n 0.85 162.8n {window_high} 170.6n {window_high}
+ 170.7n {window_low} 179.9n {window_low} 180.0n 0.35 189.1n 0.35 189.2n 0.6 197.9n 0.6
+ 198.0n 0.85 206.4n 0.85 206.5n {window_high} 214.9n {window_high} 215.0n {window_low}
+ 224.8n {window_low} 224.9n 0.35 234.6n 0.35 234.7n 0.6 244.0n 0.6 244.1n 0.85 253.0n 0.85
+ 253.1n {window_high} 262.0n {window_high} 262.1n {window_low} 272.5n {window_low} 272.6n 0.35
+ 282.9n 0.35 283.0n 0.6 292.9n 0.6 293.0n 0.85 302.4n 0.85 302.5n {window_high}
+ 311.9n {window_high} 312.0n {window_low} 323.0n {window_low} 323.1n 0.35 334.0n 0.35
+ 334.1n 0.6 344.5n 0.6 344.6n 0.85 354.6n 0.85 354.7n {window_high} 364.7n {window_high}
+ 364.8n {window_low} 376.4n {window_low} 376.5n 0.35 388.0n 0.35 388.1n 0.6 399.1n 0.6
+ 399.2n 0.85 409.7n 0.85 409.8n {window_high} 420.3n {window_high} 420.4n {window_low}
+ 432.6n {window_low} 432.7n 0.35 444.8n 0.35 444.9n 0.6 456.5n 0.6 456.6n 0.85 467.6n 0.85
+ 467.7n {window_high} 478.7n {window_high} 478.8n {window_low} 491.6n {window_low} 491.7n 0.35
+ 504.4n 0.35 504.5n 0.6 516.6n 0.6 516.7n 0.85 528.3n 0.85 528.4n {window_high}
+ 540.0n {window_high} 540.1n {window_low} 553.5n {window_low} 553.6n 0.35 566.9n 0.35
+ 567.0n 0.6 579.7n 0.6 579.8n 0.85 591.9n 0.85 592.0n {window_high} 604.1n {window_high}
+ 604.2n {window_low} 618.2n {window_low} 618.3n 0.35 632.2n 0.35 632.3n 0.6 645.6n 0.6
+ 645.7n 0.85 658.3n 0.85 658.4n {window_high} 671.0n {window_high} 671.1n {window_low}
+ 685.7n {window_low} 685.8n 0.35 700.3n 0.35 700.4n 0.6 714.2n 0.6 714.3n 0.85 727.5n 0.85
+ 727.6n {window_high} 740.8n {window_high} 740.9n {window_low} 756.1n {window_low} 756.2n 0.35
+ 771.3n 0.35 771.4n 0.6 785.8n 0.6 785.9n 0.85 799.6n 0.85 799.7n {window_high}
+ 813.4n {window_high} 813.5n {window_low} 829.3n {window_low} 829.4n 0.35 845.1n 0.35
+ 845.2n 0.6 860.1n 0.6 860.2n 0.85 874.4n 0.85 874.5n {window_high})
* band code, counting up one band every 5 segments
vband0 band0 0 pwl(0 0 54.5n 0 54.6n {vdd} 90.3n {vdd} 90.4n 0 128.9n 0 129.0n {vdd}
+ 170.3n {vdd} 170.4n 0 214.6n 0 214.7n {vdd} 261.7n {vdd} 261.8n 0 311.6n 0 311.7n {vdd}
+ 364.4n {vdd} 364.5n 0 420.0n 0 420.1n {vdd} 478.4n {vdd} 478.5n 0 539.7n 0 539.8n {vdd}
+ 603.8n {vdd} 603.9n 0 670.7n 0 670.8n {vdd} 740.5n {vdd} 740.6n 0 813.1n 0 813.2n {vdd})
vband1 band1 0 pwl(0 0 90.3n 0 90.4n {vdd} 170.3n {vdd} 170.4n 0 261.7n 0 261.8n {vdd}
+ 364.4n {vdd} 364.5n 0 478.4n 0 478.5n {vdd} 603.8n {vdd} 603.9n 0 740.5n 0 740.6n {vdd})
vband2 band2 0 pwl(0 0 170.3n 0 170.4n {vdd} 364.4n {vdd} 364.5n 0 603.8n 0 603.9n {vdd})
vband3 band3 0 pwl(0 0 364.4n 0 364.5n {vdd})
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
tran 20p 888.8n 0 20p
let settle = 2e-09
set levels = ( low 350 600 850 high )
compose start values 22.0n 28.9n 35.7n 42.3n 48.6n 54.9n 62.4n 69.8n 76.9n 83.8n 90.7n 98.8n
+ 106.8n 114.5n 121.9n 129.3n 138.0n 146.6n 154.9n 162.8n 170.7n 180.0n 189.2n 198.0n 206.5n
+ 215.0n 224.9n 234.7n 244.1n 253.1n 262.1n 272.6n 283.0n 293.0n 302.5n 312.0n 323.1n 334.1n
+ 344.6n 354.7n 364.8n 376.5n 388.1n 399.2n 409.8n 420.4n 432.7n 444.9n 456.6n 467.7n 478.8n
+ 491.7n 504.5n 516.7n 528.4n 540.1n 553.6n 567.0n 579.8n 592.0n 604.2n 618.3n 632.3n 645.7n
+ 658.4n 671.1n 685.8n 700.4n 714.3n 727.6n 740.9n 756.2n 771.4n 785.9n 799.7n 813.5n 829.4n
+ 845.2n 860.2n 874.5n
compose finish values 28.9n 35.7n 42.3n 48.6n 54.9n 62.4n 69.8n 76.9n 83.8n 90.7n 98.8n 106.8n
+ 114.5n 121.9n 129.3n 138.0n 146.6n 154.9n 162.8n 170.7n 180.0n 189.2n 198.0n 206.5n 215.0n
+ 224.9n 234.7n 244.1n 253.1n 262.1n 272.6n 283.0n 293.0n 302.5n 312.0n 323.1n 334.1n 344.6n
+ 354.7n 364.8n 376.5n 388.1n 399.2n 409.8n 420.4n 432.7n 444.9n 456.6n 467.7n 478.8n 491.7n
+ 504.5n 516.7n 528.4n 540.1n 553.6n 567.0n 579.8n 592.0n 604.2n 618.3n 632.3n 645.7n 658.4n
+ 671.1n 685.8n 700.4n 714.3n 727.6n 740.9n 756.2n 771.4n 785.9n 799.7n 813.5n 829.4n 845.2n
+ 860.2n 874.5n 888.8n
* end of segment windows

* each window settles, then counts three periods
let ring = v(xvco.op3) - v(xvco.on3)
let count = length(start)
let freq = vector(count) * 0
let valid = vector(count) * 0
let level = vector(count) * 0
let k = 0
while k < count
  let from = start[k] + settle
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
.endc

.end
