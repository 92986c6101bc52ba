* flipped super-source-follower transconductor with 5-bit gate-switched trim and CMFB

.subckt gm_cell vdd vss inp inn outp outn ibias vcm cms c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n

* local bias, a wide-swing cascode from the one cell current
xrb ibias vbn vss rppd w=0.5u l=35.6u
* 18.5 kOhm at 10 uA puts every bottom sink at about 0.19 V
xnbc vbn ibias nbc vss sg13_lv_nmos w=6.7u l=1u ng=2
xnb nbc vbn vss vss sg13_lv_nmos w=6.7u l=1u ng=2
* 5 uA a finger of 3.35/1 (gm/ID 16), the unit of every nmos sink
xnpc pb ibias npc vss sg13_lv_nmos w=6.7u l=1u ng=2
xnp npc vbn vss vss sg13_lv_nmos w=6.7u l=1u ng=2
xpb pb pb vdd vdd sg13_lv_pmos w=12u l=1u ng=4
* pmos reference, gm/ID 14 at L 1

* pmos cascode gate, 0.30 V below a diode, so the mirror drain sits where M2's does
xpq qp qp vdd vdd sg13_lv_pmos w=8u l=0.5u
* same density as the output cascodes at gm/ID 14
xrpq qp vbpc vss rppd w=0.5u l=115.3u
* 5 uA through 231 squares gives 0.30 V
xnqc vbpc ibias nqc vss sg13_lv_nmos w=3.35u l=1u
xnq nqc vbn vss vss sg13_lv_nmos w=3.35u l=1u

* positive side follower
xm1p xp inp sp sp sg13_lv_pmos w=256u l=0.5u ng=32
* M1: wide, so that VSG1 leaves the stack below it room, own n-well tied to its source
xm2p sp gp vdd vdd sg13_lv_pmos w=39.9u l=0.5u ng=57
* M2: 57 units of 0.7/0.5 at 45 uA, carries I1 plus the resistor current
xi1p xp ibias xp_c vss sg13_lv_nmos w=36.85u l=1u ng=11
xi1pc xp_c vbn vss vss sg13_lv_nmos w=36.85u l=1u ng=11
* sink at X: I1 of 45 uA and the 10 uA of the level shift, cascoded for loop gain
xlsp gp pb vdd vdd sg13_lv_pmos w=24u l=2u ng=4
xrlp gp xp vss rppd w=0.5u l=52.2u
* level shift: 10 uA through 104 squares gives 0.27 V, which keeps M1 out of triode at the fast corner
xcbp gp xp cap_cmim w=30u l=30u
* bypass, 1.35 pF, so the level shift adds no pole to the follower loop
xdrp xp xdp vss rppd w=0.5u l=4u
xdcp xdp vdd cap_cmim w=12u l=12u
* damping of the follower loop against the gate-bus load

* positive side clamp, M2 limited to about twice its quiescent current
xlrp lp gp vdd vdd sg13_lv_pmos w=2u l=0.5u
* 1/20 of M2
xllp lp vbn vss vss sg13_lv_nmos w=3u l=1u
* 4.5 uA limit current, since a higher limit let the common mode oscillate at fast start-up
xlcp vdd lp xp vss sg13_lv_nmos w=2u l=0.13u

* negative side follower
xm1n xn inn sn sn sg13_lv_pmos w=256u l=0.5u ng=32
xm2n sn gn vdd vdd sg13_lv_pmos w=39.9u l=0.5u ng=57
xi1n xn ibias xn_c vss sg13_lv_nmos w=36.85u l=1u ng=11
xi1nc xn_c vbn vss vss sg13_lv_nmos w=36.85u l=1u ng=11
xlsn gn pb vdd vdd sg13_lv_pmos w=24u l=2u ng=4
xrln gn xn vss rppd w=0.5u l=52.2u
xcbn gn xn cap_cmim w=30u l=30u
xdrn xn xdn vss rppd w=0.5u l=4u
xdcn xdn vdd cap_cmim w=12u l=12u
xlrn ln gn vdd vdd sg13_lv_pmos w=2u l=0.5u
xlln ln vbn vss vss sg13_lv_nmos w=3u l=1u
xlcn vdd ln xn vss sg13_lv_nmos w=2u l=0.13u

* input resistor
xr sp sn vss rppd w=2u l=38u
* R: 5 kOhm, 19 squares of 2 um so that contact resistance stays under 1%

* output mirrors, 41 units at code 0, cascoded
xm3p dp gp vdd vdd sg13_lv_pmos w=28.7u l=0.5u ng=41
xm3n dn_p gn vdd vdd sg13_lv_pmos w=28.7u l=0.5u ng=41
xcpp outp vbpc dp vdd sg13_lv_pmos w=100u l=0.5u ng=20
xcpn outn vbpc dn_p vdd sg13_lv_pmos w=100u l=0.5u ng=20
* shared pmos cascodes, wide for a low saturation voltage

* output sinks, cascoded
xcnp outp ibias sp_n vss sg13_lv_nmos w=79.92u l=1u ng=24
xcnn outn ibias sn_n vss sg13_lv_nmos w=79.92u l=1u ng=24
* shared nmos cascodes, wide for a low saturation voltage at the slow corner's low common mode
xsfp sp_n vbn vss vss sg13_lv_nmos w=8.72u l=1u ng=4
xsfn sn_n vbn vss vss sg13_lv_nmos w=8.72u l=1u ng=4
* fixed share: 13 uA, so that the CMFB sinks carry 60% of the 41 units, which keeps the common mode
* of v2 and out out of a limit cycle after the supply ramp at fast
xscp sp_n cmo vss vss sg13_lv_nmos w=2u l=0.5u
xscn sn_n cmo vss vss sg13_lv_nmos w=2u l=0.5u
* CMFB share, steered by cmo

* trim branches: a unit is 1/57 of M2 (0.7/0.5) and 0.79 uA of sink
* the sink fingers are 0.61 um wide, 16% over scale, because at that width they carry 14% less than the reference
xbp4 dp g4p vdd vdd sg13_lv_pmos w=11.2u l=0.5u ng=16
xbn4 dn_p g4n vdd vdd sg13_lv_pmos w=11.2u l=0.5u ng=16
xtp4a gp c4 g4p vss sg13_lv_nmos w=0.5u l=0.13u
xtp4b gp c4_n g4p vdd sg13_lv_pmos w=1u l=0.13u
xup4 g4p c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtn4a gn c4 g4n vss sg13_lv_nmos w=0.5u l=0.13u
xtn4b gn c4_n g4n vdd sg13_lv_pmos w=1u l=0.13u
xun4 g4n c4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsp4 sp_n s4 vss vss sg13_lv_nmos w=9.76u l=1u ng=16
xsn4 sn_n s4 vss vss sg13_lv_nmos w=9.76u l=1u ng=16
xts4a vbn c4 s4 vss sg13_lv_nmos w=0.5u l=0.13u
xts4b vbn c4_n s4 vdd sg13_lv_pmos w=1u l=0.13u
xds4 s4 c4_n vss vss sg13_lv_nmos w=0.5u l=0.13u

xbp3 dp g3p vdd vdd sg13_lv_pmos w=5.6u l=0.5u ng=8
xbn3 dn_p g3n vdd vdd sg13_lv_pmos w=5.6u l=0.5u ng=8
xtp3a gp c3 g3p vss sg13_lv_nmos w=0.5u l=0.13u
xtp3b gp c3_n g3p vdd sg13_lv_pmos w=1u l=0.13u
xup3 g3p c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtn3a gn c3 g3n vss sg13_lv_nmos w=0.5u l=0.13u
xtn3b gn c3_n g3n vdd sg13_lv_pmos w=1u l=0.13u
xun3 g3n c3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsp3 sp_n s3 vss vss sg13_lv_nmos w=4.88u l=1u ng=8
xsn3 sn_n s3 vss vss sg13_lv_nmos w=4.88u l=1u ng=8
xts3a vbn c3 s3 vss sg13_lv_nmos w=0.5u l=0.13u
xts3b vbn c3_n s3 vdd sg13_lv_pmos w=1u l=0.13u
xds3 s3 c3_n vss vss sg13_lv_nmos w=0.5u l=0.13u

xbp2 dp g2p vdd vdd sg13_lv_pmos w=2.8u l=0.5u ng=4
xbn2 dn_p g2n vdd vdd sg13_lv_pmos w=2.8u l=0.5u ng=4
xtp2a gp c2 g2p vss sg13_lv_nmos w=0.5u l=0.13u
xtp2b gp c2_n g2p vdd sg13_lv_pmos w=1u l=0.13u
xup2 g2p c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtn2a gn c2 g2n vss sg13_lv_nmos w=0.5u l=0.13u
xtn2b gn c2_n g2n vdd sg13_lv_pmos w=1u l=0.13u
xun2 g2n c2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsp2 sp_n s2 vss vss sg13_lv_nmos w=2.44u l=1u ng=4
xsn2 sn_n s2 vss vss sg13_lv_nmos w=2.44u l=1u ng=4
xts2a vbn c2 s2 vss sg13_lv_nmos w=0.5u l=0.13u
xts2b vbn c2_n s2 vdd sg13_lv_pmos w=1u l=0.13u
xds2 s2 c2_n vss vss sg13_lv_nmos w=0.5u l=0.13u

xbp1 dp g1p vdd vdd sg13_lv_pmos w=1.4u l=0.5u ng=2
xbn1 dn_p g1n vdd vdd sg13_lv_pmos w=1.4u l=0.5u ng=2
xtp1a gp c1 g1p vss sg13_lv_nmos w=0.5u l=0.13u
xtp1b gp c1_n g1p vdd sg13_lv_pmos w=1u l=0.13u
xup1 g1p c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtn1a gn c1 g1n vss sg13_lv_nmos w=0.5u l=0.13u
xtn1b gn c1_n g1n vdd sg13_lv_pmos w=1u l=0.13u
xun1 g1n c1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsp1 sp_n s1 vss vss sg13_lv_nmos w=1.22u l=1u ng=2
xsn1 sn_n s1 vss vss sg13_lv_nmos w=1.22u l=1u ng=2
xts1a vbn c1 s1 vss sg13_lv_nmos w=0.5u l=0.13u
xts1b vbn c1_n s1 vdd sg13_lv_pmos w=1u l=0.13u
xds1 s1 c1_n vss vss sg13_lv_nmos w=0.5u l=0.13u

xbp0 dp g0p vdd vdd sg13_lv_pmos w=0.7u l=0.5u
xbn0 dn_p g0n vdd vdd sg13_lv_pmos w=0.7u l=0.5u
xtp0a gp c0 g0p vss sg13_lv_nmos w=0.5u l=0.13u
xtp0b gp c0_n g0p vdd sg13_lv_pmos w=1u l=0.13u
xup0 g0p c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xtn0a gn c0 g0n vss sg13_lv_nmos w=0.5u l=0.13u
xtn0b gn c0_n g0n vdd sg13_lv_pmos w=1u l=0.13u
xun0 g0n c0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xsp0 sp_n s0 vss vss sg13_lv_nmos w=0.61u l=1u
xsn0 sn_n s0 vss vss sg13_lv_nmos w=0.61u l=1u
xts0a vbn c0 s0 vss sg13_lv_nmos w=0.5u l=0.13u
xts0b vbn c0_n s0 vdd sg13_lv_pmos w=1u l=0.13u
xds0 s0 c0_n vss vss sg13_lv_nmos w=0.5u l=0.13u

* common-mode sense
xrsp outp cms vss rhigh w=0.5u l=735u
xrsn outn cms vss rhigh w=0.5u l=735u
* 2 MOhm a side, a quarter of the cell's 1 uS budget
xcsp outp cms cap_cmim w=8.2u l=8.2u
xcsn outn cms cap_cmim w=8.2u l=8.2u

* CMFB amplifier
xct ct pb vdd vdd sg13_lv_pmos w=3u l=2u
* about 1.25 uA of tail, so that the loop crosses near 8 MHz on the nodes' 1 pF common-mode capacitors
xrca ct cta vss rhigh w=0.5u l=36.7u
xrcb ct ctb vss rhigh w=0.5u l=36.7u
* 100 kOhm of degeneration a side cuts the pair's gm fourfold
xca la cms cta cta sg13_lv_pmos w=2u l=1u
xcb cmo vcm ctb ctb sg13_lv_pmos w=2u l=1u
* bulk on its own source, so the threshold does not follow the degeneration drop
xla la la vss vss sg13_lv_nmos w=0.3u l=1u
xlb cmo la vss vss sg13_lv_nmos w=0.3u l=1u
* small mirror, because its gate pole (near 28 MHz with wider devices) set the loop's excess phase
xrz cmo cz vss rppd w=0.5u l=157.7u
xcc cz vss cap_cmim w=36.5u l=36.5u
* dominant pole at cmo, zero near 1 MHz from 2 pF behind 82 kOhm
.ends gm_cell
