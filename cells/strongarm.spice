.subckt strongarm vdd vss clk intp intn thp thn cmp cmp_n sleep_n

* preamplifier bias, 2 uA a branch
xrb pb rb vss rppd w=0.5u l=673u
xsr rb sleep_n vss vss sg13_lv_nmos w=1u l=0.13u
* opens the bias resistor in power-down, and adds under 1 kOhm to its 350 kOhm otherwise
xsp pb sleep_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* and holds the pmos gates at vdd, so that no preamplifier branch conducts
xpb pb pb vdd vdd sg13_lv_pmos w=2u l=1u
xpn nb pb vdd vdd sg13_lv_pmos w=2u l=1u
xnb nb nb vss vss sg13_lv_nmos w=2u l=2u
xpt tb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=5
xnt ta nb vss vss sg13_lv_nmos w=6u l=2u ng=3

* preamplifier pairs
* intp meets thp and intn meets thn, so each pair sits balanced at the decision and a common-mode
* difference between int and the threshold enters both pairs alike and cancels. The pair at
* vcmr + 198 mV is nmos and the one at vcmr - 198 mV pmos, for headroom at 1.14 V.
xina da1 intp ta vss sg13_lv_nmos w=48u l=2u ng=12
xtha da2 thp ta vss sg13_lv_nmos w=48u l=2u ng=12
xinb x intn tb tb sg13_lv_pmos w=32u l=2u ng=8
xthb y thn tb tb sg13_lv_pmos w=32u l=2u ng=8

* nmos pair folded onto x and y
xma1 da1 da1 vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmo1 x da1 vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xma2 da2 da2 vdd vdd sg13_lv_pmos w=8u l=2u ng=2
xmo2 y da2 vdd vdd sg13_lv_pmos w=8u l=2u ng=2

* loads
xrx x vss vss rppd w=1u l=154u
xry y vss vss rppd w=1u l=154u

* strobe inverter
xckn clkb clk vss vss sg13_lv_nmos w=1u l=0.13u
xckp clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* kick neutralization
* clkb falls as the latch tail rises, so these take back most of the charge that the latch inputs
* push into x and y, which the pmos pair would pass on to intn through its gate-drain capacitance
xnx x clkb cap_cmim w=2u l=2u
xny y clkb cap_cmim w=2u l=2u

* latch
xlt lt clkb vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xla dp y lt vdd sg13_lv_pmos w=4u l=0.5u ng=2
xlb dn x lt vdd sg13_lv_pmos w=4u l=0.5u ng=2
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
