.subckt strongarm vdd vss clk intp intn thp thn cmp cmp_n

* preamplifier bias, 2 uA
xrb pb vss vss rppd w=0.5u l=673u
xpb pb pb vdd vdd sg13_lv_pmos w=2u l=1u
xpt tail pb vdd vdd sg13_lv_pmos w=16u l=1u ng=8
xct tail vdd cap_cmim w=36u l=36u

* preamplifier input pairs
* static, so that the strobe swings neither their sources nor their drains. int has only its gates
* and Gr's output to hold its common mode, and a dynamic pair here moved it by 100 mV.
xinp sn intp tail tail sg13_lv_pmos w=64u l=2u ng=16
xthn sn thn tail tail sg13_lv_pmos w=64u l=2u ng=16
xinn sp intn tail tail sg13_lv_pmos w=64u l=2u ng=16
xthp sp thp tail tail sg13_lv_pmos w=64u l=2u ng=16

* cascodes and loads
xcn pn vss sn sn sg13_lv_pmos w=16u l=0.5u ng=4
xcp pp vss sp sp sg13_lv_pmos w=16u l=0.5u ng=4
xrn pn vss vss rppd w=1u l=184u
xrp pp vss vss rppd w=1u l=184u

* strobe inverter
xckn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
xckp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* kick neutralization
* clkb falls as the latch tail rises, so these cancel most of the charge that the latch inputs
* push into pn and pp, which the cascodes would otherwise pass on to int once they leave saturation
xnn pn clkb cap_cmim w=2.8u l=2.8u
xnp pp clkb cap_cmim w=2.8u l=2.8u

* latch
xlt lt clkb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xla dp pn lt vdd sg13_lv_pmos w=16u l=0.5u ng=8
xlb dn pp lt vdd sg13_lv_pmos w=16u l=0.5u ng=8
xlpp op on dp vdd sg13_lv_pmos w=8u l=0.5u ng=4
xlpn on op dn vdd sg13_lv_pmos w=8u l=0.5u ng=4
xlnp op on vss vss sg13_lv_nmos w=4u l=1u ng=2
xlnn on op vss vss sg13_lv_nmos w=4u l=1u ng=2

* latch reset
xrdp dp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrdn dn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xrop op clkb vss vss sg13_lv_nmos w=0.5u l=0.13u
xron on clkb vss vss sg13_lv_nmos w=0.5u l=0.13u

* output inverters
xsetn set_n op vss vss sg13_lv_nmos w=0.5u l=0.13u
xsetp set_n op vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xresetn reset_n on vss vss sg13_lv_nmos w=0.5u l=0.13u
xresetp reset_n on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* nand sr latch
xqp1 cmp set_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xqp2 cmp cmp_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xqn1 cmp set_n qs vss sg13_lv_nmos w=1u l=0.13u
xqn2 qs cmp_n vss vss sg13_lv_nmos w=1u l=0.13u
xbp1 cmp_n reset_n vdd vdd sg13_lv_pmos w=1u l=0.13u
xbp2 cmp_n cmp vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn1 cmp_n reset_n bs vss sg13_lv_nmos w=1u l=0.13u
xbn2 bs cmp vss vss sg13_lv_nmos w=1u l=0.13u

.ends strongarm
