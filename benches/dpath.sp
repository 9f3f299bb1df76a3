dpath: forward drop, cut leakage and cold start of the direct charging path (schematic)
* dpath takes VHI from the real drv (its selector) in every case; drv idles (EN low, CLK low,
* its switch outputs unloaded since nothing switches; its LX2 input at VSS, so the damper's
* detector rests). Copies run side by side in one transient:
*  drop:  storage held at {vdd} through 10 Ohm into 10 nF, CUT low through 1 kOhm,
*         50, 100 and 200 uA forced into VRECT (100 pF beside it); vdrop = VRECT - VSTOR
*  leak:  storage held at 3.0 V, CUT high through 1 kOhm (a VSTOR-domain signal),
*         VRECT held at 2.4 V and at 0 V through 50 Ohm; and storage 1.5 V with VRECT 2.4 V
*         (forward direction, the case the cut exists for); current drawn through dpath's
*         VSTOR and VHI pins (VHI comes from storage through drv's selector)
*  cold:  VRECT from 2.4 V (on at t = 0) through 5 kOhm, storage 10 nF from 0 V, CUT low (storage 0 V means
*         CUT 0), EN low
* Leakage and drop are read over 60-100 us, as means.

.include cells/drv.spice
.include cells/dpath.spice

* one dpath with its VHI source (drv); ammeters on dpath's VSTOR and VHI pins
.subckt dpbench VR VST CUTI IST IHI ENI
Xd clkl ENI VST VR vhi ghs gls1 gls2 0 gdm 0 drv
Vclk clkl 0 0
Vis VST vstp 0
Vih vhi vhip 0
Xdp VR vstp vhip CUTI 0 dpath
.ends dpbench

* ---- forward drop at 50, 100, 200 uA, storage at the corner's level ----
.subckt dropcopy VR VST iforce=100u
Vs vsrc 0 {vdd}
Rs vsrc VST 10
Cs VST 0 10n
Vcut cuts 0 0
Rcut cuts cut 1k
Ven ens 0 0
Ren ens en 1k
If 0 VR {iforce}
Cr VR 0 100p
Xb VR VST cut ist ihi en dpbench
.ends dropcopy
Xd50 vr50 vs50 dropcopy iforce=50u
Xd100 vr100 vs100 dropcopy iforce=100u
Xd200 vr200 vs200 dropcopy iforce=200u

* ---- leakage with CUT high ----
.subckt leakcopy VR VST vrect=2.4 vstor=3.0
Vs vsrc 0 {vstor}
Rs vsrc VST 10
Cs VST 0 10n
Vcut cuts 0 {vstor}
Rcut cuts cut 1k
Ven ens 0 0
Ren ens en 1k
Vr vrs 0 {vrect}
Rr vrs VR 50
Cr VR 0 1n
Xb VR VST cut ist ihi en dpbench
.ends leakcopy
Xl24 vrl24 vsl24 leakcopy vrect=2.4 vstor=3.0
Xl00 vrl00 vsl00 leakcopy vrect=0 vstor=3.0
Xlf vrlf vslf leakcopy vrect=2.4 vstor=1.5

* ---- cold start ----
* the 2.4 V source switches on over 1 us at t = 0, so storage starts from 0 V
Vrc vrcs 0 PWL(0 0 1u 2.4)
Rrc vrcs vrc 5k
Cst vsc 0 10n
Vcutc cutcs 0 0
Rcutc cutcs cutc 1k
Venc encs 0 0
Renc encs enc 1k
Xc vrc vsc cutc istc ihic enc dpbench

.save v(vr50) v(vs50) v(vr100) v(vs100) v(vr200) v(vs200) v(vsc) v(vrc)
.save i(v.xl24.xb.vis) i(v.xl24.xb.vih) i(v.xl00.xb.vis) i(v.xl00.xb.vih)
.save i(v.xlf.xb.vis) i(v.xlf.xb.vih) v(xlf.xb.xdp.cg) v(vrlf) v(xl24.xb.xdp.cg) v(vsl24)

.control
set num_threads=1
tran 50n 100u
meas tran vr50_v avg v(vr50) from=60u to=100u
meas tran vs50_v avg v(vs50) from=60u to=100u
meas tran vr100_v avg v(vr100) from=60u to=100u
meas tran vs100_v avg v(vs100) from=60u to=100u
meas tran vr200_v avg v(vr200) from=60u to=100u
meas tran vs200_v avg v(vs200) from=60u to=100u
let vdrop_v_50ua = vr50_v - vs50_v
let vdrop_v_100ua = vr100_v - vs100_v
let vdrop_v_200ua = vr200_v - vs200_v
echo "vdrop_v_50ua = $&vdrop_v_50ua"
echo "vdrop_v_100ua = $&vdrop_v_100ua"
echo "vdrop_v_200ua = $&vdrop_v_200ua"
* leakage: current drawn from storage through dpath's VSTOR pin plus its VHI pin
let il24 = i(v.xl24.xb.vis) + i(v.xl24.xb.vih)
let il00 = i(v.xl00.xb.vis) + i(v.xl00.xb.vih)
let ilf = -i(v.xlf.xb.vis)
meas tran l24_a avg il24 from=60u to=100u
meas tran l00_a avg il00 from=60u to=100u
meas tran lf_a avg ilf from=60u to=100u
let i_cut_na_vr2v4 = l24_a*1e9
let i_cut_na_vr0 = l00_a*1e9
let i_cut_na = (abs(l24_a) + abs(l00_a) + abs(abs(l24_a) - abs(l00_a)))/2*1e9
let i_cut_fwd_na = abs(lf_a)*1e9
echo "i_cut_na_vr2v4 = $&i_cut_na_vr2v4"
echo "i_cut_na_vr0 = $&i_cut_na_vr0"
echo "i_cut_na = $&i_cut_na"
echo "i_cut_fwd_na = $&i_cut_fwd_na"
* cut level against max(VRECT, VSTOR): VRECT 2.4 V over storage 1.5 V, and storage 3.0 V over VRECT 2.4 V
let cgm1 = v(xlf.xb.xdp.cg) - v(vrlf)
let cgm2 = v(xl24.xb.xdp.cg) - v(vsl24)
meas tran cgm1_v avg cgm1 from=60u to=100u
meas tran cgm2_v avg cgm2 from=60u to=100u
let cut_level_margin_v = (cgm1_v + cgm2_v - abs(cgm1_v - cgm2_v))/2
echo "cut_level_margin_v = $&cut_level_margin_v"
* cold start
meas tran vstor_100us_v find v(vsc) at=100u
meas tran vstor_50us_v find v(vsc) at=50u
quit
.endc
.end
