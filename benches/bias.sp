bias block bench: output currents, start-up from pd and power
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../circuits/bias.sp
.param vdd=1.2

vdd vdd 0 {vdd}
vlogic vlog 0 {vdd}
vss vss 0 0

* pd from a kit buffer, released at 200 ns in the transient
.param pdstart=1 pdend=0
vpdsrc pdsrc 0 pulse({pdstart*vdd} {pdend*vdd} 200n 100p 100p 10u 20u)
xpdbuf pd pdsrc vlog vss sg13g2_buf_1
xwpd pd vss cparasitic c=5f

xbias vdd vss pd ipump iota iofs bias

* consumer diode loads, current sensed in series
vspump ipump lpump 0
xlpump lpump lpump vss vss sg13_lv_nmos w=2u l=0.5u ng=1
vsota iota lota 0
xlota lota lota vss vss sg13_lv_nmos w=2u l=0.5u ng=1
vsofs iofs lofs 0
xlofs lofs lofs vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* replica of the loop filter resistor (rppd 2 um x 95 um), 20 mV across it
* near the middle of the control window, as the filter resistor sits
vrfa rfa 0 0.61
vrfb rfb 0 0.59
xrf rfa rfb vss rppd w=2u l=95u

.option method=trap reltol=1e-4

.control

* operating point with pd low
alterparam pdstart = 0
reset
op
let op_ipump = i(vspump)
let op_iota = i(vsota)
let op_iofs = i(vsofs)
let op_power = -i(vdd)*v(vdd)
let amp_offset = v(xbias.vx) - v(xbias.vref)
* Icp*R/vdd of one pump unit, the trim law's beta (0.0455 in doc/registers.rst):
* ipump feeds the pump's reference of two units
let r_filter = (v(rfa) - v(rfb))/(-i(vrfa))
let unit_icp_r = op_ipump/2*r_filter/v(vdd)
print op_ipump op_iota op_iofs op_power amp_offset r_filter unit_icp_r

* powered down
alterparam pdstart = 1
alterparam pdend = 1
reset
op
let pd_supply = -i(vdd)
let pd_ipump = i(vspump)
let pd_iota = i(vsota)
let pd_iofs = i(vsofs)
print pd_supply pd_ipump pd_iota pd_iofs

* start-up from pd falling, settled within 1 %
alterparam pdend = 0
reset
tran 0.5n 2.2u
let vhalf = v(vdd)[0]/2
meas tran t_release when v(pd)=$&vhalf fall=1
meas tran ipump_end find i(vspump) at=2.19u
meas tran iota_end find i(vsota) at=2.19u
meas tran iofs_end find i(vsofs) at=2.19u
meas tran ipump_peak max i(vspump) from=200n to=2.19u
let err_pump = abs(i(vspump) - ipump_end) - 0.01*ipump_end
let err_ota = abs(i(vsota) - iota_end) - 0.01*iota_end
let err_ofs = abs(i(vsofs) - iofs_end) - 0.01*iofs_end
meas tran t_pump when err_pump=0 cross=last
meas tran t_ota when err_ota=0 cross=last
meas tran t_ofs when err_ofs=0 cross=last
let startup_ipump = t_pump - t_release
let startup_iota = t_ota - t_release
let startup_iofs = t_ofs - t_release
let startup = vecmax(startup_ipump)
if startup_iota > startup
  let startup = startup_iota
end
if startup_iofs > startup
  let startup = startup_iofs
end
let ipump_overshoot = ipump_peak/ipump_end - 1
let supply_power = -i(vdd)*v(vdd)
meas tran power_on avg supply_power from=2.0u to=2.19u
print startup_ipump startup_iota startup_iofs startup ipump_overshoot power_on
shell /bin/sh $ROOT/benches/ngspice_cpu.sh
.endc

.end
