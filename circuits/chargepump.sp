.subckt chargepump vdd vss up upb dn dnb vctrl icp0 icp1 icp2 icp3 preset psel0 psel1 ipump iota

* steering drive
* Each pair of switch gates comes from two identical gates, so that both edges of
* a pulse cross at the same level and the source node moves the same way on each.
* Preset only has to turn the output switches off.
xpresetinv presetb preset vdd vss sg13g2_inv_1
xtiehi tiehi vdd vss sg13g2_tiehi
xtielo tielo vdd vss sg13g2_tielo
xupoff upoff up presetb vdd vss sg13g2_nand2_2
xupon upon upb tiehi vdd vss sg13g2_nand2_2
xdnon dnon dnb preset vdd vss sg13g2_nor2_2
xdnoff dnoff dn tielo vdd vss sg13g2_nor2_2

* trim bits
* static, minimum size
xbitinv0 bitb0 icp0 vdd vss sg13g2_inv_1
xbitinv1 bitb1 icp1 vdd vss sg13g2_inv_1
xbitinv2 bitb2 icp2 vdd vss sg13g2_inv_1
xbitinv3 bitb3 icp3 vdd vss sg13g2_inv_1

* pump reference, two units
* cascode at unit density, sets the reference drain to the output drain voltage
xmnrefcas ipump vcasn nref vss sg13_lv_nmos w=8u l=0.5u ng=1
* two units of 8 um / 2 um, long for output resistance and matching
xmnref nref ipump vss vss sg13_lv_nmos w=16u l=2u ng=2
* copy of the down reference that feeds the up diode
xmnprefcas pbias vcasn npref vss sg13_lv_nmos w=8u l=0.5u ng=1
xmnpref npref ipump vss vss sg13_lv_nmos w=16u l=2u ng=2
* twice the unit cascode width for headroom at 1.14 v
xmpprefcas pbias vcasp ppref vdd sg13_lv_pmos w=24u l=0.5u ng=2
* two units of 6 um / 1 um
xmppref ppref pbias vdd vdd sg13_lv_pmos w=12u l=1u ng=2

* cascode gate bias
* one unit
xmpvcasn vcasn pbias vdd vdd sg13_lv_pmos w=6u l=1u
* 1/8 of the unit w/l, leaves about 0.15 v on the nmos sources
xmnvcasn vcasn vcasn vss vss sg13_lv_nmos w=1u l=2u
* one unit
xmnvcasp vcasp ipump vss vss sg13_lv_nmos w=8u l=2u
* sized for about 0.1 v on the pmos sources at 1.14 v
xmpvcasp vcasp vcasp vdd vdd sg13_lv_pmos w=3u l=1u

* down sources, 8 fixed units plus binary trim
* 8 um / 2 um per 4.4 ua unit, weak inversion for headroom at 0.35 v
xmnfix dnfix ipump vss vss sg13_lv_nmos w=64u l=2u ng=8
xmnbit0 dnbit0 ngate0 vss vss sg13_lv_nmos w=8u l=2u ng=1
xmnbit1 dnbit1 ngate1 vss vss sg13_lv_nmos w=16u l=2u ng=2
xmnbit2 dnbit2 ngate2 vss vss sg13_lv_nmos w=32u l=2u ng=4
xmnbit3 dnbit3 ngate3 vss vss sg13_lv_nmos w=64u l=2u ng=8
* 4 um / 0.5 um per unit, one cascode per group keeps every source at the same drain voltage
* 8 um fingers as in the reference cascodes, since the model's vgs moves with finger width
xmnfixcas dnsrc vcasn dnfix vss sg13_lv_nmos w=32u l=0.5u ng=4
xmnbitcas0 dnsrc vcasn dnbit0 vss sg13_lv_nmos w=4u l=0.5u ng=1
xmnbitcas1 dnsrc vcasn dnbit1 vss sg13_lv_nmos w=8u l=0.5u ng=1
xmnbitcas2 dnsrc vcasn dnbit2 vss sg13_lv_nmos w=16u l=0.5u ng=2
xmnbitcas3 dnsrc vcasn dnbit3 vss sg13_lv_nmos w=32u l=0.5u ng=4

* up sources, 8 fixed units plus binary trim
* 6 um / 1 um per unit
xmpfix upfix pbias vdd vdd sg13_lv_pmos w=48u l=1u ng=8
xmpbit0 upbit0 pgate0 vdd vdd sg13_lv_pmos w=6u l=1u ng=1
xmpbit1 upbit1 pgate1 vdd vdd sg13_lv_pmos w=12u l=1u ng=2
xmpbit2 upbit2 pgate2 vdd vdd sg13_lv_pmos w=24u l=1u ng=4
xmpbit3 upbit3 pgate3 vdd vdd sg13_lv_pmos w=48u l=1u ng=8
* 12 um / 0.5 um per unit, wide for headroom at 0.85 v and 1.14 v
xmpfixcas upsrc vcasp upfix vdd sg13_lv_pmos w=96u l=0.5u ng=8
xmpbitcas0 upsrc vcasp upbit0 vdd sg13_lv_pmos w=12u l=0.5u ng=1
xmpbitcas1 upsrc vcasp upbit1 vdd sg13_lv_pmos w=24u l=0.5u ng=2
xmpbitcas2 upsrc vcasp upbit2 vdd sg13_lv_pmos w=48u l=0.5u ng=4
xmpbitcas3 upsrc vcasp upbit3 vdd sg13_lv_pmos w=96u l=0.5u ng=8

* trim gate switches
* minimum switches, static gates
xmngn0 ipump icp0 ngate0 vss sg13_lv_nmos w=1u l=0.13u
xmngp0 ipump bitb0 ngate0 vdd sg13_lv_pmos w=1u l=0.13u
xmngoff0 ngate0 bitb0 vss vss sg13_lv_nmos w=1u l=0.13u
xmngn1 ipump icp1 ngate1 vss sg13_lv_nmos w=1u l=0.13u
xmngp1 ipump bitb1 ngate1 vdd sg13_lv_pmos w=1u l=0.13u
xmngoff1 ngate1 bitb1 vss vss sg13_lv_nmos w=1u l=0.13u
xmngn2 ipump icp2 ngate2 vss sg13_lv_nmos w=1u l=0.13u
xmngp2 ipump bitb2 ngate2 vdd sg13_lv_pmos w=1u l=0.13u
xmngoff2 ngate2 bitb2 vss vss sg13_lv_nmos w=1u l=0.13u
xmngn3 ipump icp3 ngate3 vss sg13_lv_nmos w=1u l=0.13u
xmngp3 ipump bitb3 ngate3 vdd sg13_lv_pmos w=1u l=0.13u
xmngoff3 ngate3 bitb3 vss vss sg13_lv_nmos w=1u l=0.13u
xmpgn0 pbias icp0 pgate0 vss sg13_lv_nmos w=1u l=0.13u
xmpgp0 pbias bitb0 pgate0 vdd sg13_lv_pmos w=1u l=0.13u
xmpgoff0 pgate0 icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpgn1 pbias icp1 pgate1 vss sg13_lv_nmos w=1u l=0.13u
xmpgp1 pbias bitb1 pgate1 vdd sg13_lv_pmos w=1u l=0.13u
xmpgoff1 pgate1 icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpgn2 pbias icp2 pgate2 vss sg13_lv_nmos w=1u l=0.13u
xmpgp2 pbias bitb2 pgate2 vdd sg13_lv_pmos w=1u l=0.13u
xmpgoff2 pgate2 icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmpgn3 pbias icp3 pgate3 vss sg13_lv_nmos w=1u l=0.13u
xmpgp3 pbias bitb3 pgate3 vdd sg13_lv_pmos w=1u l=0.13u
xmpgoff3 pgate3 icp3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* steering switches
* smallest that still acts as a cascode at code 15, minimum length for speed
* Their channel charge and the source node capacitance set most of the static phase error.
xmupout vctrl upoff upsrc vdd sg13_lv_pmos w=4u l=0.13u ng=1
xmupidle idle upon upsrc vdd sg13_lv_pmos w=4u l=0.13u ng=1
* half the pmos width, nmos mobility is higher
xmdnout vctrl dnon dnsrc vss sg13_lv_nmos w=2u l=0.13u ng=1
xmdnidle idle dnoff dnsrc vss sg13_lv_nmos w=2u l=0.13u ng=1

* half-size dummies on vctrl take back the switch channel charge
xmupdummy vctrl upon vctrl vdd sg13_lv_pmos w=2u l=0.13u
xmdndummy vctrl dnoff vctrl vss sg13_lv_nmos w=1u l=0.13u
* the same on idle, so that both gates of a pair carry the same load
xmupdummyidle idle upoff idle vdd sg13_lv_pmos w=2u l=0.13u
xmdndummyidle idle dnon idle vss sg13_lv_nmos w=1u l=0.13u

* buffer bias
* 20 ua reference and its copies, 0.5 um for matching
xmnbias iota iota vss vss sg13_lv_nmos w=2u l=0.5u
xmnpbias pbota iota vss vss sg13_lv_nmos w=2u l=0.5u
xmppbias pbota pbota vdd vdd sg13_lv_pmos w=6u l=0.5u
xmnptop pbtop iota vss vss sg13_lv_nmos w=2u l=0.5u
* sets 240 ua in the folding sources
xmpptop pbtop pbtop vdd vdd sg13_lv_pmos w=10u l=0.26u ng=1
xmnvcp vcp iota vss vss sg13_lv_nmos w=2u l=0.5u
* denser than the cascodes, leaves about 0.14 v on the folding sources
xmpvcp vcp vcp vdd vdd sg13_lv_pmos w=4u l=0.26u
xmpvcn vcn pbota vdd vdd sg13_lv_pmos w=6u l=0.5u
* narrow diode for the nmos cascode gate
xmnvcn vcn vcn vss vss sg13_lv_nmos w=1u l=1u

* input pairs
* 320 ua, 16x the reference
xmntail ntail iota vss vss sg13_lv_nmos w=32u l=0.5u ng=16
* wide for gm of 2 ma/v at 160 ua each on the slow corner, in 18 um fingers
* to keep the extracted device count down
xmninp foldl plus ntail vss sg13_lv_nmos w=144u l=0.26u ng=8
xmninn foldr idle ntail vss sg13_lv_nmos w=144u l=0.26u ng=8
* 320 ua
xmptail ptail pbota vdd vdd sg13_lv_pmos w=96u l=0.5u ng=16
* wide for gm of 2 ma/v with the pmos pair alone at 0.30 v
xmpinp sinkl plus ptail vdd sg13_lv_pmos w=120u l=0.26u ng=8
xmpinn sinkr idle ptail vdd sg13_lv_pmos w=120u l=0.26u ng=8

* folded cascode and mirror
* 240 ua each, short and wide for a low saturation voltage
xmptopl foldl pbtop vdd vdd sg13_lv_pmos w=120u l=0.26u ng=12
xmptopr foldr pbtop vdd vdd sg13_lv_pmos w=120u l=0.26u ng=12
* wide for headroom with the output at 0.90 v
xmpcasl diode vcp foldl vdd sg13_lv_pmos w=80u l=0.26u ng=8
xmpcasr idle vcp foldr vdd sg13_lv_pmos w=80u l=0.26u ng=8
* carries 80 to 240 ua
xmncasl diode vcn sinkl vss sg13_lv_nmos w=20u l=0.26u ng=4
xmncasr idle vcn sinkr vss sg13_lv_nmos w=20u l=0.26u ng=4
* mirror carries up to 400 ua with the output at 0.30 v
xmnbotl sinkl diode vss vss sg13_lv_nmos w=32u l=0.5u ng=4
xmnbotr sinkr diode vss vss sg13_lv_nmos w=32u l=0.5u ng=4

* idle decap
* 2 pf, the dominant pole of the buffer
xcidle idle vss cap_cmim w=36.5u l=36.5u

* preset ladder
* ladder switches well below the 5 kohm segments
xmladtop ladtop presetb vdd vdd sg13_lv_pmos w=4u l=0.13u
* six 5 kohm segments, 40 ua only while preset is high
xrlad5 ladtop tap5 vss rppd w=1u l=19u
xrlad4 tap5 tap4 vss rppd w=1u l=19u
xrlad3 tap4 tap3 vss rppd w=1u l=19u
xrlad2 tap3 tap2 vss rppd w=1u l=19u
xrlad1 tap2 tap1 vss rppd w=1u l=19u
xrlad0 tap1 ladbot vss rppd w=1u l=19u
* Always on, so that the ladder rests at vss while preset is low. A floating ladder
* left the operating point to leakage, and some mismatch samples gave no solution.
xmladbot ladbot vdd vss vss sg13_lv_nmos w=2u l=0.13u

* tap select
xsello sello psel1 psel0 vdd vss sg13g2_nor2_1
xselmid selmid psel1 psel0 vdd vss sg13g2_nor2b_1
xselhi selhib psel1 vdd vss sg13g2_inv_1
xsellob sellob sello vdd vss sg13g2_inv_1
xselmidb selmidb selmid vdd vss sg13g2_inv_1
* minimum, the taps only see a gate
xmtlon tap2 sello target vss sg13_lv_nmos w=1u l=0.13u
xmtlop tap2 sellob target vdd sg13_lv_pmos w=1u l=0.13u
xmtmn tap3 selmid target vss sg13_lv_nmos w=1u l=0.13u
xmtmp tap3 selmidb target vdd sg13_lv_pmos w=1u l=0.13u
xmthn tap4 psel1 target vss sg13_lv_nmos w=1u l=0.13u
xmthp tap4 selhib target vdd sg13_lv_pmos w=1u l=0.13u

* buffer input and output steering
* minimum, gate load only
xmplusn vctrl presetb plus vss sg13_lv_nmos w=1u l=0.13u
xmplusp vctrl preset plus vdd sg13_lv_pmos w=1u l=0.13u
xmtargn target preset plus vss sg13_lv_nmos w=1u l=0.13u
xmtargp target presetb plus vdd sg13_lv_pmos w=1u l=0.13u
* wide, carries the filter charging current
xmdriven idle preset vctrl vss sg13_lv_nmos w=8u l=0.13u ng=2
xmdrivep idle presetb vctrl vdd sg13_lv_pmos w=16u l=0.13u ng=4

.ends
