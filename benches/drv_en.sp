drv_en: EN falling inside an on-phase, drv with its pstage load (schematic)
* EN only stops a new on-phase from starting. An on-phase that EN's fall cuts short, at whatever
* instant, lasts at least four delay units and ends through the line in the usual order (LS2 off,
* HS off, LS1 on one unit later); LS1 then holds LX1 at VSS while the inductor empties through
* the ZCS, and no on-phase follows while EN is low, though CLK goes on falling in the bench.
* Copies, each the circuit of drv_ontime (storage from a source through 10 Ohm into 10 nF, VRECT
* 1.7 V through 50 Ohm with 1 nF, the inductor with its 5 pF winding, 150 fF on LX2; CLK and EN
* through 1 kOhm with 2 ns edges), CLK 1 MHz, 200 ns low from 0.5 us; EN falls in the fourth
* on-phase, whose CLK fall is at 3.5 us. In the macro osc raises CLK as EN falls (a few gates
* later), so most copies cut CLK's low phase 3-5 ns after EN's fall; a, c and r keep CLK low and
* show drv alone:
*   a  storage 1.5 V, EN falls 100 ns into the on-phase, CLK stays low
*   c  storage 3.0 V, the same
*   r  storage 1.5 V, EN falls 3 ns after CLK's fall (inside the first delay unit), CLK stays low
*   s  storage 1.5 V, EN falls 5 ns after CLK's fall, CLK rises at 10 ns: shorter than the line
*   t  storage 3.0 V, the same as s
*   e, f, g  storage 1.5 V, EN falls 20, 100 and 190 ns after CLK's fall, CLK rises 3 ns later
* The dead time of a copy is the gap from HS off (VRECT - GHS below 0.5 V) to LS1 on (GLS1 above
* 0.5 V) in its normal cycle at 2.5 us; the figures compare LX1's time below -0.3 V from EN's fall
* to the end with it, read HS and LS1 conducting together (both above 0.5 V of drive) over
* 1.5-5 us, and LS2's gate from 3.8 us, over the next CLK fall at 4.5 us.
* Fixed storage levels: storage is the variable under test, so {vdd} is not used.

.include cells/pstage.spice
.include cells/drv.spice

.subckt enbench CLKS ENS VST VRN GHS GLS1 GLS2 LX1 LX2 vlev=2.0
Vst vsrc 0 {vlev}
Rst vsrc VST 10
Cst VST 0 10n
Vr vrsrc 0 1.7
Rr vrsrc VRN 50
Cr VRN 0 1n
Rclk CLKS clk 1k
Ren ENS en 1k
Xd clk en VST VRN vhi GHS GLS1 GLS2 LX2 gdm 0 drv
Xp VRN LX1 LX2 VST GHS GLS1 GLS2 gdm 0 pstage
L1 LX1 lxm 100u
RL lxm LX2 31.4
CL LX1 LX2 5p
Cw2 LX2 0 150f
.ends enbench

* clocks: 200 ns low from 0.5 us; s, t, e, f, g have their fourth low phase cut short
Vcka cka 0 PULSE(1.5 0 0.5u 2n 2n 198n 1u)
Vckc ckc 0 PULSE(3.0 0 0.5u 2n 2n 198n 1u)
Vckr ckr 0 PULSE(1.5 0 0.5u 2n 2n 198n 1u)
Vcks cks 0 PWL(0 1.5 0.5u 1.5 0.502u 0 0.7u 0 0.702u 1.5 1.5u 1.5 1.502u 0 1.7u 0 1.702u 1.5 2.5u
+ 1.5 2.502u 0 2.7u 0 2.702u 1.5 3.5u 1.5 3.502u 0 3.51u 0 3.512u 1.5 4.5u 1.5 4.502u 0 4.7u 0
+ 4.702u 1.5)
Vcke cke 0 PWL(0 1.5 0.5u 1.5 0.502u 0 0.7u 0 0.702u 1.5 1.5u 1.5 1.502u 0 1.7u 0 1.702u 1.5 2.5u
+ 1.5 2.502u 0 2.7u 0 2.702u 1.5 3.5u 1.5 3.502u 0 3.523u 0 3.525u 1.5 4.5u 1.5 4.502u 0 4.7u 0
+ 4.702u 1.5)
Vckf ckf 0 PWL(0 1.5 0.5u 1.5 0.502u 0 0.7u 0 0.702u 1.5 1.5u 1.5 1.502u 0 1.7u 0 1.702u 1.5 2.5u
+ 1.5 2.502u 0 2.7u 0 2.702u 1.5 3.5u 1.5 3.502u 0 3.603u 0 3.605u 1.5 4.5u 1.5 4.502u 0 4.7u 0
+ 4.702u 1.5)
Vckg ckg 0 PWL(0 1.5 0.5u 1.5 0.502u 0 0.7u 0 0.702u 1.5 1.5u 1.5 1.502u 0 1.7u 0 1.702u 1.5 2.5u
+ 1.5 2.502u 0 2.7u 0 2.702u 1.5 3.5u 1.5 3.502u 0 3.693u 0 3.695u 1.5 4.5u 1.5 4.502u 0 4.7u 0
+ 4.702u 1.5)
Vckt ckt 0 PWL(0 3 0.5u 3 0.502u 0 0.7u 0 0.702u 3 1.5u 3 1.502u 0 1.7u 0 1.702u 3 2.5u 3 2.502u 0
+ 2.7u 0 2.702u 3 3.5u 3 3.502u 0 3.51u 0 3.512u 3 4.5u 3 4.502u 0 4.7u 0 4.702u 3)
* enables
Vena ena 0 PWL(0 1.5 3.6u 1.5 3.602u 0)
Venc enc 0 PWL(0 3.0 3.6u 3.0 3.602u 0)
Venr enr 0 PWL(0 1.5 3.503u 1.5 3.505u 0)
Vens ens 0 PWL(0 1.5 3.505u 1.5 3.507u 0)
Vent ent 0 PWL(0 3.0 3.505u 3.0 3.507u 0)
Vene ene 0 PWL(0 1.5 3.52u 1.5 3.522u 0)
Venf enf 0 PWL(0 1.5 3.6u 1.5 3.602u 0)
Veng eng 0 PWL(0 1.5 3.69u 1.5 3.692u 0)

Xa cka ena vsta vra ghsa gls1a gls2a lx1a lx2a enbench vlev=1.5
Xc ckc enc vstc vrc ghsc gls1c gls2c lx1c lx2c enbench vlev=3.0
Xr ckr enr vstr vrr ghsr gls1r gls2r lx1r lx2r enbench vlev=1.5
Xs cks ens vsts vrs ghss gls1s gls2s lx1s lx2s enbench vlev=1.5
Xt ckt ent vstt vrt ghst gls1t gls2t lx1t lx2t enbench vlev=3.0
Xe cke ene vste vre ghse gls1e gls2e lx1e lx2e enbench vlev=1.5
Xf ckf enf vstf vrf ghsf gls1f gls2f lx1f lx2f enbench vlev=1.5
Xg ckg eng vstg vrg ghsg gls1g gls2g lx1g lx2g enbench vlev=1.5

.save v(vra) v(vsta) v(ghsa) v(gls1a) v(gls2a) v(lx1a)
.save v(vrc) v(vstc) v(ghsc) v(gls1c) v(gls2c) v(lx1c)
.save v(vrr) v(vstr) v(ghsr) v(gls1r) v(gls2r) v(lx1r)
.save v(vrs) v(vsts) v(ghss) v(gls1s) v(gls2s) v(lx1s)
.save v(vrt) v(vstt) v(ghst) v(gls1t) v(gls2t) v(lx1t)
.save v(vre) v(vste) v(ghse) v(gls1e) v(gls2e) v(lx1e)
.save v(vrf) v(vstf) v(ghsf) v(gls1f) v(gls2f) v(lx1f)
.save v(vrg) v(vstg) v(ghsg) v(gls1g) v(gls2g) v(lx1g)

.control
set num_threads=1
tran 1n 5u

* ---- per copy: normal dead time, LX1 below -0.3 V after EN falls, overlap, later on-phases ----
let ten = vector(8)
let ten[0] = 3.6u
let ten[1] = 3.6u
let ten[2] = 3.503u
let ten[3] = 3.505u
let ten[4] = 3.505u
let ten[5] = 3.52u
let ten[6] = 3.6u
let ten[7] = 3.69u
let dead = vector(8)
let neg = vector(8)
let ovl = vector(8)
let g2 = vector(8)
let k = 0
foreach c a c r s t e f g
  let vhs = v(vr$c) - v(ghs$c)
  meas tran thsx_$c when vhs=0.5 fall=1 from=2.6u
  meas tran tl1on_$c when v(gls1$c)=0.5 rise=1 from=2.6u
  let dead[k] = tl1on_$c - thsx_$c
  let te = ten[k]
  let below = v(lx1$c) lt -0.3
  meas tran tneg_$c integ below from=$&te to=5u
  let neg[k] = tneg_$c
  let both = (vhs gt 0.5) * (v(gls1$c) gt 0.5)
  meas tran tovl_$c integ both from=1.5u to=5u
  let ovl[k] = tovl_$c
  * LS2 stays off from the end of the cut on-phase, over the next CLK fall at 4.5 us
  meas tran g2max_$c max v(gls2$c) from=3.8u to=5u
  let g2[k] = g2max_$c
  * the cut on-phase at LS2: time with GLS2 above half of storage, 3.45-3.8 us
  let vh = vecmax(v(vst$c))/2
  let l2hi = v(gls2$c) gt $&vh
  meas tran l2t_$c integ l2hi from=3.45u to=3.8u
  let l2ns = l2t_$c*1e9
  let dns = dead[k]*1e9
  let nns = neg[k]*1e9
  let ons = ovl[k]*1e9
  let gmx = g2[k]
  echo "copy $c: dead_ns = $&dns  lx1_neg_ns = $&nns  overlap_ns = $&ons  ls2_on_ns = $&l2ns  gls2_max_v = $&gmx"
  let k = k + 1
end
let dead_ns_1v5 = dead[0]*1e9
let dead_ns_3v0 = dead[1]*1e9
let lx1_neg_ns_1v5 = neg[0]*1e9
let lx1_neg_ns_3v0 = neg[1]*1e9
let lx1_neg_ns_race = neg[2]*1e9
let lx1_neg_ns_cut = neg[3]*1e9
let lx1_neg_ns_cut_3v0 = neg[4]*1e9
let marg = dead - neg
let en_lx1_neg_margin_ns = vecmin(marg)*1e9
let en_overlap_ns = vecmax(ovl)*1e9
let en_gls2_max_v = vecmax(g2)
echo "dead_ns_1v5 = $&dead_ns_1v5"
echo "dead_ns_3v0 = $&dead_ns_3v0"
echo "lx1_neg_ns_1v5 = $&lx1_neg_ns_1v5"
echo "lx1_neg_ns_3v0 = $&lx1_neg_ns_3v0"
echo "lx1_neg_ns_race = $&lx1_neg_ns_race"
echo "lx1_neg_ns_cut = $&lx1_neg_ns_cut"
echo "lx1_neg_ns_cut_3v0 = $&lx1_neg_ns_cut_3v0"
echo "en_lx1_neg_margin_ns = $&en_lx1_neg_margin_ns"
echo "en_overlap_ns = $&en_overlap_ns"
echo "en_gls2_max_v = $&en_gls2_max_v"
quit
.endc
.end
