* flipped super-source-follower transconductor with 5-bit drain-switched trim and CMFB

.subckt gm_cell vdd vss inp inn outp outn ibias vcm cms c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n

* local bias, a wide-swing cascode from the one cell current
xrb ibias vbn vss rppd w=0.5u l=42.5u
* 22.1 kOhm at 10 uA puts every bottom sink at about 0.19 V. The long bottom devices need about
* 35 mV less VGS than at L 1, so the drop was raised by as much to keep their drains there.
xnbc vbn ibias nbc vss sg13_lv_nmos w=6.7u l=1u ng=2
xnb nbc vbn vss vss sg13_lv_nmos w=13.4u l=2u ng=2
* 5 uA a finger of 6.7/2 (gm/ID 16), the unit of every nmos sink, long for its flicker noise
xnpc pb ibias npc vss sg13_lv_nmos w=6.7u l=1u ng=2
xnp npc vbn vss vss sg13_lv_nmos w=13.4u l=2u ng=2
xpb pb pb vdd vdd sg13_lv_pmos w=12u l=1u ng=4
* pmos reference, gm/ID 14 at L 1

* pmos cascode gate, 0.30 V below a diode, so the mirror drain sits where M2's does
xpq qp qp vdd vdd sg13_lv_pmos w=8u l=0.5u
* same density as the output cascodes at gm/ID 14
xrpq qp vbpc vss rppd w=0.5u l=115.3u
* 5 uA through 231 squares gives 0.30 V
xnqc vbpc ibias nqc vss sg13_lv_nmos w=3.35u l=1u
xnq nqc vbn vss vss sg13_lv_nmos w=6.7u l=2u

* positive side follower
xm1p xp inp sp sp sg13_lv_pmos w=256u l=0.5u ng=32
* M1: wide, so that VSG1 leaves the stack below it room, own n-well tied to its source
xm2p sp gp vdd vdd sg13_lv_pmos w=62.13u l=0.78u ng=57
* M2: 57 units of 1.09/0.78 at 45 uA, carries I1 plus the resistor current. The unit is 1.56 times
* 0.7/0.5 in W and L for flicker noise, which adds gate capacitance on gp and so lifts the cut-off.
xi1p xp ibias xp_c vss sg13_lv_nmos w=36.85u l=0.5u ng=11
xi1pc xp_c vbn vss vss sg13_lv_nmos w=73.7u l=2u ng=11
* sink at X: I1 of 45 uA and the 10 uA of the level shift, cascoded for loop gain, bottom at L 2
* for its flicker noise, cascode at L 0.5 for 18 mV less saturation voltage at slow
xlsp gp pb vdd vdd sg13_lv_pmos w=24u l=2u ng=4
xrlp gp xp vss rppd w=0.5u l=52.2u
* level shift: 10 uA through 104 squares gives 0.27 V, which keeps M1 out of triode at the fast corner
xcbp gp xp cap_cmim w=30u l=30u
* bypass, 1.35 pF, so the level shift adds no pole to the follower loop
xdrp xp xdp vss rppd w=0.5u l=4u
xdcp xdp vdd cap_cmim w=12u l=12u
* damping of the follower loop against the gate-bus load

* positive side clamp, M2 limited to about twice its quiescent current
xlrp lp gp vdd vdd sg13_lv_pmos w=3.1u l=0.78u
* 1/20 of M2
xllp lp vbn vss vss sg13_lv_nmos w=6u l=2u
* 4.5 uA limit current, since a higher limit let the common mode oscillate at fast start-up
xlcp vdd lp xp vss sg13_lv_nmos w=2u l=0.13u

* negative side follower
xm1n xn inn sn sn sg13_lv_pmos w=256u l=0.5u ng=32
xm2n sn gn vdd vdd sg13_lv_pmos w=62.13u l=0.78u ng=57
xi1n xn ibias xn_c vss sg13_lv_nmos w=36.85u l=0.5u ng=11
xi1nc xn_c vbn vss vss sg13_lv_nmos w=73.7u l=2u ng=11
xlsn gn pb vdd vdd sg13_lv_pmos w=24u l=2u ng=4
xrln gn xn vss rppd w=0.5u l=52.2u
xcbn gn xn cap_cmim w=30u l=30u
xdrn xn xdn vss rppd w=0.5u l=4u
xdcn xdn vdd cap_cmim w=12u l=12u
xlrn ln gn vdd vdd sg13_lv_pmos w=3.1u l=0.78u
xlln ln vbn vss vss sg13_lv_nmos w=6u l=2u
xlcn vdd ln xn vss sg13_lv_nmos w=2u l=0.13u

* input resistor
xr sp sn vss rppd w=2u l=38u
* R: 5 kOhm, 19 squares of 2 um so that contact resistance stays under 1%

* output mirrors, 41 units at code 0, cascoded
xm3p dp gp vdd vdd sg13_lv_pmos w=44.69u l=0.78u ng=41
xm3n dn_p gn vdd vdd sg13_lv_pmos w=44.69u l=0.78u ng=41
xcpp outp vbpc dp vdd sg13_lv_pmos w=100u l=0.5u ng=20
xcpn outn vbpc dn_p vdd sg13_lv_pmos w=100u l=0.5u ng=20
* shared pmos cascodes, wide for a low saturation voltage

* output sinks, cascoded
xcnp outp ibias sp_n vss sg13_lv_nmos w=79.92u l=1u ng=24
xcnn outn ibias sn_n vss sg13_lv_nmos w=79.92u l=1u ng=24
* shared nmos cascodes, wide for a low saturation voltage at the slow corner's low common mode
xsfp sp_n vbn vss vss sg13_lv_nmos w=18.4u l=2u ng=4
xsfn sn_n vbn vss vss sg13_lv_nmos w=18.4u l=2u ng=4
* fixed share: 13 uA, so that the CMFB sinks carry 60% of the 41 units, which keeps the common mode
* of v2 and out out of a limit cycle after the supply ramp at fast. 6% over scale, since its fingers
* carry less than the reference's at L 2.
xscp sp_n cmo vss vss sg13_lv_nmos w=3u l=0.5u
xscn sn_n cmo vss vss sg13_lv_nmos w=3u l=0.5u
* CMFB share, steered by cmo. 3/0.5 gives 20 mV more margin at tt than 2/0.5 and keeps the least CMFB
* phase margin near 50 degrees at every corner and crossing, where 4/0.5 fell to 46.6

* trim branches: a unit is 1.07/0.78, 0.98 of M2's 1/57, and 0.78 uA of sink. A unit of 1/57 stepped
* the cut-off by 2.51% from code 0 at fast, since the cells' excess phase grows with gm and makes each
* step of the cut-off larger than its step of gm; 0.98 aims the largest step near 2.46%
* the branch gates sit on gp and gn at every code and a drain switch joins the branch to the mirror
* output, so the gate node's capacitance and the signal's delay do not follow the code. The switches
* are 0.5/0.13 a unit, about 8 mV at slow, and a pull-up holds an open branch's drain at vdd.
* the sink fingers are 1.47/2, 42% over scale, because at that width they carry less than the reference.
* L 2 on every sink below a cascode for flicker noise. The controlled sinks stay short, since cmo drives them.
xbp4 d4p gp vdd vdd sg13_lv_pmos w=17.12u l=0.78u ng=16
xwp4 d4p c4_n dp vdd sg13_lv_pmos w=8u l=0.13u ng=8
xyp4 d4p c4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbn4 d4n gn vdd vdd sg13_lv_pmos w=17.12u l=0.78u ng=16
xwn4 d4n c4_n dn_p vdd sg13_lv_pmos w=8u l=0.13u ng=8
xyn4 d4n c4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsp4 sp_n s4 vss vss sg13_lv_nmos w=23.52u l=2u ng=16
xsn4 sn_n s4 vss vss sg13_lv_nmos w=23.52u l=2u ng=16
xts4a vbn c4 s4 vss sg13_lv_nmos w=0.5u l=0.13u
xts4b vbn c4_n s4 vdd sg13_lv_pmos w=1u l=0.13u
xds4 s4 c4_n vss vss sg13_lv_nmos w=0.5u l=0.13u

xbp3 d3p gp vdd vdd sg13_lv_pmos w=8.56u l=0.78u ng=8
xwp3 d3p c3_n dp vdd sg13_lv_pmos w=4u l=0.13u ng=4
xyp3 d3p c3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbn3 d3n gn vdd vdd sg13_lv_pmos w=8.56u l=0.78u ng=8
xwn3 d3n c3_n dn_p vdd sg13_lv_pmos w=4u l=0.13u ng=4
xyn3 d3n c3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsp3 sp_n s3 vss vss sg13_lv_nmos w=11.76u l=2u ng=8
xsn3 sn_n s3 vss vss sg13_lv_nmos w=11.76u l=2u ng=8
xts3a vbn c3 s3 vss sg13_lv_nmos w=0.5u l=0.13u
xts3b vbn c3_n s3 vdd sg13_lv_pmos w=1u l=0.13u
xds3 s3 c3_n vss vss sg13_lv_nmos w=0.5u l=0.13u

xbp2 d2p gp vdd vdd sg13_lv_pmos w=4.28u l=0.78u ng=4
xwp2 d2p c2_n dp vdd sg13_lv_pmos w=2u l=0.13u ng=2
xyp2 d2p c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbn2 d2n gn vdd vdd sg13_lv_pmos w=4.28u l=0.78u ng=4
xwn2 d2n c2_n dn_p vdd sg13_lv_pmos w=2u l=0.13u ng=2
xyn2 d2n c2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsp2 sp_n s2 vss vss sg13_lv_nmos w=5.88u l=2u ng=4
xsn2 sn_n s2 vss vss sg13_lv_nmos w=5.88u l=2u ng=4
xts2a vbn c2 s2 vss sg13_lv_nmos w=0.5u l=0.13u
xts2b vbn c2_n s2 vdd sg13_lv_pmos w=1u l=0.13u
xds2 s2 c2_n vss vss sg13_lv_nmos w=0.5u l=0.13u

xbp1 d1p gp vdd vdd sg13_lv_pmos w=2.14u l=0.78u ng=2
xwp1 d1p c1_n dp vdd sg13_lv_pmos w=1u l=0.13u
xyp1 d1p c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbn1 d1n gn vdd vdd sg13_lv_pmos w=2.14u l=0.78u ng=2
xwn1 d1n c1_n dn_p vdd sg13_lv_pmos w=1u l=0.13u
xyn1 d1n c1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsp1 sp_n s1 vss vss sg13_lv_nmos w=2.94u l=2u ng=2
xsn1 sn_n s1 vss vss sg13_lv_nmos w=2.94u l=2u ng=2
xts1a vbn c1 s1 vss sg13_lv_nmos w=0.5u l=0.13u
xts1b vbn c1_n s1 vdd sg13_lv_pmos w=1u l=0.13u
xds1 s1 c1_n vss vss sg13_lv_nmos w=0.5u l=0.13u

xbp0 d0p gp vdd vdd sg13_lv_pmos w=1.07u l=0.78u
xwp0 d0p c0_n dp vdd sg13_lv_pmos w=0.5u l=0.13u
xyp0 d0p c0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xbn0 d0n gn vdd vdd sg13_lv_pmos w=1.07u l=0.78u
xwn0 d0n c0_n dn_p vdd sg13_lv_pmos w=0.5u l=0.13u
xyn0 d0n c0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsp0 sp_n s0 vss vss sg13_lv_nmos w=1.47u l=2u
xsn0 sn_n s0 vss vss sg13_lv_nmos w=1.47u l=2u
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
