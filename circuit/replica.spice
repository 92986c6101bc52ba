* replica integrator: Gr into Cr, with the reference and threshold common-mode networks

.subckt replica vdd vss refp refn intp intn thp thn vcm vcmr ib ibuf int_rst int_rst_n
+ c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n

* reference pins, common mode held at vcm
xrrp refp vcm vss rppd w=0.5u l=96u
xrrn refn vcm vss rppd w=0.5u l=96u
* 50 kOhm a pin: the same as the threshold pins, so that the bench source resistance divides
* reference and threshold alike and the decision point does not move

* input switches: the reference while integrating, vcm during int_rst, so Gr drives no current into the reset
xsrpn refp int_rst_n gip vss sg13_lv_nmos w=1u l=0.13u
xsrpp refp int_rst gip vdd sg13_lv_pmos w=2u l=0.13u
xsrnn refn int_rst_n gin vss sg13_lv_nmos w=1u l=0.13u
xsrnp refn int_rst gin vdd sg13_lv_pmos w=2u l=0.13u
xszpn gip int_rst vcm vss sg13_lv_nmos w=1u l=0.13u
xszpp gip int_rst_n vcm vdd sg13_lv_pmos w=2u l=0.13u
xsznn gin int_rst vcm vss sg13_lv_nmos w=1u l=0.13u
xsznp gin int_rst_n vcm vdd sg13_lv_pmos w=2u l=0.13u

* Gr, held at vcmr by its own CMFB
xgr vdd vss gip gin intp intn ib vcmr rcm c4 c4_n c3 c3_n c2 c2_n c1 c1_n c0 c0_n gm_cell

* Cr in two halves with swapped plates, the same units as the filter
xcra intp intn cap_cmim w=102u l=102u
xcrb intn intp cap_cmim w=102u l=102u

* reset of Cr
xsrn intp int_rst intn vss sg13_lv_nmos w=10u l=0.13u
xsrp intp int_rst_n intn vdd sg13_lv_pmos w=20u l=0.13u
* 16 ns with Cr, ten time constants inside the reset

* threshold pins, common mode from a buffer of Gr's own sense node
xrtp thp cmth vss rppd w=0.5u l=96u
xrtn thn cmth vss rppd w=0.5u l=96u
xbd ibuf ibuf vss vss sg13_lv_nmos w=6.7u l=1u ng=2
xbm bpd ibuf vss vss sg13_lv_nmos w=6.7u l=1u ng=2
xbp bpd bpd vdd vdd sg13_lv_pmos w=12u l=1u ng=4
xbt bt bpd vdd vdd sg13_lv_pmos w=12u l=1u ng=4
* 10 uA tail
xba bla rcm bt bt sg13_lv_pmos w=40u l=2u ng=8
xbb cmth cmth bt bt sg13_lv_pmos w=40u l=2u ng=8
* pair: gm/ID 20, 80 um2 a device for about 0.5 mV of offset
xla bla bla vss vss sg13_lv_nmos w=10u l=4u ng=2
xlb cmth bla vss vss sg13_lv_nmos w=10u l=4u ng=2
* the output device's gate is its own drain: the buffer is a unity-gain follower of rcm
xcb cmth vss cap_cmim w=26u l=26u
* 1 pF with the pins' 40 pF behind 25 kOhm keeps the follower's phase margin above 60 degrees

* wire loads until a layout replaces them: 250 um a side at 0.16 fF/um
cwip intp vss 40f
cwin intn vss 40f
.ends replica
