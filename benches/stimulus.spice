* bench stimulus: supplies, calibration pins, clock and reset, signal source and output load

* supply ramp and bench reference current, with its pin
.subckt supply_ramp vdd iref params: ramp=1u
vsup vsup 0 pwl(0 0 {ramp} {vdd})
rsup vsup vdd 0.2
iiref vdd iref pwl(0 0 {ramp} 10u)
cpiref iref 0 2p
.ends supply_ramp

* static supply and bench reference current, with its pin
.subckt supply vdd iref
vsup vdd 0 {vdd}
iiref vdd iref 10u
cpiref iref 0 2p
.ends supply

* floating reference and threshold, 20 pF a pin
* threshold_scale moves the decision point, as a comparator offset would, for hand runs of the source limit
.subckt calibration_pins refp refn thp thn params: reference_resistance=1k threshold_resistance=1k
+ threshold_scale=1
vref refp_s refn_s 125m
rrefp refp_s refp {reference_resistance}
rrefn refn_s refn {reference_resistance}
cprefp refp 0 20p
cprefn refn 0 20p
vth thp_s thn_s {0.3966*threshold_scale}
rthp thp_s thp {threshold_resistance}
rthn thn_s thn {threshold_resistance}
cpthp thp 0 20p
cpthn thn 0 20p
.ends calibration_pins

* clock from 50 Ohm with 1 ns edges, reset, and the load on done; the clock stops low after `clocks`
* periods, or runs on with clocks=0
* clk has no pin capacitor because it enters the logic's input bridge directly, as in the calibration block
.subckt logic_pins clk rst_n done params: reset=1u clocks=0
vclk clk_s 0 pulse(0 {vdd} 0 1n 1n {0.5/32e6-1n} {1/32e6} {clocks})
rclk clk_s clk 50
vrst rst_s 0 pwl(0 0 {reset} 0 {reset+1n} {vdd})
rrst rst_s rst_n 1k
cprst rst_n 0 1p
cldone done 0 0.5p
.ends logic_pins

* differential source around vcm, 1 kOhm a side
* a tone in transients, ac_magnitude in .ac and .noise (vin is the noise input source). The source
* resistors are noiseless so that the noise figure is the circuit's own.
.subckt signal_source inp inn vcm params: amplitude=0 frequency=200k ac_magnitude=0
ecm cm_s 0 vcm 0 1
vin inp_s inn_s dc 0 ac {ac_magnitude} sin(0 {2*amplitude} {frequency})
einn inn_s cm_s inp_s inn_s -0.5
rinp inp_s inp 1k noisy=0
rinn inn_s inn 1k noisy=0
cpinp inp 0 1p
cpinn inn 0 1p
.ends signal_source

* next stage
.subckt output_load outp outn
clop outp 0 0.5p
clon outn 0 0.5p
.ends output_load

* mode pins, static, from 1 kOhm
.subckt mode_pins pd bw params: pd_level=0 bw_level=0
vpd pd_s 0 {pd_level}
rpd pd_s pd 1k
cppd pd 0 1p
vbw bw_s 0 {bw_level}
rbw bw_s bw 1k
cpbw bw 0 1p
.ends mode_pins
