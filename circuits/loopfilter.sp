.subckt loopfilter vctrl vc1 vss

* zero resistor, 12.3 kohm at 2 um width like the pump reference resistor
xr vctrl vc1 vss rppd w=2u l=95u

* c1, 41 pf in eight equal plates
xc1a vc1 vss cap_cmim w=58.5u l=58.5u
xc1b vc1 vss cap_cmim w=58.5u l=58.5u
xc1c vc1 vss cap_cmim w=58.5u l=58.5u
xc1d vc1 vss cap_cmim w=58.5u l=58.5u
xc1e vc1 vss cap_cmim w=58.5u l=58.5u
xc1f vc1 vss cap_cmim w=58.5u l=58.5u
xc1g vc1 vss cap_cmim w=58.5u l=58.5u
xc1h vc1 vss cap_cmim w=58.5u l=58.5u

* c2, drawn short of 1.05 pf by the vctrl wiring and gate load
xc2 vctrl vss cap_cmim w=23u l=23u

* wire
xw1 vc1 vss cparasitic c=5f

.ends
