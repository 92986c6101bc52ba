MODILP whole circuit: supply ramp, calibration, hold and a 200 kHz tone

.include $ROOT/circuit/drivers.spice
.include $ROOT/circuit/filter.spice
.include $ROOT/circuit/replica.spice
.include $ROOT/circuit/calibration.spice
.include $ROOT/circuit/modilp.spice

.param tramp=1u trst=1u fin=200k ain=75m

xdut vdd 0 inp inn outp outn vcm iref refp refn thp thn clk rst_n
+ code4 code3 code2 code1 code0 done modilp

* supply
vsup vsup 0 pwl(0 0 {tramp} {vdd})
rsup vsup vdd 0.2

* bench reference current, with its pin
iiref vdd iref pwl(0 0 {tramp} 10u)
cpiref iref 0 2p

* floating reference and threshold, 1 kOhm and 20 pF a pin
vref refp_s refn_s 125m
rrefp refp_s refp 1k
rrefn refn_s refn 1k
cprefp refp 0 20p
cprefn refn 0 20p
vth thp_s thn_s 396.6m
rthp thp_s thp 1k
rthn thn_s thn 1k
cpthp thp 0 20p
cpthn thn 0 20p

* clock and reset from a 50 Ohm driver with 1 ns edges
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {0.5/32e6-1n} {1/32e6})
rclk clk_s clk 50

vrst rst_s 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rst_s rst_n 1k
cprst rst_n 0 1p

* tone around the vcm that the circuit returns, 300 mVpp differential, through 1 kOhm a side
einp inp_s 0 vol='v(vcm) + ain*sin(6.283185307*fin*time)'
einn inn_s 0 vol='v(vcm) - ain*sin(6.283185307*fin*time)'
rinp inp_s inp 1k
rinn inn_s inn 1k
cpinp inp 0 1p
cpinn inn 0 1p

* load of the next stage, counted in C3
clop outp 0 0.5p
clon outn 0 0.5p
cldone done 0 0.5p

.control
save v(inp) v(inn) v(outp) v(outn) v(vcm) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
+ v(xdut.vcmr) v(xdut.xfilter.v1p) v(xdut.xfilter.v1n) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n)
+ v(xdut.xcal.intp) v(xdut.xcal.intn) v(xdut.xcal.xreplica.cmth) v(xdut.xcal.int_rst) v(xdut.xcal.strobe) v(xdut.xcal.cmp) i(vsup)
tran 2n 21u 0 10n
wrdata top.txt v(inp) v(inn) v(outp) v(outn) v(vcm) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
+ v(xdut.vcmr) v(xdut.xfilter.v1p) v(xdut.xfilter.v1n) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n)
+ v(xdut.xcal.intp) v(xdut.xcal.intn) v(xdut.xcal.xreplica.cmth) v(xdut.xcal.int_rst) v(xdut.xcal.strobe) v(xdut.xcal.cmp) i(vsup)
.endc
.end
