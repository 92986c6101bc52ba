MODILP comparator offset: replica, its CMFB and threshold buffer, and the strongarm over full windows

.include $ROOT/circuit/drivers.spice
.include $ROOT/circuit/replica.spice
.include $ROOT/benches/stimulus.spice

.param window=500n first=50n half=250n

vdd vdd 0 {vdd}

* bias, with the filter cells' bias inputs stood in by resistors at their 0.6 V
iiref vdd iref 10u
* mode pins low: powered, 1 MHz
xmodepins mode_pd mode_bw mode_pins
xmodes vdd 0 mode_pd mode_bw sleep sleep_n wide wide_n mode_drivers
xbias vdd 0 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vcm vcmr sleep sleep_n bias
rib1 ib1 0 60k
rib2 ib2 0 60k
rib3 ib3 0 60k
rib4 ib4 0 60k
rib5 ib5 0 60k
rib6 ib6 0 60k

* floating reference and threshold, 1 kOhm and 20 pF a pin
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

* logic outputs with 1 ns edges: code 16, one window, chop after half of it, then the strobe
vcode4 d_code4 0 {vdd}
vcode3 d_code3 0 0
vcode2 d_code2 0 0
vcode1 d_code1 0 0
vcode0 d_code0 0 0
vdone d_done 0 0
vint d_int_rst 0 pwl(0 {vdd} {first} {vdd} {first+1n} 0)
vchop d_chop 0 pwl(0 0 {first+half} 0 {first+half+1n} {vdd})
vstrobe d_strobe 0 pwl(0 0 {first+window} 0 {first+window+1n} {vdd})

xdrv vdd 0 d_code4 d_code3 d_code2 d_code1 d_code0 d_int_rst d_strobe d_chop d_done
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n
+ int_rst int_rst_n strobe strobe_n chop chop_n done sar_drivers
cldone done 0 0.5p

xrep vdd 0 refp refn intp intn thp thn vcm vcmr ib7 ib8 int_rst int_rst_n chop chop_n
+ code4 code4_n code3 code3_n code2 code2_n code1 code1_n code0 code0_n replica

xcmp vdd 0 strobe intp intn thp thn cmp cmp_n sleep_n strongarm
cwst strobe 0 20f
xcmpa cmp_l cmp_n vdd 0 sg13g2_inv_1

.ic v(cmp)=0 v(cmp_n)={vdd}

* Every window starts from the operating point with int_rst high. The first two integrate the
* reference with each sign, which splits the integrated voltage into signal and Gr's offset.
* The rest integrate the positive reference and bisect the threshold source around the level that
* puts the first window's result at the pins. comparator_post.py reads the window lines and prints
* the figures, offset_pct positive when the calibration would land with the cut-off high. A failed
* measure leaves its window line short, and destroy keeps a stale value from standing in for it.
.csparam half_vdd={vdd/2}
* KLU, as in the loop benches: with the sparse solver three mismatch samples with the extracted Gr
* stopped on a time step too small at the edges of int_rst and chop, inside Gr's sense resistors
.options klu

.control
set numdgt=10
save v(intp) v(intn) v(thp) v(thn) v(refp) v(refn) v(strobe) v(int_rst) v(cmp)
let span = 12m
let steps = 6
let k = 0
let ref = 125m
let level = 396.6m
let centre = 0
let low = 0
let high = 0

while k < steps + 2
  if k eq 1
    let ref = -125m
  end
  if k eq 2
    let ref = 125m
    let low = centre - span
    let high = centre + span
  end
  if k ge 2
    let level = (low + high) / 2
  end
  alter vref dc = $&ref
  alter vth dc = $&level
  * steps of at most 2 ns: with 40 ns a near-metastable bisection step, and with 10 ns one mismatch
  * sample at tt with the extracted Gr, stopped the latch on a time step too small
  tran 10n 560n 0 2n
  let vd = v(intp) - v(intn)
  let td = v(thp) - v(thn)
  let rd = v(refp) - v(refn)
  meas tran vstart find vd when v(int_rst)=$&half_vdd fall=1
  meas tran vend find vd when v(strobe)=$&half_vdd rise=1
  meas tran thpin find td when v(strobe)=$&half_vdd rise=1
  meas tran refpin find rd at=25n
  let final = v(cmp)[length(v(cmp)) - 1]
  echo window $&k $&ref $&level $&vstart $&vend $&final $&thpin $&refpin
  if k eq 0
    let centre = vend * level / thpin
  end
  if k ge 2
    if final gt half_vdd
      let low = level
    else
      let high = level
    end
  end
  destroy all
  let k = k + 1
end
.endc
.end
