MODILP power-down and wake-up: calibration, hold, pd high, pd low, with a 200 kHz tone throughout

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
xlogic clk rst_n done logic_pins reset=1u

* pd high after the search has ended and the hold has been measured, then low again
.subckt sleep_pins pd bw params: rise=12.5u fall=20.5u
vpd pd_s 0 pwl(0 0 {rise} 0 {rise+1n} {vdd} {fall} {vdd} {fall+1n} 0)
rpd pd_s pd 1k
cppd pd 0 1p
vbw bw_s 0 0
rbw bw_s bw 1k
cpbw bw 0 1p
.ends sleep_pins
xmodepins pd bw sleep_pins

xsource inp inn vcm signal_source amplitude=75m frequency=200k
xload outp outn output_load

.control
save v(inp) v(inn) v(outp) v(outn) v(vcm) v(pd) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
+ v(xdut.xfilter.v1p) v(xdut.xfilter.v1n) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n)
+ i(v.xsupply.vsup) @i.xsupply.iiref[current]
* inner levels, for the power-down note
save v(iref) v(xdut.xbias.nb) v(xdut.xbias.ap) v(xdut.xbias.bp) v(xdut.ib1) v(xdut.ib7) v(xdut.ib8)
+ v(xdut.vcmr) v(xdut.xbias.vcmx) v(xdut.xbias.vt) v(xdut.xfilter.xgc.pb) v(xdut.xfilter.xgc.qp) v(xdut.xfilter.xgc.vbpc)
+ v(xdut.xfilter.xgc.gp) v(xdut.xfilter.xgc.xp) v(xdut.xfilter.xgc.sp) v(xdut.xfilter.xgc.vbn) v(xdut.xfilter.xgc.cmo)
+ v(xdut.xcal.intp) v(xdut.xcal.intn) v(xdut.xcal.xreplica.cmth) v(xdut.xcal.xreplica.bpd) v(refp) v(refn) v(thp) v(thn)
+ v(xdut.xcal.xcmp.pb) v(xdut.xcal.xcmp.nb) v(xdut.sleep) v(xdut.sleep_n)
tran 2n 27.5u 0 10n
wrdata wake.txt v(inp) v(inn) v(outp) v(outn) v(vcm) v(pd) v(code4) v(code3) v(code2) v(code1) v(code0) v(done)
+ v(xdut.xfilter.v1p) v(xdut.xfilter.v1n) v(xdut.xfilter.v2p) v(xdut.xfilter.v2n)
+ i(v.xsupply.vsup) @i.xsupply.iiref[current]
wrdata wake_levels.txt v(iref) v(xdut.xbias.nb) v(xdut.xbias.ap) v(xdut.xbias.bp) v(xdut.ib1) v(xdut.ib7) v(xdut.ib8)
+ v(xdut.vcmr) v(xdut.xbias.vcmx) v(xdut.xbias.vt) v(xdut.xfilter.xgc.pb) v(xdut.xfilter.xgc.qp) v(xdut.xfilter.xgc.vbpc)
+ v(xdut.xfilter.xgc.gp) v(xdut.xfilter.xgc.xp) v(xdut.xfilter.xgc.sp) v(xdut.xfilter.xgc.vbn) v(xdut.xfilter.xgc.cmo)
+ v(xdut.xcal.intp) v(xdut.xcal.intn) v(xdut.xcal.xreplica.cmth) v(xdut.xcal.xreplica.bpd) v(refp) v(refn) v(thp) v(thn)
+ v(xdut.xcal.xcmp.pb) v(xdut.xcal.xcmp.nb) v(xdut.sleep) v(xdut.sleep_n)
.endc
.end
