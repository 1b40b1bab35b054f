divider bench: division ratio at 1.3 and 1.0 GHz, power at 1.0 GHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/div23.sp
.include ../circuits/divider.sp
.param vdd=1.2
.param fclk=1.3e9
.param p0v=0 p1v=0 p2v=0 p3v=0

vsupdiv vddiv 0 {vdd}
vlogic vlog 0 {vdd}
vss vss 0 0

* clock through a kit buffer, 100 ps source edges
vclk clksrc 0 pulse(0 {vdd} 0.2n 100p 100p {0.5/fclk-100p} {1/fclk})
xclkbuf clk clksrc vlog vss sg13g2_buf_2
xwclk clk vss cparasitic c=5f

* program bits from kit buffers
vp0 p0src 0 {p0v*vdd}
vp1 p1src 0 {p1v*vdd}
vp2 p2src 0 {p2v*vdd}
vp3 p3src 0 {p3v*vdd}
xpbuf0 p0 p0src vlog vss sg13g2_buf_1
xpbuf1 p1 p1src vlog vss sg13g2_buf_1
xpbuf2 p2 p2src vlog vss sg13g2_buf_1
xpbuf3 p3 p3src vlog vss sg13g2_buf_1

xdiv vddiv vss clk p0 p1 p2 p3 fdiv fcal divider

* real loads, detector flip-flop clock and a counter inverter
xwdiv fdiv vss cparasitic c=10f
xwcal fcal vss cparasitic c=10f
xload1 q1 qn1 fdiv qn1 vlog vlog vss sg13g2_dfrbp_1
xload2 fcalb fcal vlog vss sg13g2_inv_1

* The held TSPC nodes float at dc. rshunt lets the operating point converge at ss, -40 C.
.option method=trap rshunt=1e12

.control

* one transient a case, power from the 1.0 GHz p = 0 case
foreach mhz 1300 1000
  foreach code 0 4
    let fin = $mhz*1e6
    alterparam fclk = $&fin
    if $code = 4
      alterparam p2v = 1
    else
      alterparam p2v = 0
    end
    reset
    let nexpect = 16 + $code
    let period_in = 1e-6/$mhz
    let tstop = (6*nexpect + 6)*period_in
    let tstep = period_in/50
    tran $&tstep $&tstop
    let vmid = v(vddiv)[0]/2
    let ratio_fdiv = -1
    let ratio_fdiv_min = -1
    let ratio_fdiv_max = -1
    let ratio_fcal = -1
    meas tran tdiv2 when v(fdiv)=$&vmid rise=2
    meas tran tdiv3 when v(fdiv)=$&vmid rise=3
    meas tran tdiv4 when v(fdiv)=$&vmid rise=4
    meas tran tdiv5 when v(fdiv)=$&vmid rise=5
    meas tran tcal3 when v(fcal)=$&vmid rise=3
    meas tran tcal7 when v(fcal)=$&vmid rise=7
    if tdiv5 > tdiv2
      let single = vector(3)
      let single[0] = (tdiv3 - tdiv2)/period_in
      let single[1] = (tdiv4 - tdiv3)/period_in
      let single[2] = (tdiv5 - tdiv4)/period_in
      let ratio_fdiv = (tdiv5 - tdiv2)/3/period_in
      let ratio_fdiv_min = vecmin(single)
      let ratio_fdiv_max = vecmax(single)
    end
    if tcal7 > tcal3
      let ratio_fcal = (tcal7 - tcal3)/4/period_in
    end
    echo "ratio_fdiv_p{$code}_{$mhz}mhz = $&ratio_fdiv"
    echo "ratio_fdiv_min_p{$code}_{$mhz}mhz = $&ratio_fdiv_min"
    echo "ratio_fdiv_max_p{$code}_{$mhz}mhz = $&ratio_fdiv_max"
    echo "ratio_fcal_p{$code}_{$mhz}mhz = $&ratio_fcal"
    if $mhz = 1000
      if $code = 0
        let supply_power = -i(vsupdiv)*v(vddiv)
        meas tran divider_power avg supply_power from=tdiv2 to=tdiv5
        echo "divider_power_1000mhz = $&divider_power"
      end
    end
    destroy all
  end
end
.endc

.end
