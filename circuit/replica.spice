* replica integrator: Gr into Cr, chopped, with the reference and threshold common-mode networks

.subckt replica vdd vss refp refn intp intn thp thn vcm vcmr ib ibuf int_rst int_rst_n chop chop_n
+ c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n

* reference pins, common mode held at vcm
* 50 kOhm a pin, as on the threshold pins, so that the bench source resistance divides reference
* and threshold alike and the decision point does not move
xrrp refp vcm vss rppd w=0.5u l=96u
xrrn refn vcm vss rppd w=0.5u l=96u

* input chopper
* chop swaps the reference at Gr's gates and Gr's outputs at Cr together, so the reference charge
* keeps its sign and Gr's own offset current integrates with opposite signs in the two halves
xcipn refp chop_n rpc vss sg13_lv_nmos w=1u l=0.13u
xcipp refp chop rpc vdd sg13_lv_pmos w=2u l=0.13u
xcinn refn chop_n rnc vss sg13_lv_nmos w=1u l=0.13u
xcinp refn chop rnc vdd sg13_lv_pmos w=2u l=0.13u
xcxpn refn chop rpc vss sg13_lv_nmos w=1u l=0.13u
xcxpp refn chop_n rpc vdd sg13_lv_pmos w=2u l=0.13u
xcxnn refp chop rnc vss sg13_lv_nmos w=1u l=0.13u
xcxnp refp chop_n rnc vdd sg13_lv_pmos w=2u l=0.13u

* input switches: the reference while integrating, vcm during int_rst, so Gr drives no current into the reset
xsrpn rpc int_rst_n gip vss sg13_lv_nmos w=1u l=0.13u
xsrpp rpc int_rst gip vdd sg13_lv_pmos w=2u l=0.13u
xsrnn rnc int_rst_n gin vss sg13_lv_nmos w=1u l=0.13u
xsrnp rnc int_rst gin vdd sg13_lv_pmos w=2u l=0.13u
xszpn gip int_rst vcm vss sg13_lv_nmos w=1u l=0.13u
xszpp gip int_rst_n vcm vdd sg13_lv_pmos w=2u l=0.13u
xsznn gin int_rst vcm vss sg13_lv_nmos w=1u l=0.13u
xsznp gin int_rst_n vcm vdd sg13_lv_pmos w=2u l=0.13u

* Gr, held at vcmr by its own CMFB
xgr vdd vss gip gin gop gon ib vcmr rcm c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n gm_cell

* output chopper
* at slow the gates leave little overdrive at mid-rail, so these show up to 1.3 kOhm there and
* 100 Ohm near the rails, so they take at most 30 mV of Gr's output headroom
xcopn gop chop_n intp vss sg13_lv_nmos w=16u l=0.13u ng=4
xcopp gop chop intp vdd sg13_lv_pmos w=48u l=0.13u ng=12
xconn gon chop_n intn vss sg13_lv_nmos w=16u l=0.13u ng=4
xconp gon chop intn vdd sg13_lv_pmos w=48u l=0.13u ng=12
xcoxpn gon chop intp vss sg13_lv_nmos w=16u l=0.13u ng=4
xcoxpp gon chop_n intp vdd sg13_lv_pmos w=48u l=0.13u ng=12
xcoxnn gop chop intn vss sg13_lv_nmos w=16u l=0.13u ng=4
xcoxnp gop chop_n intn vdd sg13_lv_pmos w=48u l=0.13u ng=12

* Cr in two halves with swapped plates, each half two devices under the kit's largest MIM device
* 14.1 pF a half. At each swap the chopper gives up about 1.7% of the charge to Gr's output capacitance
* and settling, and the comparator's inputs add about 0.5% to Cr. In the filter the cells' excess phase
* about cancels the nodes' other capacitance, so Cr is set under the filter's units by these losses, and
* centres the trim testbench's corners and crossings on 1 MHz with the extracted cell.
xcra intp intn cap_cmim w=68.52u l=68.52u
xcrb intp intn cap_cmim w=68.52u l=68.52u
xcrc intn intp cap_cmim w=68.52u l=68.52u
xcrd intn intp cap_cmim w=68.52u l=68.52u

* reset of Cr
* 10 ns with Cr, and it carries Gr's offset current during int_rst, so its resistance sets the
* voltage that each window starts from
xsrn intp int_rst intn vss sg13_lv_nmos w=20u l=0.13u ng=4
xsrp intp int_rst_n intn vdd sg13_lv_pmos w=40u l=0.13u ng=8

* threshold pins, common mode from a buffer of Gr's own sense node
xrtp thp cmth vss rppd w=0.5u l=96u
xrtn thn cmth vss rppd w=0.5u l=96u
xbd ibuf ibuf vss vss sg13_lv_nmos w=6.7u l=1u ng=2
xbm bpd ibuf vss vss sg13_lv_nmos w=6.7u l=1u ng=2
xbp bpd bpd vdd vdd sg13_lv_pmos w=12u l=1u ng=4
xbt bt bpd vdd vdd sg13_lv_pmos w=12u l=1u ng=4

* unity-gain follower of rcm, 10 uA tail
* its 2 to 9 mV of systematic offset and int's common-mode shift from the chopper's drops reach
* the comparator only as a common-mode difference, which its balanced pairs reject
xba bla rcm bt bt sg13_lv_pmos w=40u l=2u ng=8
xbb cmth cmth bt bt sg13_lv_pmos w=40u l=2u ng=8
xla bla bla vss vss sg13_lv_nmos w=10u l=4u ng=2
xlb cmth bla vss vss sg13_lv_nmos w=10u l=4u ng=2
* 1 pF with the pins' 40 pF behind 25 kOhm keeps the follower's phase margin above 60 degrees
xcb cmth vss cap_cmim w=26u l=26u

* wiring of Cr and Gr's outputs, which is not drawn, 0.16 fF/um
cwip intp vss 40f
cwin intn vss 40f
cwop gop vss 10f
cwon gon vss 10f
.ends replica
