MODILP whole circuit: supply ramp, calibration, hold and a 200 kHz tone, power-down and wake-up

.include $ROOT/circuit/drivers.spice
.include $ROOT/circuit/filter.spice
.include $ROOT/circuit/replica.spice
.include $ROOT/circuit/calibration.spice
.include $ROOT/circuit/modilp.spice
.include $ROOT/benches/stimulus.spice

xdut vdd 0 inp inn outp outn vcm iref refp refn thp thn clk rst_n pd bw
+ code4 code3 code2 code1 code0 done modilp

xsupply vdd iref supply_ramp ramp=1u
xpins refp refn thp thn calibration_pins
* the clock stops at the end of the tone window, as a host may stop it while the filter sleeps
xlogic clk rst_n done logic_pins reset=1u clocks=672

* pd high for 20 us after the tone window, from 1 kOhm with 1 ns edges; from 8 us asleep on, the wake-up
* stays within 1% of that after a long power-down
vpd pd_s 0 pwl(0 0 21u 0 21.001u {vdd} 41u {vdd} 41.001u 0)
rpd pd_s pd 1k
cppd pd 0 1p
vbw bw_s 0 0
rbw bw_s bw 1k
cpbw bw 0 1p

* tone around the vcm that the circuit returns, 300 mVpp differential
xsource inp inn vcm signal_source amplitude=75m frequency=200k

* load of the next stage, counted in C3
xload outp outn output_load

.control
save v(inp) v(inn) v(outp) v(outn) v(vcm) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
+ v(xdut.vcmr) v(xdut.xfilter.v1p) v(xdut.xfilter.v1n) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n)
+ v(xdut.xcal.intp) v(xdut.xcal.intn) v(xdut.xcal.xreplica.cmth) v(xdut.xcal.int_rst) v(xdut.xcal.strobe) v(xdut.xcal.cmp)
+ i(v.xsupply.vsup) v(pd)
tran 2n 47u 0 10n
wrdata top.txt v(inp) v(inn) v(outp) v(outn) v(vcm) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
+ v(xdut.vcmr) v(xdut.xfilter.v1p) v(xdut.xfilter.v1n) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n)
+ v(xdut.xcal.intp) v(xdut.xcal.intn) v(xdut.xcal.xreplica.cmth) v(xdut.xcal.int_rst) v(xdut.xcal.strobe) v(xdut.xcal.cmp)
+ i(v.xsupply.vsup) v(pd)
.endc
.end
