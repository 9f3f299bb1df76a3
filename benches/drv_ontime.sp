drv_ontime: drv with its pstage load, on-time at the switches at storage 1.5, 2.0 and 3.0 V (schematic)
* Three copies of the same circuit run side by side, storage held at 1.5, 2.0 and 3.0 V, and a
* fourth, a weak cycle at 3.0 V storage as near the piezo's zero crossings: VRECT 0.8 V and CLK
* low for 48 ns, so that LX2 rises only to about 1.4 V, well below storage, and falls back at once
* (the damper's detector must fire on that first fall too, review R21). VRECT alone makes such a
* cycle only at a level that moves with HS's threshold (0.5 V at fast_hot, 0.6 V at tt, 0.7-0.8 V
* at slow_cold for a 1-2 V peak), so the on-time sets it here. The weak copy's figures are its
* own (_weak): LX1's fall at HS off kicks LX2 below VSS through the winding's 5 pF while LX2 is
* still low, before the ring (design notes, drv 15); lx2_ring_min_v_weak is read from 30 ns after
* CLK rise, the part the damper governs.
* Each copy: drv loaded by the real pstage, 100 uH with 31.4 Ohm and 5 pF across its winding
* between LX1 and LX2 (as benches/parts/inductor.sp), 150 fF of wire on LX2; storage
* from a source through 10 Ohm into 10 nF; VRECT from 1.7 V through 50 Ohm with 1 nF beside it
* (stand-in for the rectified piezo); CLK a 1 MHz pulse, 20 % low (200 ns at 50 %), 2 ns edges,
* swing VSS..storage, through 1 kOhm (stand-in for the osc's output stage); EN high through
* 1 kOhm.
* Levels: a switch is half on at 50 % of its own gate swing (GLS2 at storage/2, GHS at 1.7/2 below
* VRECT); the on-time is the overlap of the HS and LS2 windows so defined. For break-before-make
* a switch counts as conducting from 0.5 V of gate drive (GLS1 > 0.5 V, VRECT - GHS > 0.5 V);
* the dead time is the gap between those, at both edges.
* Fixed storage levels: storage is the variable under test, so {vdd} is not used.
* Damper: LX2's least level, where its gate GDM rises (LX2 there, lag after LX2 falls through
* storage), GDM below 0.5 V before HS conducts at CLK fall, the pairs of the damper's devices and
* of the detector pmos, and the energy into the damper's rppd a cycle (its resistance read from a
* replica rppd across 1 V in this deck).
* Timing is read on the period that starts at 3.5 us; currents and charges over the three whole
* periods 1.5-4.5 us (CLK starts at 0.5 us).

.include cells/pstage.spice
.include cells/drv.spice

.subckt drvbench VST VRN GHS GLS1 GLS2 CLKI LX1 LX2 GDM vlev=2.0 tlow=198n vrl=1.7
* storage: source, 10 Ohm, 10 nF
Vst vsrc 0 {vlev}
Rst vsrc VST 10
Cst VST 0 10n
* drv's supply through an ammeter (the control current of drv alone)
Vidrv VST vdrv 0
* VRECT: 1.7 V (weak copy 0.8 V) through 50 Ohm, 1 nF beside it
Vr vrsrc 0 {vrl}
Rr vrsrc VRN 50
Cr VRN 0 1n
* CLK: 1 MHz, low 198 ns plus half of each 2 ns edge = 200 ns at 50 % (weak copy 46 ns: 48 ns)
Vclk clks 0 PULSE({vlev} 0 0.5u 2n 2n {tlow} 1u)
Rclk clks CLKI 1k
* EN high through 1 kOhm
Ven ens 0 {vlev}
Ren ens en 1k
Xd CLKI en vdrv VRN vhi GHS GLS1 GLS2 LX2 GDM 0 drv
* ammeters on the three gates (gate charge)
Vg1 GLS1 gls1p 0
Vg2 GLS2 gls2p 0
Vgh GHS ghsp 0
Xp VRN LX1 LX2 VST ghsp gls1p gls2p GDM 0 pstage
L1 LX1 lxm 100u
RL lxm LX2 31.4
CL LX1 LX2 5p
Cw2 LX2 0 150f
.ends drvbench

Xa vsta vra ghsa gls1a gls2a clka lx1a lx2a gdma drvbench vlev=1.5
Xb vstb vrb ghsb gls1b gls2b clkb lx1b lx2b gdmb drvbench vlev=2.0
Xc vstc vrc ghsc gls1c gls2c clkc lx1c lx2c gdmc drvbench vlev=3.0
Xw vstw vrw ghsw gls1w gls2w clkw lx1w lx2w gdmw drvbench vlev=3.0 tlow=46n vrl=0.8

* replica of the damper's rppd across 1 V: its resistance at this corner
Vrr rr 0 1
XRR rr 0 0 rppd w=2u l=1.3u

.save v(vra) v(ghsa) v(gls1a) v(gls2a) v(clka) v(lx1a) v(lx2a) v(gdma)
.save v(vrb) v(ghsb) v(gls1b) v(gls2b) v(clkb) v(lx1b) v(lx2b) v(gdmb) v(xb.xp.dmr)
.save v(vstc) v(vrc) v(ghsc) v(gls1c) v(gls2c) v(clkc) v(lx1c) v(lx2c) v(xc.xp.ls2m)
.save v(gdmc) v(xc.xp.dmb) v(xc.xp.dmr) v(xc.xd.x)
.save v(vstw) v(vrw) v(ghsw) v(gls1w) v(gls2w) v(clkw) v(lx1w) v(lx2w) v(xw.xp.ls2m)
.save v(gdmw) v(xw.xp.dmb) v(xw.xp.dmr) v(xw.xd.x) i(vrr)
.save i(v.xb.vidrv) i(v.xb.vg1) i(v.xb.vg2) i(v.xb.vgh)

.control
set num_threads=1
tran 1n 4.5u

* ---- timing on the period from 3.5 us, at each storage level ----
let lvl = vector(3)
let lvl[0] = 1.5
let lvl[1] = 2.0
let lvl[2] = 3.0
let ton = vector(3)
let err = vector(3)
let dmo = vector(3)
let dml = vector(3)
let dmv = vector(3)
let dta = vector(3)
let dtb = vector(3)
let k = 0
foreach c a b c
  let h = lvl[k]/2
  let vhs = v(vr$c) - v(ghs$c)
  meas tran tclkf_s_$c when v(clk$c)=h fall=1 from=3.45u
  meas tran tclkr_s_$c when v(clk$c)=h rise=1 from=3.45u
  meas tran tl2on_s_$c when v(gls2$c)=h rise=1 from=3.45u
  meas tran tl2off_s_$c when v(gls2$c)=h fall=1 from=3.6u
  meas tran thson_s_$c when vhs=0.85 rise=1 from=3.45u
  meas tran thsoff_s_$c when vhs=0.85 fall=1 from=3.6u
  meas tran tl1off_s_$c when v(gls1$c)=0.5 fall=1 from=3.45u
  meas tran tl1on_s_$c when v(gls1$c)=0.5 rise=1 from=3.6u
  meas tran thsc_s_$c when vhs=0.5 rise=1 from=3.45u
  meas tran thsx_s_$c when vhs=0.5 fall=1 from=3.6u
  * overlap of the windows: min(off) - max(on), with min(a,b) = (a+b-|a-b|)/2
  let ton[k] = ( tl2off_s_$c + thsoff_s_$c - abs( tl2off_s_$c - thsoff_s_$c ) )/2 - ( tl2on_s_$c + thson_s_$c + abs( tl2on_s_$c - thson_s_$c ) )/2
  let err[k] = ton[k] - ( tclkr_s_$c - tclkf_s_$c )
  let dta[k] = thsc_s_$c - tl1off_s_$c
  let dtb[k] = tl1on_s_$c - thsx_s_$c
  * least GHS - VRECT while LS1 conducts (GLS1 > 0.5 V), over the period
  let mrg = v(ghs$c) - v(vr$c) + 10*(v(gls1$c) lt 0.5)
  meas tran mrg_v_$c min mrg from=3.5u to=4.5u
  * damper: GDM falls below 0.5 V at CLK fall before HS conducts; where GDM rises in the off-phase
  meas tran tdmo_s_$c when v(gdm$c)=0.5 fall=1 from=3.45u
  meas tran tdmc_s_$c when v(gdm$c)=h rise=1 from=3.6u
  let hv = lvl[k]
  meas tran tlxf_s_$c when v(lx2$c)=hv fall=1 from=3.75u
  meas tran lxf_v_$c find v(lx2$c) when v(gdm$c)=h rise=1 from=3.6u
  let dmo[k] = thsc_s_$c - tdmo_s_$c
  let dml[k] = tdmc_s_$c - tlxf_s_$c
  let dmv[k] = lxf_v_$c
  let k = k + 1
end
let ontime_ns_1v5 = ton[0]*1e9
let ontime_ns_2v0 = ton[1]*1e9
let ontime_ns_3v0 = ton[2]*1e9
let ontime_shift_ns = (ton[2] - ton[0])*1e9
let ontime_shift_abs_ns = abs(ontime_shift_ns)
let ontime_err_ns_1v5 = err[0]*1e9
let ontime_err_ns_3v0 = err[2]*1e9
let deadtime_ns = vecmin(dta)*1e9
let dtbmin = vecmin(dtb)*1e9
if dtbmin lt deadtime_ns
  let deadtime_ns = dtbmin
end
let deadtime_on_ns_1v5 = dta[0]*1e9
let deadtime_off_ns_1v5 = dtb[0]*1e9
let deadtime_on_ns_3v0 = dta[2]*1e9
let deadtime_off_ns_3v0 = dtb[2]*1e9
let hs_off_margin_v = mrg_v_a
if mrg_v_b lt hs_off_margin_v
  let hs_off_margin_v = mrg_v_b
end
if mrg_v_c lt hs_off_margin_v
  let hs_off_margin_v = mrg_v_c
end
echo "ontime_ns_1v5 = $&ontime_ns_1v5"
echo "ontime_ns_2v0 = $&ontime_ns_2v0"
echo "ontime_ns_3v0 = $&ontime_ns_3v0"
echo "ontime_shift_ns = $&ontime_shift_ns"
echo "ontime_shift_abs_ns = $&ontime_shift_abs_ns"
echo "ontime_err_ns_1v5 = $&ontime_err_ns_1v5"
echo "ontime_err_ns_3v0 = $&ontime_err_ns_3v0"
echo "deadtime_ns = $&deadtime_ns"
echo "deadtime_on_ns_1v5 = $&deadtime_on_ns_1v5"
echo "deadtime_off_ns_1v5 = $&deadtime_off_ns_1v5"
echo "deadtime_on_ns_3v0 = $&deadtime_on_ns_3v0"
echo "deadtime_off_ns_3v0 = $&deadtime_off_ns_3v0"
echo "hs_off_margin_v = $&hs_off_margin_v"
let damper_open_ns = vecmin(dmo)*1e9
let damper_lag_ns_1v5 = dml[0]*1e9
let damper_lag_ns_2v0 = dml[1]*1e9
let damper_lag_ns_3v0 = dml[2]*1e9
let lx2_at_fire_v_1v5 = dmv[0]
let lx2_at_fire_v_2v0 = dmv[1]
let lx2_at_fire_v_3v0 = dmv[2]
echo "damper_open_ns = $&damper_open_ns"
echo "damper_lag_ns_1v5 = $&damper_lag_ns_1v5"
echo "damper_lag_ns_2v0 = $&damper_lag_ns_2v0"
echo "damper_lag_ns_3v0 = $&damper_lag_ns_3v0"
echo "lx2_at_fire_v_1v5 = $&lx2_at_fire_v_1v5"
echo "lx2_at_fire_v_2v0 = $&lx2_at_fire_v_2v0"
echo "lx2_at_fire_v_3v0 = $&lx2_at_fire_v_3v0"

* ---- storage 2.0 V: current and gate charge over three whole periods ----
meas tran idrv_a avg i(v.xb.vidrv) from=1.5u to=4.5u
let iq1 = (i(v.xb.vg1) + abs(i(v.xb.vg1)))/2
let iq2 = (i(v.xb.vg2) + abs(i(v.xb.vg2)))/2
let iqh = (i(v.xb.vgh) + abs(i(v.xb.vgh)))/2
meas tran q1_c integ iq1 from=1.5u to=4.5u
meas tran q2_c integ iq2 from=1.5u to=4.5u
meas tran qh_c integ iqh from=1.5u to=4.5u
let i_drv_ua = idrv_a*1e6
let qg_pc = (q1_c + q2_c)/3*1e12
let qg_ls1_pc = q1_c/3*1e12
let qg_ls2_pc = q2_c/3*1e12
let qg_hs_vrect_pc = qh_c/3*1e12
echo "i_drv_ua = $&i_drv_ua"
echo "qg_pc = $&qg_pc"
echo "qg_ls1_pc = $&qg_ls1_pc"
echo "qg_ls2_pc = $&qg_ls2_pc"
echo "qg_hs_vrect_pc = $&qg_hs_vrect_pc"

* ---- storage 3.0 V: peak voltages the devices see, over three periods (weak copy w too) ----
let vd_ls2 = v(lx2c)
let vd_ls2u = v(lx2c) - v(xc.xp.ls2m)
let vg_ls2u = v(vstc) - v(lx2c)
let vd_ls2l = v(xc.xp.ls2m)
let vd_ls1 = v(lx1c)
let vd_hs = v(vrc) - v(lx1c)
* damper: upper (gate VSTOR, LX2 to DMB), lower (gate GDM, DMB to DMR), both directions
let dmu_ds = abs(v(lx2c) - v(xc.xp.dmb))
let dmu_gd = abs(v(vstc) - v(lx2c))
let dmu_gs = abs(v(vstc) - v(xc.xp.dmb))
let dml_ds = abs(v(xc.xp.dmb) - v(xc.xp.dmr))
let dml_gd = abs(v(gdmc) - v(xc.xp.dmb))
let dml_gs = abs(v(gdmc) - v(xc.xp.dmr))
* detector pmos: gate X, source and well VSTOR
let xpd_gs = abs(v(vstc) - v(xc.xd.x))
meas tran m_ls2_c max vd_ls2 from=1.5u to=4.5u
meas tran m_ls2u_c max vd_ls2u from=1.5u to=4.5u
meas tran m_ls2ug_c max vg_ls2u from=1.5u to=4.5u
meas tran m_ls2l_c max vd_ls2l from=1.5u to=4.5u
meas tran m_ls1_c max vd_ls1 from=1.5u to=4.5u
meas tran m_hs_c max vd_hs from=1.5u to=4.5u
meas tran m_dmuds_c max dmu_ds from=1.5u to=4.5u
meas tran m_dmugd_c max dmu_gd from=1.5u to=4.5u
meas tran m_dmugs_c max dmu_gs from=1.5u to=4.5u
meas tran m_dmlds_c max dml_ds from=1.5u to=4.5u
meas tran m_dmlgd_c max dml_gd from=1.5u to=4.5u
meas tran m_dmlgs_c max dml_gs from=1.5u to=4.5u
meas tran m_xpd_c max xpd_gs from=1.5u to=4.5u
meas tran m_lx2pk_c max vd_ls2 from=3.5u to=4.5u
let vd_ls2 = v(lx2w)
let vd_ls2u = v(lx2w) - v(xw.xp.ls2m)
let vg_ls2u = v(vstw) - v(lx2w)
let vd_ls2l = v(xw.xp.ls2m)
let vd_ls1 = v(lx1w)
let vd_hs = v(vrw) - v(lx1w)
let dmu_ds = abs(v(lx2w) - v(xw.xp.dmb))
let dmu_gd = abs(v(vstw) - v(lx2w))
let dmu_gs = abs(v(vstw) - v(xw.xp.dmb))
let dml_ds = abs(v(xw.xp.dmb) - v(xw.xp.dmr))
let dml_gd = abs(v(gdmw) - v(xw.xp.dmb))
let dml_gs = abs(v(gdmw) - v(xw.xp.dmr))
let xpd_gs = abs(v(vstw) - v(xw.xd.x))
meas tran m_ls2_w max vd_ls2 from=1.5u to=4.5u
meas tran m_ls2u_w max vd_ls2u from=1.5u to=4.5u
meas tran m_ls2ug_w max vg_ls2u from=1.5u to=4.5u
meas tran m_ls2l_w max vd_ls2l from=1.5u to=4.5u
meas tran m_ls1_w max vd_ls1 from=1.5u to=4.5u
meas tran m_hs_w max vd_hs from=1.5u to=4.5u
meas tran m_dmuds_w max dmu_ds from=1.5u to=4.5u
meas tran m_dmugd_w max dmu_gd from=1.5u to=4.5u
meas tran m_dmugs_w max dmu_gs from=1.5u to=4.5u
meas tran m_dmlds_w max dml_ds from=1.5u to=4.5u
meas tran m_dmlgd_w max dml_gd from=1.5u to=4.5u
meas tran m_dmlgs_w max dml_gs from=1.5u to=4.5u
meas tran m_xpd_w max xpd_gs from=1.5u to=4.5u
meas tran m_lx2pk_w max vd_ls2 from=3.5u to=4.5u
let vds_max_ls2_v = m_ls2_c
let vds_max_ls2u_v = m_ls2u_c
let vgd_max_ls2u_v = m_ls2ug_c
let vds_max_ls2l_v = m_ls2l_c
let vds_max_ls1_v = m_ls1_c
let vds_max_hs_v = m_hs_c
let vds_max_zcs_v = vgd_max_ls2u_v
let vds_max_dmu_v = m_dmuds_c
let vgd_max_dmu_v = m_dmugd_c
let vgs_max_dmu_v = m_dmugs_c
let vds_max_dml_v = m_dmlds_c
let vgd_max_dml_v = m_dmlgd_c
let vgs_max_dml_v = m_dmlgs_c
let vgs_max_xpd_v = (m_xpd_c + m_xpd_w + abs(m_xpd_c - m_xpd_w))/2
let dmu_gx = (vgd_max_dmu_v + vgs_max_dmu_v + abs(vgd_max_dmu_v - vgs_max_dmu_v))/2
let dmu_pair_max_v = (vds_max_dmu_v + dmu_gx + abs(vds_max_dmu_v - dmu_gx))/2
let dml_gx = (vgd_max_dml_v + vgs_max_dml_v + abs(vgd_max_dml_v - vgs_max_dml_v))/2
let dml_pair_max_v = (vds_max_dml_v + dml_gx + abs(vds_max_dml_v - dml_gx))/2
let vgd_max_ls2u_v_weak = m_ls2ug_w
let lx2_peak_v_weak = m_lx2pk_w
echo "vds_max_ls2_v = $&vds_max_ls2_v"
echo "vds_max_ls2u_v = $&vds_max_ls2u_v"
echo "vgd_max_ls2u_v = $&vgd_max_ls2u_v"
echo "vds_max_ls2l_v = $&vds_max_ls2l_v"
echo "vds_max_ls1_v = $&vds_max_ls1_v"
echo "vds_max_hs_v = $&vds_max_hs_v"
echo "vds_max_zcs_v = $&vds_max_zcs_v"
echo "vds_max_dmu_v = $&vds_max_dmu_v"
echo "vgd_max_dmu_v = $&vgd_max_dmu_v"
echo "vgs_max_dmu_v = $&vgs_max_dmu_v"
echo "vds_max_dml_v = $&vds_max_dml_v"
echo "vgd_max_dml_v = $&vgd_max_dml_v"
echo "vgs_max_dml_v = $&vgs_max_dml_v"
echo "dmu_pair_max_v = $&dmu_pair_max_v"
echo "dml_pair_max_v = $&dml_pair_max_v"
echo "vgs_max_xpd_v = $&vgs_max_xpd_v"
echo "vgd_max_ls2u_v_weak = $&vgd_max_ls2u_v_weak"

* ---- LX2's least level over three periods (strong copies; the weak cycle apart) ----
meas tran lmin_a min v(lx2a) from=1.5u to=4.5u
meas tran lmin_b min v(lx2b) from=1.5u to=4.5u
meas tran lmin_c min v(lx2c) from=1.5u to=4.5u
meas tran lmin_w min v(lx2w) from=1.5u to=4.5u
meas tran lmin_wr min v(lx2w) from=3.58u to=4.5u
let lmin_ab = (lmin_a + lmin_b - abs(lmin_a - lmin_b))/2
let lx2_min_v = (lmin_ab + lmin_c - abs(lmin_ab - lmin_c))/2
let lx2_min_v_weak = lmin_w
let lx2_ring_min_v_weak = lmin_wr
meas tran tdmc_s_w when v(gdmw)=1.5 rise=1 from=3.505u
meas tran lxf_v_w find v(lx2w) when v(gdmw)=1.5 rise=1 from=3.505u
let lx2_at_fire_v_weak = lxf_v_w
echo "lx2_min_v = $&lx2_min_v"
echo "lx2_min_v_weak = $&lx2_min_v_weak"
echo "lx2_ring_min_v_weak = $&lx2_ring_min_v_weak"
echo "lx2_peak_v_weak = $&lx2_peak_v_weak"
echo "lx2_at_fire_v_weak = $&lx2_at_fire_v_weak"

* ---- energy into the damper's rppd a cycle (2.0 and 3.0 V, period from 3.5 us) ----
let rdm = 1/abs(i(vrr))
let pr_b = (v(xb.xp.dmr) - v(lx1b))^2/rdm
let pr_c = (v(xc.xp.dmr) - v(lx1c))^2/rdm
meas tran er_b integ pr_b from=3.5u to=4.5u
meas tran er_c integ pr_c from=3.5u to=4.5u
let r_damper_ohm = rdm[0]
let ring_loss_pj_2v0 = er_b*1e12
let ring_loss_pj_3v0 = er_c*1e12
echo "r_damper_ohm = $&r_damper_ohm"
echo "ring_loss_pj_2v0 = $&ring_loss_pj_2v0"
echo "ring_loss_pj_3v0 = $&ring_loss_pj_3v0"
quit
.endc
.end
