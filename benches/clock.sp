clock path duty cycle at 800 mhz and 1.0 ghz

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bias.sp
.include ../circuits/v2i.sp
.include ../circuits/ringstage.sp
.include ../circuits/d2c.sp
.include ../circuits/vco.sp
.include ../circuits/clkdrv.sp
.include ../circuits/div23.sp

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

* control voltage and band, set by the search below
vcontrol control 0 0.6
xsource control vctrl 0 rppd w=2u l=20u
xwire_vctrl vctrl 0 cparasitic c=15f
vband0 band0 0 0
vband1 band1 0 0
vband2 band2 0 0
vband3 band3 0 0
xbuffer0 b0 band0 vdd 0 sg13g2_buf_1
xbuffer1 b1 band1 vdd 0 sg13g2_buf_1
xbuffer2 b2 band2 vdd 0 sg13g2_buf_1
xbuffer3 b3 band3 vdd 0 sg13g2_buf_1

* oscillator, the divider's first cell and the clock driver, joined as in the pll
* The first 2/3 cell alone is the divider's load on clk. With p low it divides
* by two whatever its mod input, as it does at n = 16.
xvco vdd 0 vctrl iofs byp b0 b1 b2 b3 clk vco
xwire_clk clk 0 cparasitic c=8f
xtie tie vdd 0 sg13g2_tielo
xprescaler vdd 0 clk tie tie mod0 out0 div23
xwire_out0 out0 0 cparasitic c=3f
xwire_mod0 mod0 0 cparasitic c=1f
xdriver vdd 0 clk clk_out clkdrv

* clock tree input: the wire and the tree's first buffer
xtree tree clk_out vdd 0 sg13g2_buf_16
xwire_tree clk_out 0 cparasitic c=100f

* kick, so the ring leaves its balanced point at once
.ic v(xvco.op1)={vdd} v(xvco.on1)={vdd/3}

* The held TSPC nodes of the divider cell float at dc. rshunt gives the operating point a path.
.option method=trap rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vsupply[dc]
echo supply_v = $&supply

* three passes a frequency
* Band 8 at 0.6 v first, then the band that the period law predicts at 0.6 v,
* then the measured run with the control voltage from the ring's tuning of
* about 28 % a volt. Each run starts afresh, so no band switching is measured.
compose targets values 800e6 1000e6
compose names values 800 1000
let freq = vector(16) * 0
let which = 0
while which < 2
  let target = targets[which]
  let pass = 0
  while pass < 3
    let setting = 0.6
    if pass eq 0
      let band = 8
    end
    if pass eq 1
      * the period grows by about 11 % of band 0's with each band
      let band = floor((freq[8] * 1.88 / target - 1) / 0.11 + 0.5)
      if band < 0
        let band = 0
      end
      if band > 15
        let band = 15
      end
    end
    if pass eq 2
      let setting = 0.6 + (target / freq[band] - 1) / 0.28
      if setting < 0.35
        let setting = 0.35
      end
      if setting > 0.85
        let setting = 0.85
      end
    end

    if pass eq 2 or freq[band] eq 0
      let bit = band
      let level = supply * (bit - 2 * floor(bit / 2))
      alter vband0 dc = $&level
      let bit = floor(bit / 2)
      let level = supply * (bit - 2 * floor(bit / 2))
      alter vband1 dc = $&level
      let bit = floor(bit / 2)
      let level = supply * (bit - 2 * floor(bit / 2))
      alter vband2 dc = $&level
      let bit = floor(bit / 2)
      let level = supply * (bit - 2 * floor(bit / 2))
      alter vband3 dc = $&level
      alter vcontrol dc = $&setting

      if pass < 2
        tran 20p 29n 0 20p
        let ring = v(xvco.op3) - v(xvco.on3)
        let first = -1
        let third = -1
        meas tran first when ring=0 rise=1 td=23n > /dev/null
        meas tran third when ring=0 rise=3 td=23n > /dev/null
        if first > 0 and third > first
          let freq[band] = 2 / (third - first)
        else
          echo ring not running at band $&band
          quit 1
        end
      else
        * 100 points a cycle at 1 ghz, 18 cycles after start-up
        let stop = 25e-9 + 18 / target
        tran 10p $&stop 24n 10p
        let ring = v(xvco.op3) - v(xvco.on3)
        let first = -1
        let last = -1
        meas tran first when ring=0 rise=1 td=25n > /dev/null
        meas tran last when ring=0 rise=13 td=25n > /dev/null
        if first < 0 or last <= first
          echo ring stopped in the measured run
          quit 1
        end
        let measured = 12 / (last - first) / 1e6
        let name = names[which]
        echo band_{$&name} = $&band
        echo vctrl_{$&name} = $&setting
        echo freq_mhz_{$&name} = $&measured
        wrdata clock_{$&name}.txt v(clk) v(clk_out) v(tree)
      end
      destroy
    end
    let pass = pass + 1
  end
  let which = which + 1
end
shell /bin/sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
