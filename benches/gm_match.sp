MODILP gm match: replica Gr against the six filter cells at code 16

.include $ROOT/circuit/drivers.spice
.include $ROOT/circuit/replica.spice
.include $ROOT/benches/stimulus.spice

vdd vdd 0 {vdd}
iiref vdd iref 10u
* mode pins low: powered, 1 MHz
xmodepins mode_pd mode_bw mode_pins
xmodes vdd 0 mode_pd mode_bw sleep sleep_n wide wide_n mode_drivers
xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr sleep sleep_n bias

* code 16 through the drivers, int_rst low and chop low as in the first half of a window
vcode4 d_code4 0 {vdd}
vcode3 d_code3 0 0
vcode2 d_code2 0 0
vcode1 d_code1 0 0
vcode0 d_code0 0 0
vint d_int_rst 0 0
vstrobe d_strobe 0 0
vchop d_chop 0 0
vdone d_done 0 0
xdrv vdd 0 d_code4 d_code3 d_code2 d_code1 d_code0 d_int_rst d_strobe d_chop d_done
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n
+ int_rst int_rst_n strobe strobe_n chop chop_n done sar_drivers

* filter cells, each with its own bias line and CMFB, inputs at vcm, outputs shorted differentially
* through an ammeter so that each CMFB holds its own common mode at vcm
vin inp inn dc 125m
rinp inp vcm 50k
rinn inn vcm 50k
xga vdd 0 inp inn oap oan ib1 vcm cma code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n gm_cell
xgb vdd 0 inp inn obp obn ib2 vcm cmb code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n gm_cell
xgc vdd 0 inp inn ocp ocn ib3 vcm cmc code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n gm_cell
xgd vdd 0 inp inn odp odn ib4 vcm cmd code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n gm_cell
xge vdd 0 inp inn oep oen ib5 vcm cme code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n gm_cell
xgq vdd 0 inp inn oqp oqn ib6 vcm cmq code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n gm_cell
vma oap oan 0
vmb obp obn 0
vmc ocp ocn 0
vmd odp odn 0
vme oep oen 0
vmq oqp oqn 0

* replica, reference through the bench pins, int shorted differentially across Cr, comparator on int
vref refp_s refn_s dc 125m
rrefp refp_s refp 1k
rrefn refn_s refn 1k
cprefp refp 0 20p
cprefn refn 0 20p
vth thp_s thn_s dc 396.6m
rthp thp_s thp 1k
rthn thn_s thn 1k
cpthp thp 0 20p
cpthn thn 0 20p
xrep vdd 0 refp refn intp intn thp thn vcm vcmr ib7 ib8 int_rst int_rst_n chop chop_n
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n replica
vmr intp intn 0
xcmp vdd 0 strobe intp intn thp thn cmp cmp_n sleep_n strongarm

* gm from two operating points with the input reversed, so that offsets drop out; every cell sees
* the 125 mV that the replica integrates
.control
op
let plus_in = v(inp) - v(inn)
let plus_gate = v(xrep.gip) - v(xrep.gin)
let plus_f = vector(6)
let plus_f[0] = i(vma)
let plus_f[1] = i(vmb)
let plus_f[2] = i(vmc)
let plus_f[3] = i(vmd)
let plus_f[4] = i(vme)
let plus_f[5] = i(vmq)
let plus_r = i(vmr)
setplot const
let gm_f = vector(6)
let first = op1.plus_f
let first_in = op1.plus_in
let first_r = op1.plus_r
let first_gate = op1.plus_gate

alter vin dc = -125m
alter vref dc = -125m
op
let minus_f = vector(6)
let minus_f[0] = i(vma)
let minus_f[1] = i(vmb)
let minus_f[2] = i(vmc)
let minus_f[3] = i(vmd)
let minus_f[4] = i(vme)
let minus_f[5] = i(vmq)
let gm_f = (first - minus_f) / (first_in - (v(inp) - v(inn)))
let gm_r = (first_r - i(vmr)) / (first_gate - (v(xrep.gip) - v(xrep.gin)))
let gm_mean = mean(gm_f)
let mismatch = 100 * (gm_r - gm_mean) / gm_mean
let spread = 100 * (vecmax(gm_f) - vecmin(gm_f)) / gm_mean
let gm_us = 1e6 * gm_mean
let gm_r_us = 1e6 * gm_r
if vecmin(gm_f) > 50u and gm_r > 50u
  echo mismatch_pct = $&mismatch
  echo filter_spread_pct = $&spread
  echo gm_filter_us = $&gm_us
  echo gm_replica_us = $&gm_r_us
else
  echo gm out of range: filter $&gm_f replica $&gm_r
end
.endc
.end
