MODILP supply current in power-down: the whole circuit held in reset with its clock stopped, pd raised

.include $ROOT/circuit/drivers.spice
.include $ROOT/circuit/filter.spice
.include $ROOT/circuit/replica.spice
.include $ROOT/circuit/calibration.spice
.include $ROOT/circuit/modilp.spice
.include $ROOT/benches/stimulus.spice

xdut vdd 0 inp inn outp outn vcm iref refp refn thp thn clk rst_n pd bw
+ code4 code3 code2 code1 code0 done modilp

xsupply vdd iref supply
xpins refp refn thp thn calibration_pins
xsource inp inn vcm signal_source
xload outp outn output_load

* clock stopped low and rst_n held low, as a host may leave them while the filter sleeps
vclk clk_s 0 0
rclk clk_s clk 50
vrst rst_s 0 0
rrst rst_s rst_n 1k
cprst rst_n 0 1p
cldone done 0 0.5p

* pd rises after 0.5 us from 1 kOhm with a 1 ns edge. The cells' inner pmos gates drift up to vdd through
* their own diodes with no current left, so the current falls as about 1.6 uA us over the time since pd
* rose; 12 us leave that tail within a few tens of nA of the floor.
vpd pd_s 0 pwl(0 0 0.5u 0 0.501u {vdd})
rpd pd_s pd 1k
cppd pd 0 1p
vbw bw_s 0 0
rbw bw_s bw 1k
cpbw bw 0 1p

.control
save i(v.xsupply.vsup) @i.xsupply.iiref[current] v(pd) v(vcm) v(outp) v(outn)
tran 10n 12.5u 0 50n
wrdata powerdown.txt i(v.xsupply.vsup) @i.xsupply.iiref[current] v(pd) v(vcm) v(outp) v(outn)
.endc
.end
